"""The R+C margin study (python -m iris_entropy.blocks.rc_margin): its resistor scaling
touches the R lines it selects and nothing else, and refuses bad input by name.  The
R+C benches themselves, every block at every corner: tests/test_hbt_extracted.py."""
from __future__ import annotations

import pytest

from iris_entropy.blocks import extracted as E
from iris_entropy.blocks.rc_margin import scale_resistors, scaled, tail_path_nets
from iris_entropy.errors import IrisError

NETLIST = """* a
.subckt x A B C
R0 A_e1_Metal1 A 9.0
R12 B_P0_Metal2 B 0.25 m=1
C0 A B 1e-15
X0 A B C npn13G2 le=9e-07
.ends x
"""


def test_scale_resistors_scales_every_r_line_and_nothing_else():
    out = scale_resistors(NETLIST, 0.5)
    lines = out.splitlines()
    assert lines[2] == "R0 A_e1_Metal1 A 4.5"
    assert lines[3] == "R12 B_P0_Metal2 B 0.125 m=1"
    assert [ln for ln in lines if not ln.startswith("R")] == \
        [ln for ln in NETLIST.splitlines() if not ln.startswith("R")]


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan")])
def test_scale_resistors_refuses_a_bad_scale(bad):
    with pytest.raises(IrisError, match="scale must be > 0"):
        scale_resistors(NETLIST, bad, "x.spice")


def test_scale_resistors_refuses_a_netlist_without_resistors():
    with pytest.raises(IrisError, match="c_only.spice: no resistor lines"):
        scale_resistors("C0 A B 1f\n", 0.5, "c_only.spice")


def _fake_rc(tmp_path, text):
    path = tmp_path / "x_ext.spice"
    path.write_text(text)
    devices = (("X0", ("OUT_n1", "VBIAS_n2", "ET_n3", "VSS"), "npn13g2"),
               ("X1", ("OUT_n1", "IN_n4", "E_n5", "VSS"), "npn13g2"))
    nodes = (("OUT_n1", "OUT"), ("VBIAS_n2", "VBIAS"), ("ET_n3", "ET"), ("E_n5", "E"), ("IN_n4", "IN"),
             ("VSS_n6", "VSS"))
    return E.Extracted("x", path, ("IN", "OUT", "VBIAS", "VSS"), (), devices, 0, 0.0,
                       note="R+C test", n_res=4, r_nodes=nodes)


def test_tail_path_is_ground_and_the_tail_emitters(tmp_path):
    x = _fake_rc(tmp_path, "R0 ET_n3 ET 9.0\n")
    assert tail_path_nets(x) == {"ET", "VSS"}     # E is a switching pair's emitter, not a tail's


def test_tail_path_cut_scaling_touches_only_tail_path_cuts(tmp_path):
    text = "R0 ET_n3 ET 9.0\nR1 ET ET_n7 0.5\nR2 E_n5 E 9.0\nR3 VSS_n6 VSS 9.0\n"
    x = _fake_rc(tmp_path, text)
    cuts = scaled(x, 0.5, "tail-path cuts").path.read_text().splitlines()
    assert cuts == ["R0 ET_n3 ET 4.5", "R1 ET ET_n7 0.5", "R2 E_n5 E 9.0", "R3 VSS_n6 VSS 4.5"]
    path = scaled(x, 0.5, "tail path").path.read_text().splitlines()
    assert path == ["R0 ET_n3 ET 4.5", "R1 ET ET_n7 0.25", "R2 E_n5 E 9.0", "R3 VSS_n6 VSS 4.5"]
    with pytest.raises(IrisError, match="unknown resistor selection 'emitters'"):
        scaled(x, 0.5, "emitters")


def test_scaled_refuses_a_c_only_extraction(tmp_path):
    x = E.Extracted("irb_cml_buf", tmp_path / "x.spice", (), (), (), 0, 0.0)
    with pytest.raises(IrisError, match="irb_cml_buf: not an R\\+C extraction"):
        scaled(x, 0.5)
