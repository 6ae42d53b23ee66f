"""Every gate, fed a value just inside and just past each of its limits.

The checks of the library compare measured values with limits through one function
per kind (iris_entropy.verify.limits).  Here each check the tests use is given a value
1 mV (or 0.1 %, or one item, or one digit) on either side of its limit: the inside case
must pass and the past case must fail.  The limits are typed here as the datasheets and
reports state them, so a check whose limit drifts (a sign, a factor, a strict edge)
fails here even where its own test is far from the limit."""
from __future__ import annotations

from pathlib import Path

import pytest

from iris_entropy.blocks import liberty as HL
from iris_entropy.cml import benches as B
from iris_entropy.cml import design
from iris_entropy.hbt import study
from iris_entropy.rowcells import analog, puf_skew
from iris_entropy.rowcells.flow_block import StaReport
from iris_entropy.rowcells.pin_access import PinAccessResult
from iris_entropy.verify import limits
from iris_entropy.verify.drc import DrcResult
from iris_entropy.verify.lvs import LvsResult
from iris_entropy.verify.pex import DEVICE_TOL_REL

MV = 1e-3


# ------------------------------------------------------------------ the comparison functions
def test_comparison_functions_edges():
    assert limits.at_least(1.0, 1.0) and not limits.at_least(1.0 - 1e-9, 1.0)
    assert limits.at_most(1.0, 1.0) and not limits.at_most(1.0 + 1e-9, 1.0)
    assert limits.below(1.0 - 1e-9, 1.0) and not limits.below(1.0, 1.0)
    assert limits.above(1.0 + 1e-9, 1.0) and not limits.above(1.0, 1.0)
    assert limits.within(0.5, 0.4, 0.6) and not limits.within(0.39, 0.4, 0.6) and not limits.within(0.61, 0.4, 0.6)
    nan = float("nan")
    for f in (limits.at_least, limits.at_most, limits.below, limits.above):
        assert not f(nan, 1.0), f
    assert not limits.within_rel(nan, 1.0, 0.1)
    assert limits.rel_off(-1.1, -1.0) == pytest.approx(0.1)


# ------------------------------------------------------------------ HBT cells
@pytest.mark.parametrize("cell,swing_min_v", [("irb_cml_buf", 0.22), ("irb_cml_latch", 0.22),
                                              ("irb_cml_ro5", 0.22), ("irb_cml_latch_ka", 0.176),
                                              ("irb_cml_div2_ka", 0.176)])
def test_swing_window(cell, swing_min_v):
    """Swing minimum 0.22 V (keep-alive outputs 0.176 V) and maximum 0.40 V."""
    assert B.swing_ok(swing_min_v + MV, cell)
    assert not B.swing_ok(swing_min_v - MV, cell)
    assert B.swing_ok(0.40 - MV, cell)
    assert not B.swing_ok(0.40 + MV, cell)


def test_vce_bar():
    assert B.vce_ok(1.399)
    assert not B.vce_ok(1.401)
    assert not B.vce_ok(1.400)          # a bar, not a value to reach


@pytest.mark.parametrize("skew_ps", [+2.0, -2.0])
def test_arbiter_resolution_at_stated_skew(skew_ps):
    """A first (skew > 0): Q_P - Q_N >= 0.22 V; B first: <= -0.22 V; the wrong sense fails."""
    s = skew_ps * 1e-12
    sign = 1.0 if skew_ps > 0 else -1.0
    assert B.arb_resolved(sign * (0.22 + MV), s)
    assert not B.arb_resolved(sign * (0.22 - MV), s)
    assert not B.arb_resolved(-sign * 0.30, s)
    assert design.ARB_SKEW_MIN_PS == 2.0


@pytest.mark.parametrize("extracted,frac", [(False, 0.03), (True, 0.02)])
def test_keep_alive_speedup(extracted, frac):
    ref = 10.0  # ps
    assert B.ka_speedup_ok(ref, ref * (1 - frac - 0.001), extracted=extracted)
    assert not B.ka_speedup_ok(ref, ref * (1 - frac + 0.001), extracted=extracted)


def test_tail_current_fractions():
    ipk = 2.0  # mA
    assert B.tail_ok(0.25 * ipk + 1e-3, ipk) and not B.tail_ok(0.25 * ipk - 1e-3, ipk)
    assert B.tail_ok(0.60 * ipk - 1e-3, ipk) and not B.tail_ok(0.60 * ipk + 1e-3, ipk)


def test_ring_runs_and_stops():
    assert B.ring_runs(1.001) and not B.ring_runs(0.999)
    assert B.ring_stopped(0.02 - MV) and not B.ring_stopped(0.02 + MV)


def test_cml2cmos_rails_and_duty():
    vdd = 1.2
    hi_ok, lo_ok = 0.95 * vdd + MV, 0.05 * vdd - MV
    assert B.c2c_rails_ok(hi_ok, lo_ok)
    assert not B.c2c_rails_ok(0.95 * vdd - MV, lo_ok)
    assert not B.c2c_rails_ok(hi_ok, 0.05 * vdd + MV)
    assert B.c2c_duty_ok(0.401) and not B.c2c_duty_ok(0.399)
    assert B.c2c_duty_ok(0.599) and not B.c2c_duty_ok(0.601)


# ------------------------------------------------------------------ relative tolerances
@pytest.mark.parametrize("tol,stated", [(HL.RECHAR_TOL, 0.02), (study.MODEL_TOL, 0.15),
                                       (DEVICE_TOL_REL, 0.05)],
                         ids=["HBT Liberty re-characterisation 2 %",
                              "delay model 15 %", "extraction against schematic device 5 %"])
def test_relative_tolerance(tol, stated):
    """An entry 1.1x the tolerance off fails, slower and faster; 0.9x passes."""
    ref = 42.0
    for sense in (+1, -1):
        assert limits.within_rel(ref * (1 + sense * 0.9 * stated), ref, tol)
        assert not limits.within_rel(ref * (1 + sense * 1.1 * stated), ref, tol)


def test_absolute_tolerance():
    """A constraint within 10 ps of its re-simulation: 9 ps passes, 11 ps fails, either side."""
    ref_ns = 0.050
    for sense in (+1, -1):
        assert limits.within_abs(ref_ns + sense * 0.009, ref_ns, 0.010)
        assert not limits.within_abs(ref_ns + sense * 0.011, ref_ns, 0.010)
    assert not limits.within_abs(float("nan"), ref_ns, 0.010)


# ------------------------------------------------------------------ counts and identity
def test_one_drc_item_fails():
    kw = dict(gds=Path("x.gds"), top="x", run_dir=Path("."), lyrdbs=[])
    assert DrcResult(**kw).passed
    assert not DrcResult(counts={"M1.b": 1}, **kw).passed


def test_one_pin_without_access_fails():
    assert PinAccessResult(cells=("irb_vn_1",), instances=1).passed
    assert not PinAccessResult(cells=("irb_vn_1",), instances=1, missing=[("irb_vn_1", "R0", 0, 0, "A")]).passed


def test_one_lvs_port_problem_fails():
    kw = dict(gds=Path("x.gds"), cdl=Path("x.cdl"), top="x", run_dir=Path("."), lvsdb=Path("x.lvsdb"),
              extracted=None, circuits=[("x", "X", "Match")])
    assert LvsResult(**kw).matched
    assert not LvsResult(port_problems=["pin A: not matched"], **kw).matched


def test_one_changed_digit_fails():
    text = "cell_rise (scalar) { values (\"12.345\") }\n"
    assert limits.same_text(text, str(text))
    assert not limits.same_text(text.replace("12.345", "12.346"), text)
    assert not limits.same_text(text.encode(), text.replace("3", "4", 1).encode())


# ------------------------------------------------------------------ row analog cells
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_glitch_flag_levels(corner):
    vdd = {"tt": 1.2, "ss": 1.08, "ff": 1.32}[corner]
    assert analog.flag_set(0.8 * vdd + MV, corner) and not analog.flag_set(0.8 * vdd - MV, corner)
    assert analog.flag_clear(0.2 * vdd - MV, corner) and not analog.flag_clear(0.2 * vdd + MV, corner)


def test_tmon_band_and_temperature_coefficient():
    assert analog.tmon_ok(1.0e9, 0.97e9)
    assert not analog.tmon_ok(1.0e9, 0.99e9)                 # 1 % slower hot: under the 2 %
    assert analog.tmon_ok(1.0e9, 0.979e9) and not analog.tmon_ok(1.0e9, 0.981e9)
    assert not analog.tmon_ok(3.001e9, 2.5e9) and not analog.tmon_ok(0.5e9, 0.299e9)


def test_glitch_static_current_bar():
    assert analog.glitch_idd_ok(0.999e-6) and not analog.glitch_idd_ok(1.001e-6)
    assert not analog.glitch_idd_ok(-1e-12)      # a negative mean is no measurement of a static current


def test_puf_switch_path_skew():
    """irb_puf_sw_1 top - bottom path delay within 1 ps either way."""
    assert puf_skew.skew_ok(0.999) and puf_skew.skew_ok(-0.999)
    assert not puf_skew.skew_ok(1.001) and not puf_skew.skew_ok(-1.001)


def test_sta_slack_and_violators():
    assert StaReport("", wns_ns=0.0, tns_ns=0.0, violators="").passed
    assert not StaReport("", wns_ns=-0.001, tns_ns=-0.001, violators="").passed
    assert not StaReport("", wns_ns=0.5, tns_ns=0.0, violators="u_vn/V max_slew 0.61 0.60 -0.01").passed
