"""irb_cml_div2_ka across the stated supply after R+C extraction
(iris_entropy.blocks.div2_supply; reports/hbt_div2_supply.md).  At 2.47 V it misses its
swing at the slow hot corner: the shared case's low-supply points are a strict xfail naming
UNMET.md's row div2-supply-rc while that row is listed; its 2.6 V control must pass."""
from __future__ import annotations

import pytest

from iris_entropy import cases
from iris_entropy.blocks import div2_supply as D
from iris_entropy.cml import design

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("hbt_div2_supply")]   # one measurement of the case, shared


@pytest.fixture(scope="module")
def case_points(shared_case):
    case = cases.div2_supplies(shared_case("c-div2-vcc"), D.B.DIV_PERIOD_S)
    pts = D.measure(supplies=case.supplies_v, corners=[case.corner], temps=[case.temp_c], label="case_c_div2_vcc")
    return {p.vcc_v: p for p in pts}


def test_shared_case_c_div2_vcc_control_at_nominal(case_points, ci_row):
    p = case_points[design.VCC_V]
    ci_row("case c-div2-vcc irb_cml_div2_ka", f"R+C {p.corner} {p.temp_c:g} C at {p.vcc_v:g} V", p.ok,
           f"swing {p.swing_v:.4f} V, divides {p.divides}")
    assert p.ok, p.failures


@pytest.mark.unmet("div2-supply-rc")
def test_shared_case_c_div2_vcc_low_supply(case_points, ci_row):
    low = [p for v, p in case_points.items() if v < design.VCC_V]
    ci_row("case c-div2-vcc irb_cml_div2_ka", "R+C at the low supply end", all(p.ok for p in low),
           "; ".join(f"{p.vcc_v:g} V: swing {p.swing_v:.4f} V, divides {p.divides}" for p in low))
    assert low and all(p.ok for p in low), [p.failures for p in low]


def test_committed_runs_cover_the_stated_supply():
    ps = D.read_csv()
    assert {p.vcc_v for p in ps} == set(D.SUPPLIES_V) == {2.47, 2.6, 2.73}
    assert len(ps) == 3 * len(design.CORNERS) * len(design.TEMPS_C)
    # the unmet row's text, recounted here: a run misses when its swing is under the stated
    # minimum or it does not divide (each committed run's failures say which)
    sw = design.swing_min_v(D.CELL)
    bad = [p for p in ps if p.swing_v < sw or not p.divides]
    assert {(p.vcc_v, p.corner, p.temp_c) for p in bad} == {(p.vcc_v, p.corner, p.temp_c) for p in ps if not p.ok}
    w = min(ps, key=lambda p: p.swing_v)
    assert D.summary(ps).startswith(f"{len(bad)} of {len(ps)} runs miss; lowest swing {w.swing_v:.3f} V at "
                                    f"{w.vcc_v:g} V {w.corner} {w.temp_c:g} C")
