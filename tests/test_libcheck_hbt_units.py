"""Fast unit tests of iris_entropy.libcheck.calibrate and iris_entropy.libcheck.hbt: the
arithmetic, the stimulus builders, bad input, and hand cases on ideal circuits (a switch
inverter, ideal followers and capacitors) whose every number is known on paper.  No kit
cell, no extraction, no long run: each ngspice run here is a fraction of a second."""
from __future__ import annotations

import math
import re

import pytest

from iris_entropy import spec
from iris_entropy.errors import IrisError
from iris_entropy.libcheck import calibrate as C
from iris_entropy.libcheck import hbt as H
from iris_entropy.libcheck import libfile

V = 1.2


# ------------------------------------------------------------------ internal energy
def test_internal_energy_takes_out_the_rising_loads_whole_cv2():
    # a rising output: the load's C V^2 came from VDD and is not internal
    assert C.internal_energy_pj(0.05, (("Y", "rise"),), 0.01, V) == pytest.approx(0.05 - 0.01 * V * V)
    # a falling output: its load discharges to VSS, VDD paid nothing for it
    assert C.internal_energy_pj(0.05, (("Y", "fall"),), 0.01, V) == pytest.approx(0.05)
    # two rising outputs, each with the load
    assert C.internal_energy_pj(0.05, (("Q", "rise"), ("QN", "rise")), 0.01, V) == pytest.approx(0.05 - 0.02 * V * V)
    # the rail average puts back half the input pin's charge times V (signed)
    assert C.internal_energy_pj(0.05, (("Y", "fall"),), 0.01, V, q_in_pc=0.002) == pytest.approx(0.05 + 0.001 * V)
    assert C.internal_energy_pj(0.05, (), 0.0, V, q_in_pc=-0.002) == pytest.approx(0.05 - 0.001 * V)


def test_internal_energy_bad_output_is_one_line():
    with pytest.raises(IrisError) as e:
        C.internal_energy_pj(0.05, (("Y", "up"),), 0.01, V)
    assert "\n" not in str(e.value) and "'up'" in str(e.value)


# ------------------------------------------------------------------ calibrate: builders
def test_kit_corner_from_the_spec():
    kc = C.kit_corner("typ")
    assert kc.lib.name == spec.load().sta_corner("typ").kit_lib
    assert (kc.row.process, kc.row.vdd_v, kc.row.temp_c) == ("tt", 1.2, 25.0)


@pytest.mark.parametrize("call", [lambda: C.calibrate("typ", netlist="nokit"),
                                  lambda: C.kit_netlist("sg13g2_nand2_1"),
                                  lambda: C.kit_corner("nosuchcorner"),
                                  lambda: C.dff_constraint("setup_sideways", 1e-10, V, 0.02, 0.02)])
def test_calibrate_bad_input_is_one_iris_error_line(call):
    with pytest.raises(IrisError) as e:
        call()
    assert "\n" not in str(e.value)


def test_constraint_edges_that_would_overlap_are_refused():
    # a 10 ps clock pulse of 0.1 ns slews: its two ramps overlap, the PWL would run back in time
    with pytest.raises(IrisError, match="overlap"):
        C.dff_constraint("mpw_high", 0.01e-9, V, 0.1, 0.1)
    cs = C.dff_constraint("setup_rise", 0.1e-9, V, 0.0186, 0.0186)
    assert cs.q_rise is True and cs.ref_pin == "CLK"


def test_constraint_verdicts():
    ok = {"tq": 150e-12, "tref": 2e-9, "tg": 3e-9, "qend": 1.19, "qmax": 1.2}
    ref = dict(ok)
    assert C._verdict("setup_rise", ok, ref, V, "pushout")
    assert not C._verdict("setup_rise", dict(ok, tq=150e-12 * 1.11), ref, V, "pushout")   # 11 % late
    assert C._verdict("setup_rise", dict(ok, tq=150e-12 * 1.09), ref, V, "pushout")
    assert not C._verdict("setup_rise", dict(ok, qend=1.0), ref, V, "pushout")             # not settled
    assert C._verdict("setup_rise", dict(ok, qend=1.0), ref, V, "passfail")
    assert not C._verdict("setup_rise", dict(ok, tq=1.1e-9), None, V, "pushout")           # the guard's edge
    # removal: Q must stay low
    assert C._verdict("removal", dict(ok, qmax=0.05), ref, V, "pushout")
    assert not C._verdict("removal", dict(ok, qmax=0.2), ref, V, "pushout")
    assert C._verdict("removal", dict(ok, qmax=0.2), ref, V, "passfail")


def test_family_and_agreement_text():
    rows = [C._row("c", "cell_rise", "p", 1.0, 1.04, "ns"), C._row("c", "fall_power", "p", 1.0, 1.2, "pJ"),
            dict(C._row("c", "setup_rise", "p", 0.1, 0.115, "ns"), diff_ps=-15.0)]
    assert [C.family(r["entry"]) for r in rows] == ["delay", "power", "constraint"]
    assert C.family("cell_leakage_power") == "leakage" and C.family("rise_capacitance") == "capacitance"
    text = C.agreement_text(rows)
    assert "0 of 1 outside" in text and "1 of 1 outside" in text and "OUTSIDE" in text


# ------------------------------------------------------------------ calibrate: hand case
SWITCH_INV = """* ideal switch inverter: 1 kohm switches, A has 1 fF to each rail, VDD to VSS 1.2 Gohm
.model swm sw vt=0.6 vh=0.001 ron=1k roff=1e15
.subckt switch_inv Y A VDD VSS
SP VDD Y VDD A swm
SN Y VSS A VSS swm
CAV A VDD 1f
CAS A VSS 1f
RLK VDD VSS 1.2e9
RIN A VSS 1.2e9
.ends
"""


def test_bench_conventions_on_an_ideal_switch_inverter(test_build_dir):
    """Delay = R C ln 2, transition (20-80 %) = R C ln 4, VDD energy of a rise = C V^2 plus
    the gate charge VDD feeds, rail-average internal energy = 0 (equal caps to both rails),
    pin capacitance = 2 fF, leakage: VDD 1.2 nW, plus 1.2 nW through the input when high."""
    net = test_build_dir / "switch_inv.spice"
    net.write_text(SWITCH_INV)
    corner = spec.load().row_corner("typ_1p20V_25C")
    load_pf = 0.01
    deck = C.inv_deck(net, V, 0.0186, load_pf, cell="switch_inv")
    m = C.run_decks([(deck, f"tests/{test_build_dir.name}/inv")], corner)[0]
    rc = 1e3 * load_pf * 1e-12
    assert m["d_rise"] == pytest.approx(rc * math.log(2), rel=0.02)
    assert m["d_fall"] == pytest.approx(rc * math.log(2), rel=0.02)
    assert m["t_rise"] == pytest.approx(rc * math.log(4), rel=0.02)
    e_rise = m["qdd_rise"] * V * 1e12
    assert e_rise == pytest.approx(load_pf * V * V + 0.001 * V * V, rel=0.01)
    e_int = C.internal_energy_pj(e_rise, (("Y", "rise"),), load_pf, V, m["qin_rise"] * 1e12)
    assert abs(e_int) < 0.01 * load_pf * V * V
    assert abs(m["qramp_fall"]) / V == pytest.approx(2e-15, rel=0.01)      # A rising: 2 fF
    leak = C.leak_states(net, "switch_inv", V, [{"A": 0}, {"A": 1}], {"Y": load_pf}, corner,
                         f"tests/{test_build_dir.name}/leak")
    assert leak[0]["leakdd"] == pytest.approx(1.2e-9, rel=0.01) and leak[0]["leak"] == pytest.approx(1.2e-9, rel=0.01)
    assert leak[1]["leak"] - leak[1]["leakdd"] == pytest.approx(1.2e-9, rel=0.01)   # the input's share


# ------------------------------------------------------------------ hbt: builders
def test_diff_pwl_levels_and_edges():
    p, n = H._diff_pwl(0, [100e-12], 2.6)
    pts = [float(x) for x in re.findall(r"[-+0-9.e]+", p)]
    vals = pts[1::2]
    assert vals[0] == pytest.approx(2.3) and vals[-1] == pytest.approx(2.6)
    times = pts[0::2]
    assert times[-1] - times[-2] == pytest.approx(H.EDGE_S)
    assert (times[-1] + times[-2]) / 2 == pytest.approx(100e-12)
    nvals = [float(x) for x in re.findall(r"[-+0-9.e]+", n)][1::2]
    assert [a + b for a, b in zip(vals, nvals)] == pytest.approx([4.9] * len(vals))   # mirror images


@pytest.mark.parametrize("cell", sorted(H.PLANS))
def test_charge_windows_hold_one_edge_each(cell):
    plan = H.PLANS[cell]
    edges = H._edges_all(plan)
    for pair, k, t, a, b in H.charge_windows(plan):
        assert a < t - H.EDGE_S / 2 < t < b <= t + H.SETTLE_MAX_S + 1e-18
        others = [u for u in edges if u != t]
        assert all(not (a < u + H.EDGE_S / 2 and u - H.EDGE_S / 2 < b) for u in others)


def test_hbt_liberty_path_bad_corner_is_one_line():
    with pytest.raises(IrisError) as e:
        H.liberty_path("hbt_nokit", 27.0)
    assert "\n" not in str(e.value) and "hbt_nokit" in str(e.value)
    assert H.liberty_path("hbt_typ", 27.0).name == "iris_entropy_hbt_typ_27C.lib"
    assert H.liberty_path("hbt_typ", -40.0).name == "iris_entropy_hbt_typ_m40C.lib"


# ------------------------------------------------------------------ hbt: hand case
FAKE_BUF = """* ideal 'buffer': outputs copy the inputs, 3 fF / 5 fF pin capacitances, 1 mA from VCC
.subckt irb_cml_buf IN_P IN_N OUT_P OUT_N VBIAS VCC VSS
EOP OUT_P VSS IN_P VSS 1
EON OUT_N VSS IN_N VSS 1
CP IN_P VSS 3f
CN IN_N VSS 5f
RCC VCC VSS 2.6k
.ends
.subckt irb_bias VBIAS VCC VSS
RB VCC VBIAS 1k
RB2 VBIAS VSS 1k
.ends
"""

FAKE_LIB = """library (fake) { time_unit : "1ps"; capacitive_load_unit (1,pf); leakage_power_unit : "1uW";
  current_unit : "1mA"; voltage_unit : "1V"; define (static_supply_current_ma, cell, float);
  cell (irb_cml_buf) { cell_leakage_power : 2600; static_supply_current_ma : 1.0;
    pin (IN_P) { direction : input; capacitance : 0.003; }
    pin (IN_N) { direction : input; capacitance : 0.005; }
    pin (OUT_P) { direction : output; timing () { related_pin : "IN_P";
      cell_rise (scalar) { values ("0.0"); } cell_fall (scalar) { values ("0.0"); }
      rise_transition (scalar) { values ("3.0"); } fall_transition (scalar) { values ("3.0"); } } }
    pin (OUT_N) { direction : output; } } }
"""


def test_hbt_bench_on_ideal_followers(test_build_dir):
    """ICC 1 mA; both capacitance methods give 3 fF and 5 fF; an ideal follower has no delay
    and passes the 5 ps linear edge: 20-80 % = 3 ps."""
    net = test_build_dir / "fake_buf.spice"
    net.write_text(FAKE_BUF)
    b = H.Bench("irb_cml_buf", "hbt_typ", 27.0, 2.6, 1.2, net, net, net)
    plan = H.PLANS["irb_cml_buf"]
    dc, tr = H._run([(b.dc_deck(), f"tests/{test_build_dir.name}/dc"),
                     (b.tran_deck(plan), f"tests/{test_build_dir.name}/tran")], "hbt_typ", 27.0)
    cell = libfile.parse(FAKE_LIB).cells["irb_cml_buf"]
    sup = {r["entry"]: r for r in H._supply_rows("irb_cml_buf", cell, dc["icc"] * 1e3, dc["idd"] * 1e3, 2.6, 1.2)}
    assert sup["static_supply_current_ma"]["bench"] == pytest.approx(1.0, rel=1e-3)
    assert sup["static_supply_current_ma"]["ok"] and sup["cell_leakage_power"]["ok"]
    caps = {r["pins"]: r for r in H._cap_rows("irb_cml_buf", cell, plan, dc, tr)}
    for pin, c_pf in (("IN_P", 0.003), ("IN_N", 0.005)):
        assert caps[pin]["bench"] == pytest.approx(c_pf, rel=0.01)
        assert caps[pin]["ac_pf"] == pytest.approx(c_pf, rel=0.01)
        assert caps[pin]["ok"]
    for k in range(2):
        assert abs(tr[f"tout_{k}"] - tr[f"tin_{k}"]) < 0.02e-12
        assert abs(tr[f"t80_{k}"] - tr[f"t20_{k}"]) == pytest.approx(0.6 * H.EDGE_S, rel=0.01)
    arcs = H._arc_rows("irb_cml_buf", cell, plan, tr, 1.2)
    assert {r["entry"] for r in arcs} == {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                          "timing_type", "timing_sense"}
    # ideal followers: the output follows the input both ways (a combinational, positive_unate arc)
    words = {r["entry"]: r["bench"] for r in arcs if r["unit"] == ""}
    assert words == {"timing_type": "combinational", "timing_sense": "positive_unate"}
    assert all(r["ok"] for r in arcs if r["entry"].endswith("transition"))


def test_bad_row_text_from_the_committed_csv():
    """The unmet list reads rows back from CSV, where every value is text: a numeric row still
    prints its ratio, a word row its two words."""
    num = {"cell": "c", "entry": "cell_rise", "pins": "A->Y", "liberty": "0.003", "bench": "0.0031",
           "ratio": "0.968", "unit": "ns"}
    word = {"cell": "c", "entry": "timing_sense", "pins": "A->Y", "liberty": "positive_unate",
            "bench": "negative_unate", "ratio": "nan", "unit": ""}
    assert H.bad_text(num) == "c cell_rise A->Y: Liberty/bench 0.968"
    assert H.bad_text(word) == "c timing_sense A->Y: Liberty positive_unate, bench negative_unate"
