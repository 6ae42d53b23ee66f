"""irb_puf_sw_1 path symmetry (iris_entropy.rowcells.puf_skew): in a three-stage chain
of the cell (Magic-extracted netlist, tt 1.2 V, 27 degC) the top path (to Y0) and the
bottom path (to Y1) of the middle stage have nominally equal delay in both select
states, rising and falling; a copy with two extra inverters on path 1 is caught."""
import pytest

from iris_entropy.rowcells import netlist, puf_skew



def test_extracted_paths_have_equal_delay(ci_row):
    m = puf_skew.measure(netlist.extracted_cached(puf_skew.CELL), tag="test_puf_skew")
    worst = max(abs(d["skew_ps"]) for d in m.values())
    ok = all(puf_skew.skew_ok(d["skew_ps"]) for d in m.values())
    ci_row(puf_skew.CELL, "top - bottom path delay (extracted, tt 27 C)", ok, f"worst {worst:.2f} ps")
    assert len(m) == 4
    assert ok, puf_skew.table(m)


def _two_extra_inverters(text):
    # path 1's inverter drives an inner node, two more inverters then drive Y1
    text = text.replace("MN6 Y1 m1 ", "MN6 i1 m1 ").replace("MP6 Y1 m1 ", "MP6 i1 m1 ")
    extra = ("MN7 i2 i1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
             "MP7 i2 i1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n"
             "MN8 Y1 i2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1\n"
             "MP8 Y1 i2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1\n.ENDS")
    return text.replace(".ENDS", extra)


@pytest.mark.parametrize("damaged", [False, True], ids=["cdl", "cdl_two_extra_inverters"])
def test_cdl_skew_and_damaged_copy(damaged, ci_row, ci_damage):
    sub = netlist.cell_cdl(puf_skew.CELL)
    if damaged:
        text = _two_extra_inverters(sub.text)
        assert text != sub.text and "MN8 Y1 i2" in text
        sub = netlist.read_subckt(text, puf_skew.CELL)
    m = puf_skew.measure(sub, tag="test_puf_skew_dmg" if damaged else "test_puf_skew_cdl")
    worst = max(abs(d["skew_ps"]) for d in m.values())
    ok = all(puf_skew.skew_ok(d["skew_ps"]) for d in m.values())
    if damaged:
        ci_damage("irb_puf_sw_1 path 1 + 2 inverters", "top/bottom path skew", not ok, f"{worst:.1f} ps")
        assert not ok
    else:
        ci_row(puf_skew.CELL, "top - bottom path delay (CDL, tt 27 C)", ok, f"worst {worst:.2f} ps")
        assert ok, puf_skew.table(m)
