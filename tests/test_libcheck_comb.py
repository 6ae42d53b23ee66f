"""Pure helpers of the independent combinational / pin-capacitance / leakage benches
(iris_entropy.libcheck.comb): no simulation here (tests/test_liberty_check.py runs them)."""
from __future__ import annotations

import itertools

import pytest

from iris_entropy.build import REPO
from iris_entropy.libcheck import comb
from iris_entropy.libcheck.deck import BenchError


def test_gray_states_cover_every_state_one_edge_apart():
    side = ("A0", "A1", "S")
    states = comb.gray_states(side)
    assert len({tuple(s.values()) for s in states}) == 8
    for a, b in zip(states, states[1:]):
        assert sum(a[p] != b[p] for p in side) == 1


def test_toggle_steps_rise_and_fall_in_every_side_state():
    steps = comb.toggle_steps("P", ("CLK", "RST", "SIN"))
    measured = [s for s in steps if s.measured]
    assert len(measured) == 16 and all(s.pin == "P" for s in measured)
    assert [s.level for s in measured] == [1, 0] * 8
    assert all(not s.measured and s.pin != "P" for s in steps if not s.measured)


def _comb_outputs(cell, levels):
    return comb._model(cell)(levels, levels, {})


@pytest.mark.parametrize("a0,a1,s", list(itertools.product((0, 1), repeat=3)))
def test_puf_switch_logic(a0, a1, s):
    # S=0 straight: Y0=!A0, Y1=!A1; S=1 cross: Y0=!A1, Y1=!A0 (cells/irb_puf_sw_1/irb_puf_sw_1.v)
    out = _comb_outputs("irb_puf_sw_1", {"A0": a0, "A1": a1, "S": s})
    assert out == {"Y0": 1 - (a1 if s else a0), "Y1": 1 - (a0 if s else a1)}


@pytest.mark.parametrize("a,b", list(itertools.product((0, 1), repeat=2)))
def test_von_neumann_logic(a, b):
    assert _comb_outputs("irb_vn_1", {"A": a, "B": b}) == {"Q": int(a and not b), "V": a ^ b}


def test_dff_and_shield_models_follow_their_clock_and_reset():
    dff, m = comb._model("irb_samp_dff_1"), {}
    assert dff({"CLK": 0, "D": 1}, {"CLK": 0, "D": 1}, m) == {"Q": None}   # nothing stored yet
    assert dff({"CLK": 0, "D": 1}, {"CLK": 1, "D": 1}, m) == {"Q": 1}
    assert dff({"CLK": 1, "D": 1}, {"CLK": 1, "D": 0}, m) == {"Q": 1}      # no edge: holds
    sh, m = comb._model("irb_shield_1"), {}
    lv = {"CLK": 0, "P": 1, "RST": 1, "SIN": 0}
    assert sh(lv, lv, m) == {"SOUT": 1, "ERR": 0}
    up = dict(lv, CLK=1)
    assert sh(lv, up, m)["ERR"] == 0                  # mismatch sampled, RST still dominates
    assert sh(up, dict(up, RST=0), m)["ERR"] == 1     # RST released: the sticky flag sets


def test_shield_err_is_unknown_until_the_flop_has_sampled():
    # the slave latch's DC start is not defined (s2=1 at typ -40 C): releasing RST before any
    # clock edge may set ERR, so the logic must not claim ERR=0 there
    sh, m = comb._model("irb_shield_1"), {}
    lv = {"CLK": 0, "P": 0, "RST": 1, "SIN": 0}
    assert sh(lv, lv, m)["ERR"] == 0
    assert sh(lv, dict(lv, RST=0), m)["ERR"] is None
    m = {}
    assert sh(dict(lv, RST=0), dict(lv, RST=0), m)["ERR"] is None   # DC start, RST low


def _walk(cell, init, steps):
    model, m, lv = comb._model(cell), {}, dict(init)
    outs = model(lv, lv, m)
    for s in steps:
        after = dict(lv, **{s.pin: s.level})
        outs, lv = model(lv, after, m), after
        yield s, outs


def test_every_shield_bench_knows_err_before_its_first_measured_edge(monkeypatch):
    class C:   # a corner stand-in: the sequences only read vdd_v
        vdd_v = 1.2
    # the .v pins, so no extraction is needed
    monkeypatch.setattr(comb, "pins", lambda cell: ("CLK", "P", "RST", "SIN", "ERR", "SOUT", "VDD", "VSS"))
    seqs = [sq for kind in ("timing", "charge") for sq, _ in comb._comb_sequences("irb_shield_1", C, 0.02, 0.001, kind)]
    seqs += [sq for sq, _ in comb._cap_sequences("irb_shield_1", C)]
    assert {sq.steps[0].pin for sq in seqs} == {"CLK"}      # the flop is clocked first
    for sq in seqs:
        walked = list(_walk("irb_shield_1", sq.init, sq.steps))
        first = next(k for k, (s, _) in enumerate(walked) if s.measured)
        assert all(o["ERR"] is not None for _, o in walked[first - 1:]), sq.steps[first]


LIB = """
library (x) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (c) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () { related_pin : "A"; timing_sense : negative_unate; }
      timing () { related_pin : "CLK"; timing_type : rising_edge; }
    }
  }
  cell (d) { pin (Z) { direction : output; timing () { related_pin : "B"; timing_type : combinational; } } }
}
"""


def test_liberty_comb_arcs_reads_only_combinational_timing_of_the_cell():
    assert comb.liberty_comb_arcs(LIB, "c") == {("Y", "A")}
    assert comb.liberty_comb_arcs(LIB, "d") == {("Z", "B")}
    with pytest.raises(BenchError, match="no cell nokit_cell"):
        comb.liberty_comb_arcs(LIB, "nokit_cell")


def test_liberty_comb_arcs_of_the_committed_library():
    text = (REPO / "lib" / "iris_entropy_typ_1p20V_27C.lib").read_text()
    puf = comb.liberty_comb_arcs(text, "irb_puf_sw_1")
    assert puf == {(y, a) for y in ("Y0", "Y1") for a in ("A0", "A1", "S")}
    # the clocked and clear arcs of ERR are not combinational
    assert comb.liberty_comb_arcs(text, "irb_shield_1") == {("SOUT", "P")}


@pytest.mark.parametrize("fn", [comb.measure, comb.pin_caps, comb.leakage])
def test_unknown_cell_is_one_bench_error_naming_it(fn):
    with pytest.raises(BenchError, match="nokit_cell"):
        fn("nokit_cell", None)


def test_measure_refuses_a_cell_without_combinational_arcs():
    with pytest.raises(BenchError, match="no combinational bench for cell 'irb_samp_dff_1'"):
        comb.measure("irb_samp_dff_1", None)
