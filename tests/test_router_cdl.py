"""CDL reader and router input errors (fast, no kit tool)."""
from __future__ import annotations

import pytest

from iris_entropy.errors import IrisError
from iris_entropy.netlist.cdl import CdlError, flatten, read_cdl
from iris_entropy.router import BlockSpec, build_block

GOOD = """* two levels
.SUBCKT inner A B
Q1 A B T sub! npn13G2 le=0.9u
+ we=0.07u Nx=2
R1 T sub! sub! rppd w=0.5u l=2u b=0 $[rppd]
.ENDS
.SUBCKT outer X Y
XI1 X mid inner
XI2 mid Y inner
.ENDS outer
"""


def _write(tmp, text, name="n.cdl"):
    p = tmp / name
    p.write_text(text)
    return p


def test_reads_continuation_and_params(test_build_dir):
    subs = read_cdl(_write(test_build_dir, GOOD))
    q = subs["inner"].instance("Q1")
    assert q.kind == "Q" and q.model == "npn13G2" and q.nets == ["A", "B", "T", "sub!"]
    assert q.params == {"le": "0.9u", "we": "0.07u", "nx": "2"}
    assert subs["inner"].instance("R1").nets == ["T", "sub!", "sub!"]


def test_flatten_renames_inner_nets_keeps_globals(test_build_dir):
    flat = flatten(read_cdl(_write(test_build_dir, GOOD)), "OUTER")
    names = [i.name for i in flat.instances]
    assert names == ["XI1/Q1", "XI1/R1", "XI2/Q1", "XI2/R1"]
    q1, q2 = flat.instance("XI1/Q1"), flat.instance("XI2/Q1")
    assert q1.nets == ["X", "mid", "XI1/T", "sub!"]
    assert q2.nets == ["mid", "Y", "XI2/T", "sub!"]


@pytest.mark.parametrize("text,where,what", [
    (".SUBCKT a x\nQ1 x y npn13G2\n.ENDS\n", ":2", "too few nets"),
    (".SUBCKT a x\nR1 x y rppd w=\n.ENDS\n", ":2", "lacks a name or a value"),
    (".SUBCKT a x\nQ1 x y z npn13G2\n", "", "has no .ENDS"),
    ("Q1 x y z npn13G2\n", ":1", "outside any .SUBCKT"),
    (".SUBCKT a x\nK1 x y 1\n.ENDS\n", ":2", "unknown element"),
    ("+ x\n", ":1", "continuation"),
    (".SUBCKT a x\nX1 x nothere\n.ENDS\n", ":2", "unknown subcircuit"),
])
def test_malformed_cdl_names_file_and_line(test_build_dir, text, where, what):
    path = _write(test_build_dir, text, "bad.cdl")
    with pytest.raises(CdlError) as err:
        flatten(read_cdl(path), "a")
    msg = str(err.value)
    assert f"{path}{where}" in msg and what in msg


def test_unknown_top_cell(test_build_dir):
    with pytest.raises(CdlError, match="no .SUBCKT nope"):
        flatten(read_cdl(_write(test_build_dir, GOOD)), "nope")


CASE = """.SUBCKT c A B VCC
Q1 VCC A B sub! npn13G2 Nx=1
R1 VCC B sub! rppd w=0.5u l=2u b=0
.ENDS
"""


def _spec(tmp, rows, text=CASE, **kw):
    return BlockSpec(name="c", cdl=_write(tmp, text, "c.cdl"), rows=rows,
                     straps=kw.pop("straps", {"VCC": 2}), **kw)


def test_router_unknown_row_entry(test_build_dir):
    with pytest.raises(IrisError, match="row entry 'Q9' is not a device"):
        build_block(_spec(test_build_dir, [["Q1", "Q9", "R1"]]))


def test_router_device_missing_from_rows(test_build_dir):
    with pytest.raises(IrisError, match=r"missing: \['R1'\]"):
        build_block(_spec(test_build_dir, [["Q1"]]))


def test_router_unsupported_device(test_build_dir):
    text = CASE.replace(".ENDS", "C1 A B cap_cmim w=5u l=5u\n.ENDS")
    with pytest.raises(IrisError, match=r"C1 \(C cap_cmim\) is not a device the channel router"):
        build_block(_spec(test_build_dir, [["Q1", "R1", "C1"]], text=text))


def test_router_substrate_must_be_global(test_build_dir):
    text = CASE.replace("sub! npn13G2", "VCC npn13G2")
    with pytest.raises(IrisError, match="Q1 body/substrate terminal is 'VCC'"):
        build_block(_spec(test_build_dir, [["Q1", "R1"]], text=text))


def test_router_bad_strap_channel(test_build_dir):
    with pytest.raises(IrisError, match="strap net VCC: channel 7 does not exist"):
        build_block(_spec(test_build_dir, [["Q1", "R1"]], straps={"VCC": 7}))


def test_block_outline_on_grid(test_build_dir):
    r = build_block(_spec(test_build_dir, [["Q1"], ["R1"]]))
    for value, unit in ((r.width_um, 0.48), (r.height_um, 3.78)):
        k = value / unit
        assert abs(k - round(k)) < 1e-6, (value, unit)
    (x0, y0), (x1, y1) = r.cell.bounding_box()
    assert x0 >= -1e-9 and y0 >= -1e-9 and x1 <= r.width_um + 1e-9 and y1 <= r.height_um + 1e-9


def test_subckt_from_another_cell_file_is_resolved_and_combined(test_build_dir):
    """div2_ka-style hierarchy: a callee defined in another folder's CDL, found by name."""
    from iris_entropy.netlist import resolve, write_combined
    lib = test_build_dir / "lib"
    (lib / "inner").mkdir(parents=True, exist_ok=True)
    (lib / "outer").mkdir(parents=True, exist_ok=True)
    inner = lib / "inner" / "inner.cdl"
    inner.write_text(".SUBCKT inner A B\nQ1 A B VSS VSS npn13G2 le=0.9u we=0.07u Nx=1\n.ENDS inner\n")
    outer = _write(lib / "outer", ".SUBCKT outer X Y\nXI1 X mid inner\nXI2 mid Y inner\n.ENDS\n", "outer.cdl")
    subs, order = resolve(outer, "outer", [lib])
    assert order == ["inner", "outer"]
    assert [i.name for i in flatten(subs, "outer").instances] == ["XI1/Q1", "XI2/Q1"]
    combined = write_combined(outer, "outer", [lib], test_build_dir / "combined.cdl")
    text = combined.read_text()
    assert text.index(".SUBCKT inner") < text.index(".SUBCKT outer")
    assert set(read_cdl(combined)) == {"inner", "outer"}
    with pytest.raises(CdlError, match="subcircuit nowhere is defined neither"):
        resolve(_write(lib / "outer", ".SUBCKT o2 X\nX1 X nowhere\n.ENDS\n", "o2.cdl"), "o2", [lib])
