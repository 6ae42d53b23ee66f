"""irb_cml_arb's races set and measured at its own pins on the R+C extraction
(iris_entropy.blocks.arb_pins; reports/hbt_arb_pins.md), each race from rest (alone from
the DC operating point) and right after an earlier race.  The stated 2 ps is missed at the
slow hot corner; the smallest skew the report finds resolved everywhere is held by the
shared cases, and their races below it are strict xfails naming UNMET.md's row
arb-skew-pins while that row is listed."""
from __future__ import annotations

import pytest

from iris_entropy import cases
from iris_entropy.blocks import arb_pins as A
from iris_entropy.cml import design
from iris_entropy.errors import IrisError
from iris_entropy.verify import limits

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("hbt_arb_pins")]   # one measurement of the cases, shared

# the starts each shared case names: c-arb-pins "both low before each race" (either state),
# c-arb-idle "each race starts from rest"
CASES = {"c-arb-pins": A.STARTS, "c-arb-idle": ("rest",)}


@pytest.fixture(scope="module")
def case_races(shared_case):
    out = {}
    for name, starts in CASES.items():
        case = cases.arb_races(shared_case(name))
        out[name] = A.measure(corners=[(case.corner, case.temp_c)], label=f"case_{name}",
                              skews_ps=case.races_ps, starts=starts)
    return out


@pytest.fixture(scope="module")
def stated_smallest_ps():
    """The smallest skew the committed report states as resolved both ways everywhere."""
    m = A.smallest_everywhere_ps(A.read_csv())
    assert m is not None
    return m


def test_race_skew_is_measured_at_the_pins(case_races, ci_row):
    """The skew each race has at the pins is read from the pins' own crossings and is the one asked for."""
    rs = [r for v in case_races.values() for r in v]
    ok = all(limits.within_abs(r.skew_pins_ps, r.skew_set_ps, 0.05) for r in rs)
    ci_row("irb_cml_arb", "race skew at the pins = set (c-arb-pins, c-arb-idle)", ok,
           ", ".join(f"{r.skew_set_ps:+g}->{r.skew_pins_ps:+.3f} ps" for r in rs))
    assert ok


@pytest.mark.parametrize("name", sorted(CASES))
def test_shared_case_resolves_from_the_stated_smallest_skew(name, case_races, stated_smallest_ps, ci_row):
    """Every race of the case at or above the skew the report states as resolved everywhere
    resolves, from every start the case names."""
    rs = [r for r in case_races[name] if abs(r.skew_set_ps) >= stated_smallest_ps]
    ok = bool(rs) and all(r.resolved for r in rs)
    ci_row(f"case {name} irb_cml_arb", f"races >= the stated {stated_smallest_ps:g} ps", ok,
           ", ".join(f"{r.skew_pins_ps:+g} ps {r.start}: {r.q_v:+.3f} V" for r in rs))
    assert ok, [(r.skew_pins_ps, r.start, round(r.q_v, 4)) for r in rs]


@pytest.mark.unmet("arb-skew-pins")
@pytest.mark.parametrize("name", sorted(CASES))
def test_shared_case_below_the_stated_smallest_skew(name, case_races, stated_smallest_ps, ci_row):
    """The case's races under the report's smallest skew (the stated 2 ps, and c-arb-idle's
    2.5 ps): they miss today, so this is a strict xfail naming arb-skew-pins."""
    rs = [r for r in case_races[name] if abs(r.skew_set_ps) < stated_smallest_ps]
    ok = bool(rs) and all(r.resolved for r in rs)
    ci_row(f"case {name} irb_cml_arb", f"races < {stated_smallest_ps:g} ps", ok,
           ", ".join(f"{r.skew_pins_ps:+g} ps {r.start}: {r.q_v:+.3f} V" for r in rs))
    assert ok, [(r.skew_pins_ps, r.start, round(r.q_v, 4)) for r in rs]


def test_a_race_from_rest_is_its_own_transient():
    """``rest``: the race alone from the DC operating point; ``after``: an earlier resolved race
    of the other order first.  An unknown start is one error naming it."""
    assert A.sequence(-2.5, "rest") == (-2.5,)
    assert A.sequence(-2.5, "after") == (A.PRIOR_PS, -2.5)
    assert A.sequence(2.0, "after") == (-A.PRIOR_PS, 2.0)
    with pytest.raises(IrisError, match="'idle'"):
        A.sequence(2.0, "idle")
    with pytest.raises(IrisError, match="non-zero"):
        A.measure(corners=[("hbt_typ", 27.0)], skews_ps=(0.0,))


def test_resolution_gate_just_inside_and_past():
    swing = design.swing_min_v("irb_cml_arb")
    race = lambda skew, q: A.Race("c", 0.0, skew, skew, q)   # noqa: E731
    assert race(2.0, swing).resolved and race(-2.0, -swing).resolved
    assert not race(2.0, swing - 0.001).resolved and not race(-2.0, -swing + 0.001).resolved
    assert not race(-2.0, swing).resolved                      # the wrong answer


def _race(ct, skew, q, start):
    return A.Race(ct[0], ct[1], skew, skew, q, start)


def test_smallest_skew_takes_the_worse_start():
    """A skew counts as resolved at a corner only when it resolves from both starts, in both
    orders, and every larger skew does too; one start 1 mV short moves it up."""
    sw = design.swing_min_v("irb_cml_arb")
    ct = ("hbt_wcs", 125.0)
    good = [_race(ct, s * sg, sg * (sw + 0.02), st) for s in (2.0, 2.5, 3.0) for sg in (1, -1) for st in A.STARTS]
    assert A.smallest_both_ways_ps(good) == 2.0
    for start in A.STARTS:
        bad = [r if (r.skew_set_ps, r.start) != (-2.5, start) else _race(ct, -2.5, -sw + 0.001, start) for r in good]
        assert A.smallest_both_ways_ps(bad) == 3.0, start
    other = [_race(("hbt_typ", 27.0), r.skew_set_ps, r.q_v, r.start) for r in good]
    assert A.smallest_everywhere_ps(bad + other) == 3.0
    assert A.smallest_everywhere_ps(good + other) == 2.0


def test_committed_csv_covers_every_corner_skew_and_start():
    rs = A.read_csv()
    keys = [(r.corner, r.temp_c, r.skew_set_ps, r.start) for r in rs]
    assert len(keys) == len(set(keys))
    assert set(keys) == {(c, t, s, st) for c in design.CORNERS for t in design.TEMPS_C
                         for s in A.SKEWS_PS for st in A.STARTS}


def test_summary_counts_what_the_csv_holds():
    """The unmet row's text is the count and the worst race, recounted here from the CSV."""
    rs = A.read_csv()
    st = [r for r in rs if abs(r.skew_set_ps) == design.ARB_SKEW_MIN_PS]
    bad = [r for r in st if not B_resolved(r)]
    w = min(st, key=lambda r: r.q_v if r.skew_pins_ps > 0 else -r.q_v)
    text = A.summary(rs)
    assert text.startswith(f"{len(bad)} of {len(st)} races at +-{design.ARB_SKEW_MIN_PS:g} ps miss")
    assert f"worst Q {w.q_v:+.3f} V at {w.skew_pins_ps:+.2f} ps from {w.start}, {w.corner} {w.temp_c:g} C" in text


def B_resolved(r) -> bool:
    """The stated swing on the side of the earlier pin, read without arb_resolved."""
    sw = design.swing_min_v("irb_cml_arb")
    return r.q_v >= sw if r.skew_pins_ps > 0 else r.q_v <= -sw


@pytest.mark.parametrize("damage", ["missing", "empty", "no start column", "one start only", "garbled number"])
def test_damaged_csv_is_one_error(tmp_path, monkeypatch, damage):
    text = A.CSV.read_text()
    lines = text.splitlines()
    bad = {"missing": None, "empty": "",
           "no start column": "\n".join(",".join(c for i, c in enumerate(l.split(",")) if i != 2) for l in lines),
           "one start only": "\n".join(l for l in lines if ",after," not in l),
           "garbled number": text.replace(lines[1].split(",")[5], "0.1x", 1)}[damage]
    path = tmp_path / "races.csv"
    if bad is not None:
        path.write_text(bad)
    monkeypatch.setattr(A, "CSV", path)
    with pytest.raises(IrisError):
        A.read_csv()
