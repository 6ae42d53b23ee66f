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


def test_glitch_small_dip_does_not_set_flag():
    sub = netlist.cell_cdl("irb_glitch_1")
    assert analog.glitch_flag(sub, -0.1, 3.0, name="row_glitch_small_dip") < 0.2 * analog.SUPPLY_V["tt"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.xfail(strict=True, reason="dip detection does not work yet (see reports/row_cells.md)")
def test_glitch_dip_sets_flag(corner):
    sub = netlist.cell_cdl("irb_glitch_1")
    assert analog.glitch_flag(sub, -0.5, 3.0, corner=corner, name=f"row_glitch_dip_{corner}") > 0.8 * analog.SUPPLY_V[corner]


@pytest.mark.xfail(strict=True, reason="at ss (1.08 V) a +0.5 V 3 ns spike leaves FLAG at 0 (see reports/row_cells.md)")
def test_glitch_spike_sets_flag_at_ss():
    sub = netlist.cell_cdl("irb_glitch_1")
    assert analog.glitch_flag(sub, +0.5, 3.0, corner="ss", name="row_glitch_spike_ss") > 0.8 * analog.SUPPLY_V["ss"]


@pytest.mark.xfail(strict=True, reason="at ff 125 C a quiet supply sets FLAG within 30 ns of RST falling: "
                                       "leakage charges the floating sense node X (see reports/row_cells.md)")
def test_glitch_quiet_supply_keeps_flag_low_at_ff_hot():
    sub = netlist.cell_cdl("irb_glitch_1")
    # "excursion" of 0 V lasting 30 ns: FLAG is read 35 ns after it starts (6 ns after RST falls + 30 ns + 5 ns)
    assert analog.glitch_flag(sub, 0.0, 30.0, corner="ff", temp_c=125.0, name="row_glitch_quiet_ff125") < 0.2 * analog.SUPPLY_V["ff"]
