"""The committed Liberty against the independent re-simulation (iris_entropy.libcheck) at
the typ and slow row corners, every cell and entry family; the HBT block Liberty at
hbt_typ 27 C; the bench's calibration on two kit cells; and the damaged copies the check
must catch (a delay doubled, rise and fall swapped, a timing sense flipped, hold replaced
by setup, a power value doubled, the capacitance unit off by 1000, and entries just inside
and just past each tolerance).  Entries found wrong are rows of the unmet list (UNMET.md,
lib-<cell>-<family>): their tests are strict xfails until the characteriser is fixed.
The full table, every corner: reports/liberty_check.md (python -m iris_entropy.libcheck)."""
from __future__ import annotations

import math

import pytest

from iris_entropy import unmet
from iris_entropy.libcheck import calibrate, compare, damage, hbt, report, run
from iris_entropy.libcheck.entry import CELL_FAMILIES, HBT_FAMILIES
from iris_entropy.libcheck.libfile import parse
from iris_entropy.verify import limits

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("liberty_check")]
CORNERS = run.CI_CORNERS
TYP = "typ_1p20V_27C"


@pytest.fixture(scope="module")
def verdicts():
    return {c: run.verdicts(c) for c in CORNERS}


def _of(verdicts, cell, family):
    return [v for c in CORNERS for v in verdicts[c] if v.entry.cell == cell and v.family == family]


# ------------------------------------------------------------------ the committed Liberty
def test_every_cell_family_is_measured_at_every_ci_corner(verdicts):
    missing = [(c, cell, fam) for c in CORNERS for cell, fams in CELL_FAMILIES.items() for fam in fams
               if not any(v.entry.cell == cell and v.family == fam for v in verdicts[c])]
    assert missing == []


@pytest.mark.parametrize("cell,family", [pytest.param(c, f, marks=pytest.mark.unmet(unmet.lib_row(c, f)))
                                         for c, fams in CELL_FAMILIES.items() for f in fams])
def test_liberty_entries_agree(verdicts, cell, family, ci_row):
    vs = _of(verdicts, cell, family)
    bad = [f"{v.entry.key}: Liberty {v.lib_value}, independent {v.indep_value:.5g} {v.note}" for v in vs if not v.ok]
    ci_row(cell, f"Liberty {family} vs independent re-simulation (typ, slow)", not bad,
           f"{len(bad)} of {len(vs)} outside")
    assert bad == []


def test_committed_report_is_current_at_ci_corners(verdicts):
    """reports/liberty_check/verdicts.csv (the unmet rows read it) holds what the check finds now."""
    committed = [r for r in report.read_csv() if r["corner"] in CORNERS]
    fresh = report.rows([v for c in CORNERS for v in verdicts[c]])
    assert committed == fresh, f"reports/liberty_check/ is stale: run python -m iris_entropy.libcheck"


# ------------------------------------------------------------------ HBT block Liberty
HBT_TYP = hbt.liberty_path("hbt_typ", 27.0)


@pytest.fixture(scope="module")
def hbt_results():
    return hbt.bench_results("hbt_typ", 27.0, list(parse(HBT_TYP.read_text()).cells))


@pytest.fixture(scope="module")
def hbt_rows(hbt_results):
    return hbt.rows_for(parse(HBT_TYP.read_text()), hbt_results, "hbt_typ", 27.0)


@pytest.mark.parametrize("family", [pytest.param(f, marks=pytest.mark.unmet(f"lib-hbt-{f}")) for f in HBT_FAMILIES])
def test_hbt_liberty_entries_agree(hbt_rows, family):
    rows = [r for r in hbt_rows if hbt.family(r["entry"]) == family]
    assert rows
    bad = [hbt.bad_text(r) for r in rows if not r["ok"]]
    assert bad == []


def test_hbt_arc_words_are_every_arcs(hbt_rows):
    """Every timing arc of lib/hbt (typ 27 C) has its timing_type and timing_sense held by the
    bench: one row each per arc the file holds."""
    lib = parse(HBT_TYP.read_text())
    arcs = {(c, f"{t.related_pin}->{p}") for c, cell in lib.cells.items() for p, pin in cell.pins.items()
            for t in pin.timings}
    assert len(arcs) >= 5
    for word in ("timing_type", "timing_sense"):
        assert arcs == {(r["cell"], r["pins"]) for r in hbt_rows if r["entry"] == word}, word


# one word of lib/hbt changed, as a writer that states it wrongly would (issue 44: a writer
# stating positive_unate on every arc passed CI with irb_cml2cmos wrong)
HBT_WORD_DAMAGES = {
    "irb_cml2cmos sense turned positive": ("irb_cml2cmos", "timing_sense : negative_unate;", "timing_sense : positive_unate;"),
    "irb_cml_buf sense turned negative": ("irb_cml_buf", "timing_sense : positive_unate;", "timing_sense : negative_unate;"),
    "irb_cml2cmos sense dropped": ("irb_cml2cmos", "timing_sense : negative_unate;", ""),
    "irb_cml_div2_ka on the rising edge": ("irb_cml_div2_ka", "timing_type : falling_edge;", "timing_type : rising_edge;"),
    "irb_cml_latch on the falling edge": ("irb_cml_latch", "timing_type : rising_edge;", "timing_type : falling_edge;"),
    "irb_cml_latch_ka arc made combinational": ("irb_cml_latch_ka", "timing_type : rising_edge;", "timing_type : combinational;"),
    "irb_cml_buf arc made an edge arc": ("irb_cml_buf", "timing_type : combinational;", "timing_type : rising_edge;"),
}


def _damage_cell(text: str, cell: str, old: str, new: str) -> str:
    start = text.index(f"cell ({cell})")
    end = text.find("  cell (", start + 1)
    end = len(text) if end < 0 else end
    block = text[start:end]
    assert block.count(old) == 1, (cell, old)
    return text[:start] + block.replace(old, new) + text[end:]


@pytest.mark.parametrize("damage", sorted(HBT_WORD_DAMAGES))
def test_hbt_arc_word_damage_is_caught(hbt_results, damage, ci_damage):
    cell, old, new = HBT_WORD_DAMAGES[damage]
    bad_lib = parse(_damage_cell(HBT_TYP.read_text(), cell, old, new))
    rows = hbt.rows_for(bad_lib, hbt_results, "hbt_typ", 27.0)
    wrong = [r for r in rows if not r["ok"]]
    caught = bool(wrong) and {(r["cell"], hbt.family(r["entry"])) for r in wrong} == {(cell, "sense")}
    ci_damage(f"lib/hbt typ 27 C: {damage}", "libcheck.hbt timing_type / timing_sense", caught)
    assert caught, [hbt.bad_text(r) for r in wrong]


def test_arc_words_from_directions():
    """(input after, output after) per event, 1 = rising."""
    assert hbt.arc_words([(1, 1), (0, 0)]) == ("combinational", "positive_unate")
    assert hbt.arc_words([(1, 0), (0, 1)]) == ("combinational", "negative_unate")
    assert hbt.arc_words([(1, 1), (1, 0)]) == ("rising_edge", "non_unate")
    assert hbt.arc_words([(0, 1), (0, 0)]) == ("falling_edge", "non_unate")
    assert hbt.arc_words([(1, 1), (0, 1)]) == ("combinational", "non_unate")


# ------------------------------------------------------------------ calibration on the kit
def test_bench_conventions_agree_with_the_kit_liberty_on_kit_cells():
    """The two conventions the check takes from the kit -- internal energy (VDD energy less C V^2
    of a rising output plus half the input charge times VDD) and the constraint criterion (10 %
    CLK->Q push-out, second load index) -- reproduce the kit's own typ Liberty on sg13g2_inv_1 and
    sg13g2_dfrbpq_1 (kit netlists) within the check's tolerances.  Delays and pin capacitances of
    the kit's schematic netlist (no wiring) are stated in reports/liberty_check.md, not gated."""
    rows = calibrate.calibrate("typ")
    bad = []
    for r in rows:
        fam = calibrate.family(r["entry"])
        if fam == "constraint":
            ok = math.isfinite(r["diff_ps"]) and limits.within_abs(r["kit"], r["bench"], compare.TOL_CONSTRAINT_NS)
        elif fam == "power":
            if r["entry"] == "CLK fall_power" and "(D * RESET_B * Q)" in r["point"]:
                continue   # the kit's anomaly (libcheck.calibrate): its D.RB.Q CLK-fall energy is the master-flip one
            ok = limits.within_rel(r["kit"], r["bench"], compare.TOL_POWER)
        else:
            continue
        if not ok:
            bad.append(f"{r['cell']} {r['entry']} {r['point']}: kit {r['kit']:.5g} bench {r['bench']:.5g}")
    assert any(calibrate.family(r["entry"]) == "constraint" for r in rows)
    assert bad == []


# ------------------------------------------------------------------ damaged copies
def _verdict(text: str, pred):
    vs = [v for v in compare.judge(parse(text), list(run.entries(TYP))) if pred(v.entry)]
    assert vs, "the damaged entry was not measured"
    return vs


def _point(e) -> bool:
    return e.slew_ns == 0.02 and e.load_pf == 0.001


def _repaired(text: str, cell: str, pin: str, related: str, table: str, kind: str) -> str:
    """The committed Liberty with one table scaled so its measured point equals the independent
    value: a copy on which the entry passes exactly, to damage from there."""
    v = _verdict(text, lambda e: e.cell == cell and e.kind == kind and e.pin == pin and e.related == related
                 and _point(e))[0]
    fixed, _ = damage.scale_table(text, cell, pin, related, table, v.indep_value / v.lib_value)
    return fixed


def _typ_text() -> str:
    return run.lib_path(TYP).read_text()


def test_delay_doubled_and_just_past_tolerance_are_caught(ci_damage):
    cell, pin, rel = "irb_vn_1", "Q", "A"
    sel = lambda e: e.cell == cell and e.kind == "cell_rise" and e.pin == pin and e.related == rel and _point(e)
    base = _repaired(_typ_text(), cell, pin, rel, "cell_rise", "cell_rise")
    assert _verdict(base, sel)[0].ok
    doubled, desc = damage.double_delay(base, cell, pin, rel)
    caught = not _verdict(doubled, sel)[0].ok
    ci_damage(desc, "independent re-simulation: delay", caught, "")
    assert caught
    for factor, ok in ((1.04, True), (0.96, True), (1.06, False), (0.94, False)):
        text, _ = damage.scale_table(base, cell, pin, rel, "cell_rise", factor)
        assert _verdict(text, sel)[0].ok is ok, factor


def test_rise_fall_swapped_is_caught(ci_damage):
    cell, pin, rel = "irb_vn_1", "Q", "A"
    text, desc = damage.swap_rise_fall(_typ_text(), cell, pin, rel)
    vs = _verdict(text, lambda e: e.cell == cell and e.kind in ("cell_rise", "cell_fall") and e.pin == pin
                  and e.related == rel and _point(e))
    caught = not all(v.ok for v in vs)
    ci_damage(desc, "independent re-simulation: delay", caught, "")
    assert caught


def test_timing_sense_flipped_is_caught(ci_damage):
    cell, pin, rel = "irb_vn_1", "Q", "B"
    sel = lambda e: e.cell == cell and e.kind == "timing_sense" and e.pin == pin and e.related == rel
    assert all(v.ok for v in _verdict(_typ_text(), sel))
    text, desc = damage.flip_timing_sense(_typ_text(), cell, pin, rel)
    caught = not all(v.ok for v in _verdict(text, sel))
    ci_damage(desc, "independent re-simulation: timing sense", caught, "")
    assert caught


def test_hold_replaced_by_setup_and_constraints_just_past_are_caught(ci_damage):
    cell, pin, rel = "irb_samp_dff_1", "D", "CLK"
    text = _typ_text()
    sel = lambda e: e.cell == cell and e.kind == "hold_rise" and e.pin == pin
    v = _verdict(text, sel)[0]
    delta_ns = v.indep_value - v.lib_value        # 0 when the committed value is the independent one
    base = text if abs(delta_ns) < 1e-9 else damage.shift_constraint(text, cell, pin, rel, "hold_rising",
                                                                    "rise_constraint", delta_ns)[0]
    assert _verdict(base, sel)[0].ok
    swapped, desc = damage.hold_to_setup(base, cell, pin, rel)
    caught = not _verdict(swapped, sel)[0].ok
    ci_damage(desc, "independent re-simulation: constraint", caught, "")
    assert caught
    for delta_ns, ok in ((0.009, True), (-0.009, True), (0.011, False), (-0.011, False)):
        t, _ = damage.shift_constraint(base, cell, pin, rel, "hold_rising", "rise_constraint", delta_ns)
        assert _verdict(t, sel)[0].ok is ok, delta_ns


def test_power_doubled_and_just_past_tolerance_are_caught(ci_damage):
    cell, pin, rel, table = "irb_samp_dff_1", "Q", "CLK", "fall_power"
    sel = lambda e: e.cell == cell and e.kind == "event_energy" and e.pin == rel and e.outputs == ((pin, "fall"),)
    text = _typ_text()
    v = _verdict(text, sel)[0]
    base, _ = damage.scale_table(text, cell, pin, rel, table, v.indep_value / v.lib_value)
    assert _verdict(base, sel)[0].ok
    doubled, desc = damage.double_power(base, cell, pin, rel, table)
    caught = not _verdict(doubled, sel)[0].ok
    ci_damage(desc, "independent re-simulation: internal energy", caught, "")
    assert caught
    for factor, ok in ((1.09, True), (0.91, True), (1.11, False), (0.89, False)):
        t, _ = damage.scale_table(base, cell, pin, rel, table, factor)
        assert _verdict(t, sel)[0].ok is ok, factor


def test_capacitance_unit_off_by_1000_is_caught(ci_damage):
    sel = lambda e: e.kind == "capacitance"
    before = _verdict(_typ_text(), sel)
    text, desc = damage.cap_unit_off(_typ_text())
    after = _verdict(text, sel)
    passing = [v.entry.key for v in before if v.ok]
    caught = passing and all(not v.ok for v in after if v.entry.key in passing)
    ci_damage(desc, "independent re-simulation: pin capacitance", bool(caught), f"{len(passing)} capacitances")
    assert caught
