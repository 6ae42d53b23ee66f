"""HBT CML cells: netlists, the keep-alive template, bad input (no transients)."""
from __future__ import annotations

import re

import pytest

from iris_entropy import sim
from iris_entropy.cml import benches, design, netlist
from iris_entropy.cml.rppd import rppd_ohm


def test_committed_latch_ka_is_the_template_at_20_pct():
    assert netlist.cell_cdl("irb_cml_latch_ka") == netlist.latch_ka_cdl(design.KA_CUT_DEFAULT_PCT)


@pytest.mark.parametrize("cut", [-1, 30.5, 35, "abc", float("nan")])
def test_keep_alive_cut_outside_range_is_one_clear_error(cut):
    with pytest.raises(design.CmlInputError) as exc:
        netlist.latch_ka_cdl(cut)
    msg = str(exc.value)
    assert "keep-alive cut" in msg and "\n" not in msg


@pytest.mark.parametrize("cut", [0, 10, 30])
def test_keep_alive_cut_inside_range_builds(cut):
    text = netlist.latch_ka_cdl(cut)
    n_trickle = len(re.findall(r"^RK[SH] ", text, re.M))
    assert n_trickle == (0 if cut == 0 else 2)


def test_keep_alive_cut_zero_is_the_reference_latch():
    ka = netlist.parse_subckts(netlist.latch_ka_cdl(0))["irb_cml_latch_ka"]
    ref = netlist.parse_subckts(netlist.cell_cdl("irb_cml_latch"))["irb_cml_latch"]
    assert ka["pins"] == ref["pins"]
    assert sorted((d, tuple(n)) for d, n, _ in ka["devices"]) == sorted((d, tuple(n)) for d, n, _ in ref["devices"])


@pytest.mark.parametrize("kw, word", [({"corner": "hbt_fast"}, "corner"), ({"corner": "typical"}, "corner"),
                                      ({"temp_c": 150}, "temperature"), ({"temp_c": -55}, "temperature"),
                                      ({"temp_c": "hot"}, "temperature")])
def test_unknown_corner_or_temperature_is_one_clear_error(kw, word):
    with pytest.raises(design.CmlInputError) as exc:
        benches.std_spec("irb_cml_buf", kw.get("corner", "hbt_typ"), kw.get("temp_c", 27.0))
    assert word in str(exc.value) and "\n" not in str(exc.value)


def test_unknown_cell_is_one_clear_error():
    with pytest.raises(design.CmlInputError, match="unknown cell 'irb_cml_mux'"):
        netlist.cell_cdl("irb_cml_mux")


@pytest.mark.parametrize("cell", netlist.CELLS)
def test_cdl_uses_kit_devices_and_no_ideal_sources(cell):
    subs = netlist.parse_subckts(netlist.cell_cdl(cell))
    assert cell in subs
    for line in netlist.cell_cdl(cell).splitlines():
        s = line.strip()
        if not s or s.startswith("*") or s.startswith("."):
            continue
        head = s[0].upper()
        assert head in "QRMX", f"{cell}: element {s.split()[0]} is not a kit device or subcircuit"
        if head == "Q":
            assert re.search(r"\snpn13G2\swe=0\.07u\sle=0\.9u\sNx=\d+$", s), s
        if head == "R":
            assert re.search(r"^\S+(\s\S+){3}\srppd\sw=[\d.]+u\sl=[\d.]+u\sb=0$", s), s
        if head == "M":
            assert re.search(r"\ssg13_lv_[np]mos\sw=", s), s


@pytest.mark.parametrize("cell", [c for c in netlist.CELLS if c not in ("irb_bias", "irb_cml2cmos")])
def test_every_tail_is_an_npn_mirror_with_rppd_degeneration(cell):
    """Every npn13G2 whose base is VBIAS has its emitter on an rppd to VSS."""
    cdl = netlist.hierarchy_cdl(cell)
    subs = netlist.parse_subckts(cdl)
    tails = netlist.tail_devices(cdl, cell, "xdut")
    assert tails, f"{cell} has no tail mirror"
    for name, body in subs.items():
        res = [(n[0], n[1]) for d, n, m in body["devices"] if m == "rppd"]
        for dev, nets, model in body["devices"]:
            if model == "npn13g2" and nets[1] == "VBIAS":
                e = nets[2]
                assert (e, "VSS") in res or ("VSS", e) in res, f"{name}.{dev}: emitter {e} has no rppd to VSS"


def test_rppd_sizing_formula_matches_ngspice():
    sizes = [(0.5, 5.63), (1.0, 1.1), (2.0, 1.55)]
    body = []
    for i, (w, l) in enumerate(sizes):
        body += [f"V{i} a{i} 0 1", f"XR{i} a{i} 0 0 rppd w={w}u l={l}u b=0"]
    body += [".control", "op"] + [f"let r{i} = -1/i(V{i})\nprint r{i}" for i in range(len(sizes))] + [".endc"]
    res = sim.run("\n".join(body), "typ", 27.0, name="hbt/rppd_formula")
    for i, (w, l) in enumerate(sizes):
        assert res[f"r{i}"] == pytest.approx(rppd_ohm(w, l), rel=2e-3)


def test_cdl_to_spice_prefixes_kit_devices():
    text = netlist.cdl_to_spice(netlist.cell_cdl("irb_cml_buf"))
    assert re.search(r"^XQ1 OUT_N IN_P E VSS npn13G2", text, re.M)
    assert re.search(r"^XRLP VCC OUT_P VSS rppd", text, re.M)
    assert not re.search(r"^[QRM]\w* ", text, re.M)
