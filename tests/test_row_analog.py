"""The two cells without logic arcs: the ring monitor's stated DC/frequency test and
the glitch sensor's supply-event test (ngspice, hand CDL, tt 1.2 V)."""
import pytest

from iris_entropy.rowcells import analog, netlist


def test_tmon_runs_with_enable_stops_without_and_slows_when_hot(ci_row):
    sub = netlist.cell_cdl("irb_tmon_1")
    f_cold = analog.tmon_frequency_hz(sub, temp_c=-40.0, name="row_tmon_cold")
    f_hot = analog.tmon_frequency_hz(sub, temp_c=125.0, name="row_tmon_hot")
    f_off = analog.tmon_frequency_hz(sub, temp_c=27.0, en=0, name="row_tmon_off")
    ok = f_off == 0.0 and 0.3e9 < f_hot < f_cold < 3e9 and (f_cold - f_hot) / f_cold > 0.02
    ci_row("irb_tmon_1", "FOUT frequency (CDL, tt)", ok,
           f"{f_cold / 1e9:.3f} GHz at -40 C, {f_hot / 1e9:.3f} GHz at 125 C, EN=0: {f_off:g}")
    assert f_off == 0.0
    assert 0.3e9 < f_hot < f_cold < 3e9
    assert (f_cold - f_hot) / f_cold > 0.02, "no usable temperature coefficient"


def test_glitch_spike_sets_flag_and_quiet_supply_does_not(ci_row):
    sub = netlist.cell_cdl("irb_glitch_1")
    v = analog.SUPPLY_V["tt"]
    big = analog.glitch_flag(sub, +0.5, 3.0, name="row_glitch_spike")
    small = analog.glitch_flag(sub, +0.1, 3.0, name="row_glitch_small")
    ci_row("irb_glitch_1", "spike +0.5 V sets FLAG, +0.1 V not", big > 0.8 * v and small < 0.2 * v,
           f"FLAG {big:.2f} V / {small:.2f} V")
    assert big > 0.8 * v
    assert small < 0.2 * v


@pytest.mark.xfail(strict=True, reason="dip detection does not work yet (see reports/row_cells.md)")
def test_glitch_dip_sets_flag():
    sub = netlist.cell_cdl("irb_glitch_1")
    assert analog.glitch_flag(sub, -0.5, 3.0, name="row_glitch_dip") > 0.8 * analog.SUPPLY_V["tt"]
