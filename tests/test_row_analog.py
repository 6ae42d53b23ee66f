"""The two cells without logic arcs: the ring monitor's stated DC/frequency test and
the glitch sensor's supply-event test (ngspice, hand CDL, tt 1.2 V)."""
import pytest

from iris_entropy.rowcells import analog, netlist


def test_tmon_runs_with_enable_stops_without_and_slows_when_hot():
    sub = netlist.cell_cdl("irb_tmon_1")
    f_cold = analog.tmon_frequency_hz(sub, temp_c=-40.0, name="row_tmon_cold")
    f_hot = analog.tmon_frequency_hz(sub, temp_c=125.0, name="row_tmon_hot")
    f_off = analog.tmon_frequency_hz(sub, temp_c=27.0, en=0, name="row_tmon_off")
    assert f_off == 0.0
    assert 0.3e9 < f_hot < f_cold < 3e9
    assert (f_cold - f_hot) / f_cold > 0.02, "no usable temperature coefficient"


def test_glitch_spike_sets_flag_and_quiet_supply_does_not():
    sub = netlist.cell_cdl("irb_glitch_1")
    v = analog.SUPPLY_V["tt"]
    assert analog.glitch_flag(sub, +0.5, 3.0, name="row_glitch_spike") > 0.8 * v
    assert analog.glitch_flag(sub, +0.1, 3.0, name="row_glitch_small") < 0.2 * v


@pytest.mark.xfail(strict=True, reason="dip detection does not work yet (see reports/row_cells.md)")
def test_glitch_dip_sets_flag():
    sub = netlist.cell_cdl("irb_glitch_1")
    assert analog.glitch_flag(sub, -0.5, 3.0, name="row_glitch_dip") > 0.8 * analog.SUPPLY_V["tt"]
