"""ngspice on each row cell's netlist (hand CDL and Magic-extracted layout) against
its Verilog model, at tt 1.2 V and ss 1.08 V; damaged copies must be caught."""
import pytest

from iris_entropy.rowcells import func_check, netlist, vectors

LOGIC_CELLS = sorted(vectors.VECTORS)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_cdl_matches_verilog(cell, corner, ci_row):
    vs = vectors.VECTORS[cell]()
    bad = func_check.compare(cell, netlist.cell_cdl(cell), vs, corner, tag="cdl")
    ci_row(cell, f"function CDL {corner}", not bad, f"{len(vs.vectors)} vectors, {len(bad)} mismatches")
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("cell", LOGIC_CELLS)
def test_extracted_layout_matches_verilog(cell, ci_row):
    # Magic extraction (all parasitic C) built once per layout-source hash, shared with Liberty
    sub = netlist.extracted_cached(cell)
    assert sub.caps, "extraction carried no parasitic capacitance"
    for corner in ("tt", "ss"):
        vs = vectors.VECTORS[cell]()
        bad = func_check.compare(cell, sub, vs, corner, tag="ext")
        ci_row(cell, f"function extracted {corner}", not bad, f"{len(sub.caps)} parasitic C, {len(bad)} mismatches")
        assert not bad, "\n".join(bad)


def _damaged(cell, edit):
    sub = netlist.cell_cdl(cell)
    text = edit(sub.text)
    assert text != sub.text, "the damage did not change the netlist"
    return netlist.read_subckt(text, cell)


def _tie_select(text):
    # S stuck at 0: every gate on S goes to VSS
    lines = []
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0][0] == "M" and tok[2] == "S":
            tok[2] = "VSS"
            ln = " ".join(tok)
        lines.append(ln)
    return "\n".join(lines)


def _swap_inputs(text):
    return text.replace(" A0 ", " @@ ").replace(" A1 ", " A0 ").replace(" @@ ", " A1 ") \
        .replace(".SUBCKT irb_puf_sw_1 A1 A0", ".SUBCKT irb_puf_sw_1 A0 A1")


def _cut_inner(text):
    # the inverter driving Y0 loses its input: m0 cut from MN3/MP3 (left floating as m0x)
    return text.replace("MN3 Y0 m0 ", "MN3 Y0 m0x ").replace("MP3 Y0 m0 ", "MP3 Y0 m0x ")


@pytest.mark.parametrize("damage", [_tie_select, _swap_inputs, _cut_inner], ids=["select_tied", "inputs_swapped", "inner_cut"])
def test_damaged_puf_switch_is_caught(damage, ci_damage):
    sub = _damaged("irb_puf_sw_1", damage)
    bad = func_check.compare("irb_puf_sw_1", sub, vectors.puf_sw(), "tt", tag=f"dmg_{damage.__name__}")
    ci_damage(f"irb_puf_sw_1 {damage.__name__.strip('_')}", "function vs Verilog", bool(bad), f"{len(bad)} mismatching samples")
    assert bad, f"damage {damage.__name__} not caught by the vector set"
