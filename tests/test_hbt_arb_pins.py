"""irb_cml_arb's races set and measured at its own pins on the R+C extraction
(iris_entropy.blocks.arb_pins; reports/hbt_arb_pins.md).  The stated 2 ps is missed at the
slow hot corner: the shared case is a strict xfail naming UNMET.md's row arb-skew-pins
while that row is listed, and fails CI as soon as it passes."""
from __future__ import annotations

import json

import pytest

from iris_entropy.blocks import arb_pins as A
from iris_entropy.cml import design
from iris_entropy.verify import limits

pytestmark = [pytest.mark.slow]


@pytest.fixture(scope="module")
def case_races(shared_case):
    case = json.loads((shared_case("c-arb-pins") / "case.json").read_text())
    assert case["cell"] == "irb_cml_arb" and case["vcc_v"] == design.VCC_V
    rs = A.measure(corners=[(case["corner"], float(case["temp_c"]))], label="case_c_arb_pins",
                   skews_ps=tuple(float(s) for s in case["races_ps"]))
    return case, rs


def test_race_skew_is_measured_at_the_pins(case_races, ci_row):
    """The skew each race has at the pins is read from the pins' own crossings and is the one asked for."""
    _, rs = case_races
    ok = all(limits.within_abs(r.skew_pins_ps, r.skew_set_ps, 0.05) for r in rs)
    ci_row("irb_cml_arb", "race skew at the pins = set (c-arb-pins)", ok,
           ", ".join(f"{r.skew_set_ps:+g}->{r.skew_pins_ps:+.3f} ps" for r in rs))
    assert ok


@pytest.mark.unmet("arb-skew-pins")
def test_shared_case_c_arb_pins(case_races, ci_row):
    """shared/cases/c-arb-pins as handed over: every race resolves to the stated swing."""
    case, rs = case_races
    ok = all(r.resolved for r in rs)
    ci_row("case c-arb-pins irb_cml_arb", f"races at the pins, {case['corner']} {case['temp_c']:g} C", ok,
           ", ".join(f"{r.skew_pins_ps:+g} ps: {r.q_v:+.3f} V" for r in rs))
    assert ok, [(r.skew_pins_ps, round(r.q_v, 4)) for r in rs]


def test_resolution_gate_just_inside_and_past():
    swing = design.swing_min_v("irb_cml_arb")
    race = lambda skew, q: A.Race("c", 0.0, skew, skew, q)   # noqa: E731
    assert race(2.0, swing).resolved and race(-2.0, -swing).resolved
    assert not race(2.0, swing - 0.001).resolved and not race(-2.0, -swing + 0.001).resolved
    assert not race(-2.0, swing).resolved                      # the wrong answer


def test_committed_csv_reads_and_summarises():
    rs = A.read_csv()
    assert {(r.corner, r.temp_c) for r in rs} == {(c, t) for c in design.CORNERS for t in design.TEMPS_C}
    assert len(A.at_stated(rs)) == 2 * len(design.CORNERS) * len(design.TEMPS_C)
    assert "races at +-2 ps miss" in A.summary(rs)
