"""Pure helpers of the independent sequential benches (iris_entropy.libcheck.seq): probe
waveforms, the capture criterion, bisection counts, range-end reporting and the topology
that finds the shield's internal nodes.  No simulation (the lead's Liberty check runs them)."""
import math

import pytest

from iris_entropy import spec
from iris_entropy.libcheck import deck, seq
from iris_entropy.libcheck.deck import BenchError

DFF = seq.flop("irb_samp_dff_1")
SHIELD = seq.flop("irb_shield_1")

# the shield's output latch and slave inverter as its CDL draws them, in extraction form
FAKE_SHIELD = """.subckt irb_shield_1 CLK P RST SIN ERR SOUT VDD VSS
X0 ERR RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 VSS EB ERR VSS sg13_lv_nmos w=0.74u l=0.13u
X2 EB s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 EB ERR VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 s2 s1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X5 s2 s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""


@pytest.fixture
def fake_extraction(tmp_path, monkeypatch):
    """Point the check's extraction at a hand-written netlist; forget cached look-ups."""
    def use(text: str):
        path = tmp_path / "x.spice"
        path.write_text(text)
        monkeypatch.setattr(deck, "extracted", lambda cell: path)
        seq._mos.cache_clear()
        deck.pins.cache_clear()
    yield use
    seq._mos.cache_clear()
    deck.pins.cache_clear()


def test_unknown_cell_is_one_clear_error():
    corner = spec.load().row_corner("typ_1p20V_27C")
    with pytest.raises(BenchError, match="nokit_dff"):
        seq.measure("nokit_dff", corner)
    with pytest.raises(BenchError, match="irb_vn_1"):
        seq.missing_arcs("irb_vn_1", corner)


def test_every_range_reaches_the_resolution():
    for lo, hi in seq.RANGE_NS.values():
        n = seq.bisect_rounds(hi - lo)
        assert (hi - lo) / 2 ** n <= seq.RESOLUTION_NS + 1e-12
        assert (hi - lo) / 2 ** (n - 1) > seq.RESOLUTION_NS     # and no round more than needed


def test_searches_cover_every_pin_edge_and_side_state():
    assert len(seq.searches("irb_samp_dff_1")) == 4 + 4
    sh = seq.searches("irb_shield_1")
    assert len(sh) == 2 * 4 * 2 + 4          # SIN and P x 4 kinds x other pin 0/1, mpw x 2 x 2
    assert {s.side for s in sh if s.pin == "SIN"} == {(("P", 0),), (("P", 1),)}


def test_setup_probe():
    s = seq.Search("setup_rise", "D")
    pr = seq.probe(DFF, s, 0.1)
    start, (t_edge,) = pr.waves["D"]
    assert start == 0 and math.isclose(pr.t_cap_ns - t_edge, 0.1)
    assert pr.waves["CLK"] == (0, [pr.t_cap_ns])
    assert (pr.before, pr.after, pr.slave_ic) == (0, 1, 1)   # Q = !s1: s1 starts at 1
    # data after the clock (negative setup): the window runs past the late data edge
    pr = seq.probe(DFF, s, -0.2)
    assert math.isclose(pr.t_last_ns, pr.t_cap_ns + 0.2)
    # a shared capture time moves the data edge with it
    pr = seq.probe(DFF, s, 0.1, t_cap_ns=1.0)
    assert pr.t_cap_ns == 1.0 and math.isclose(pr.waves["D"][1][0], 0.9)


def test_hold_probe_keeps_the_captured_level_until_the_late_edge():
    pr = seq.probe(DFF, seq.Search("hold_rise", "D"), 0.02)
    start, (t_edge,) = pr.waves["D"]
    assert start == 0 and math.isclose(t_edge - pr.t_cap_ns, 0.02)
    assert (pr.before, pr.after) == (1, 0)
    pr = seq.probe(DFF, seq.Search("hold_fall", "D"), -0.3)
    assert pr.waves["D"][0] == 1 and pr.after == 1
    assert pr.waves["D"][1][0] >= seq.T_EDGE_MIN_NS - 1e-12


def test_shield_probe_samples_the_xor():
    pr = seq.probe(SHIELD, seq.Search("setup_rise", "SIN", (("P", 1),)), 0.2)
    assert (pr.before, pr.after) == (1, 0)                    # SIN 0->1 with P=1: mis 1->0
    assert pr.waves["P"] == (1, []) and pr.waves["RST"][0] == 1
    pr = seq.probe(SHIELD, seq.Search("mpw_high", "CLK", (("P", 0),), capture=1), 0.15)
    assert pr.after == 1 and pr.waves["CLK"][1] == [pr.t_cap_ns, pr.t_cap_ns + 0.15]


def test_mpw_low_probe():
    s = seq.Search("mpw_low", "CLK", capture=0)
    pr = seq.probe(DFF, s, 0.2)
    rise0, fall, rise1 = pr.waves["CLK"][1]
    assert math.isclose(rise1 - fall, 0.2) and fall - rise0 >= seq.T_PRE_HIGH_NS - 1e-12
    assert pr.waves["D"][1][0] < fall and (pr.before, pr.after) == (1, 0)


def test_capture_criterion():
    vdd = 1.2
    assert seq.passes(vdd, True, {"a": 0.61, "x": 0.61, "e": 1.09})
    assert not seq.passes(vdd, True, {"a": 0.59, "x": 0.61, "e": 1.19})   # late at the deadline
    assert not seq.passes(vdd, True, {"a": 0.61, "x": 0.59, "e": 1.19})   # came back after it
    assert not seq.passes(vdd, True, {"a": 1.1, "x": 1.1, "e": 1.07})     # not settled at the end
    assert seq.passes(vdd, False, {"a": 0.59, "x": 0.59, "e": 0.11})
    assert not seq.passes(vdd, False, {"a": 0.61, "x": 0.1, "e": 0.0})
    assert not seq.passes(vdd, False, {"a": 0.1, "x": 0.1, "e": 0.13})


def test_range_end_is_an_error_not_a_value():
    corner = spec.load().row_corner("typ_1p20V_27C")
    ok = seq.Search("setup_rise", "D", lo_ns=0.01, hi_ns=0.0125, failed_once=True, passed_once=True)
    never_failed = seq.Search("hold_rise", "D", failed_once=False, passed_once=True)
    never_failed.hi_ns = never_failed.range_ns[0] + 0.001
    es = {e.kind: e for e in seq.constraint_entries("irb_samp_dff_1", corner, [ok, never_failed])}
    assert es["setup_rise"].value == 0.0125 and es["setup_rise"].related == "CLK"
    assert math.isnan(es["hold_rise"].value) and "RANGE END" in es["hold_rise"].text


def test_worst_side_state_is_the_largest(fake_extraction):
    fake_extraction(FAKE_SHIELD)
    corner = spec.load().row_corner("typ_1p20V_27C")
    a = seq.Search("hold_fall", "SIN", (("P", 0),), failed_once=True, passed_once=True)
    b = seq.Search("hold_fall", "SIN", (("P", 1),), failed_once=True, passed_once=True)
    a.hi_ns, b.hi_ns = -0.16, -0.075
    (e,) = seq.constraint_entries("irb_shield_1", corner, [a, b])
    assert e.value == -0.075 and e.state == "P=1" and "watched s2" in e.text


def test_shield_nodes_by_topology(fake_extraction):
    fake_extraction(FAKE_SHIELD)
    assert seq.watched_node("irb_shield_1") == "s2"
    assert seq.slave_node("irb_shield_1") == "s1"
    assert seq.watched_node("irb_samp_dff_1") == "Q"
    # a second pull-down of s2 makes the slave node ambiguous: said, not guessed
    fake_extraction(FAKE_SHIELD.replace(".ends", "X6 s2 other VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends"))
    with pytest.raises(BenchError, match="s2"):
        seq.slave_node("irb_shield_1")


def test_probe_bench_text(fake_extraction):
    fake_extraction(FAKE_SHIELD)
    b = seq.ProbeBench("irb_shield_1", 1.2, outputs=SHIELD.outputs, tstop_s=1e-9,
                       drives=[{"CLK": 0, "P": 1, "RST": 0, "SIN": "PWL(0 0 1e-9 1.2)"}] * 2)
    text = b.text()
    assert "XDUT1 CLK_1 P_1 RST_1 SIN_1 ERR_1 SOUT_1 VDD VSS irb_shield_1" in text
    # constraint probes load every output with CONSTRAINT_LOAD_PF (the kit-calibrated rule)
    assert "VP_0 P_0 0 1.2" in text and f"CLERR_1 ERR_1 0 {seq.CONSTRAINT_LOAD_PF:g}p" in text
    b.drives = [{"CLK": 0, "P": 1, "SIN": 0}]
    with pytest.raises(BenchError, match="RST"):
        b.text()


def test_energy_subtracts_the_quiet_window():
    # internal energy (libcheck.calibrate.internal_energy_pj): VDD energy less the quiet
    # window's, less C V^2 per rising output, plus half the input pin's charge times V
    m = {"q_ev": 20e-15, "q_quiet": 0.5e-15, "qi_ev": 2e-15}
    e_vdd = 19.5e-15 * 1.2 * 1e12
    assert math.isclose(seq._energy_pj(m, "ev", 1.2), e_vdd + 2e-3 * 1.2 / 2)
    rise = seq.LOAD_PF * 1.2 * 1.2
    assert math.isclose(seq._energy_pj(m, "ev", 1.2, (("ERR", "rise"),)), e_vdd - rise + 2e-3 * 1.2 / 2)
    assert math.isclose(seq._energy_pj(m, "ev", 1.2, (("ERR", "fall"),)), e_vdd + 2e-3 * 1.2 / 2)
