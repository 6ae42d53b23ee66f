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


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_glitch_dip_and_spike_set_flag(corner, ci_row):
    """The stated thresholds (datasheet): a 3 ns excursion of -0.5 V or +0.5 V sets FLAG."""
    sub = netlist.cell_cdl("irb_glitch_1")
    v = analog.SUPPLY_V[corner]
    dip = analog.glitch_flag(sub, -0.5, 3.0, corner=corner, name=f"row_glitch_dip_{corner}")
    spike = analog.glitch_flag(sub, +0.5, 3.0, corner=corner, name=f"row_glitch_spike_{corner}")
    ci_row("irb_glitch_1", f"dip -0.5 V / spike +0.5 V set FLAG ({corner})", dip > 0.8 * v and spike > 0.8 * v,
           f"FLAG {dip:.2f} V / {spike:.2f} V")
    assert dip > 0.8 * v, f"-0.5 V dip left FLAG at {dip:.2f} V"
    assert spike > 0.8 * v, f"+0.5 V spike left FLAG at {spike:.2f} V"


@pytest.mark.parametrize("corner,dv", [("tt", -0.3), ("ss", -0.3), ("tt", -0.1)])
def test_glitch_dip_below_threshold_does_not_set_flag(corner, dv):
    sub = netlist.cell_cdl("irb_glitch_1")
    flag = analog.glitch_flag(sub, dv, 3.0, corner=corner, name=f"row_glitch_subdip_{corner}_{-dv:g}")
    assert flag < 0.2 * analog.SUPPLY_V[corner], f"{dv} V dip set FLAG ({flag:.2f} V)"


@pytest.mark.parametrize("corner,temp_c", [("ff", 125.0), ("tt", 125.0)])
def test_glitch_quiet_supply_keeps_flag_low_hot(corner, temp_c):
    """Leakage must not creep the sense node up: quiet supply for 300 ns after RST."""
    sub = netlist.cell_cdl("irb_glitch_1")
    flag = analog.glitch_flag(sub, 0.0, 300.0, corner=corner, temp_c=temp_c, name=f"row_glitch_quiet_{corner}")
    assert flag < 0.2 * analog.SUPPLY_V[corner], f"quiet supply set FLAG ({flag:.2f} V) at {corner} {temp_c:g} C"


def test_glitch_rst_clears_flag():
    """After a spike has set FLAG, a second RST pulse clears it."""
    sub = netlist.cell_cdl("irb_glitch_1")
    flag_after_rst = analog.glitch_flag(sub, +0.5, 3.0, name="row_glitch_rst_clear", rst_again=True)
    assert flag_after_rst < 0.2 * analog.SUPPLY_V["tt"]


@pytest.mark.xfail(strict=True, reason="the drawn cell misses the thresholds: wiring C on X and RD's coupling to "
                                       "VDD (extracted netlist; see reports/row_cells.md)")
def test_glitch_extracted_dip_and_spike_set_flag():
    sub = netlist.extracted_cached("irb_glitch_1")
    v = analog.SUPPLY_V["tt"]
    dip = analog.glitch_flag(sub, -0.5, 3.0, name="row_glitch_ext_dip")
    spike = analog.glitch_flag(sub, +0.5, 3.0, name="row_glitch_ext_spike")
    assert dip > 0.8 * v and spike > 0.8 * v, f"extracted: FLAG {dip:.2f} V after the dip, {spike:.2f} V after the spike"
