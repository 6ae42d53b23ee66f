"""The two cells without logic arcs: the ring monitor's stated DC/frequency test and
the glitch sensor's supply-event tests (ngspice; the glitch sensor's stated thresholds on the
Magic-extracted netlist of the drawn cell at tt and ss, -40/27/125 C, and on the hand CDL)."""
import pytest

from iris_entropy.rowcells import analog, netlist
from iris_entropy.verify import limits


def test_tmon_runs_with_enable_stops_without_and_slows_when_hot(ci_row):
    sub = netlist.cell_cdl("irb_tmon_1")
    f_cold = analog.tmon_frequency_hz(sub, temp_c=-40.0, name="row_tmon_cold")
    f_hot = analog.tmon_frequency_hz(sub, temp_c=125.0, name="row_tmon_hot")
    f_off = analog.tmon_frequency_hz(sub, temp_c=27.0, en=0, name="row_tmon_off")
    ok = f_off == 0.0 and analog.tmon_ok(f_cold, f_hot)
    ci_row("irb_tmon_1", "FOUT frequency (CDL, tt)", ok,
           f"{f_cold / 1e9:.3f} GHz at -40 C, {f_hot / 1e9:.3f} GHz at 125 C, EN=0: {f_off:g}")
    assert f_off == 0.0
    assert analog.tmon_ok(f_cold, f_hot), "outside the band or no usable temperature coefficient"


# the stated thresholds (cells/irb_glitch_1/datasheet.md): a 3 ns dip of 0.8 V or a 3 ns spike
# of 0.7 V sets FLAG; an excursion of 0.3 V does not
GLITCH_DIP_V, GLITCH_SPIKE_V, GLITCH_SMALL_V, GLITCH_WIDTH_NS = -0.8, +0.7, 0.3, 3.0
EXT_CORNERS = [(c, t) for c in ("tt", "ss") for t in (-40.0, 27.0, 125.0)]


_is_set, _is_clear = analog.flag_set, analog.flag_clear


@pytest.mark.parametrize("corner,temp_c", EXT_CORNERS)
def test_glitch_extracted_dip_and_spike_set_flag(corner, temp_c, ci_row):
    """Drawn cell (Magic-extracted, every parasitic C): the stated dip and spike set FLAG,
    0.3 V either way does not."""
    sub = netlist.extracted_cached("irb_glitch_1")
    tag = f"{corner}_{temp_c:g}"
    f = {dv: analog.glitch_flag(sub, dv, GLITCH_WIDTH_NS, corner=corner, temp_c=temp_c,
                                name=f"row_glitch_ext_{tag}_{dv:+g}")
         for dv in (GLITCH_DIP_V, GLITCH_SPIKE_V, -GLITCH_SMALL_V, GLITCH_SMALL_V)}
    ok = (_is_set(f[GLITCH_DIP_V], corner) and _is_set(f[GLITCH_SPIKE_V], corner)
          and _is_clear(f[-GLITCH_SMALL_V], corner) and _is_clear(f[GLITCH_SMALL_V], corner))
    ci_row("irb_glitch_1", f"extracted {corner} {temp_c:g} C: {GLITCH_DIP_V:+g}/{GLITCH_SPIKE_V:+g} V set, "
           f"+-{GLITCH_SMALL_V:g} V not", ok, " / ".join(f"{v:.2f}" for v in f.values()) + " V")
    assert _is_set(f[GLITCH_DIP_V], corner), f"{GLITCH_DIP_V} V dip left FLAG at {f[GLITCH_DIP_V]:.2f} V"
    assert _is_set(f[GLITCH_SPIKE_V], corner), f"{GLITCH_SPIKE_V} V spike left FLAG at {f[GLITCH_SPIKE_V]:.2f} V"
    for dv in (-GLITCH_SMALL_V, GLITCH_SMALL_V):
        assert _is_clear(f[dv], corner), f"{dv:+g} V set FLAG ({f[dv]:.2f} V): false alarm"


@pytest.mark.parametrize("corner,temp_c", [("ff", 125.0), ("tt", 125.0), ("ss", -40.0)])
def test_glitch_extracted_quiet_supply_keeps_flag_low(corner, temp_c):
    """No false alarm from leakage: quiet supply for 300 ns after RST (drawn cell)."""
    sub = netlist.extracted_cached("irb_glitch_1")
    flag = analog.glitch_flag(sub, 0.0, 300.0, corner=corner, temp_c=temp_c, name=f"row_glitch_quiet_{corner}_{temp_c:g}")
    assert _is_clear(flag, corner), f"quiet supply set FLAG ({flag:.2f} V) at {corner} {temp_c:g} C"


def test_glitch_static_current_is_nanoamps(ci_row):
    """The armed sensor draws only the bias chain's current, nA (figure: the datasheet)."""
    idd = analog.glitch_supply_current(netlist.extracted_cached("irb_glitch_1"), name="row_glitch_idd")
    ci_row("irb_glitch_1", "static current (extracted, tt 27 C)", analog.glitch_idd_ok(idd), f"{idd * 1e9:.1f} nA")
    assert analog.glitch_idd_ok(idd), f"{idd * 1e9:.1f} nA"


@pytest.mark.unmet("glitch-static-current")
def test_glitch_static_current_is_nanoamps_at_every_datasheet_condition():
    """The datasheet's four conditions (tt 27/125 C, ss -40 C, ff 125 C): under 1 uA at each."""
    sub = netlist.extracted_cached("irb_glitch_1")
    idd = {(c, t): analog.glitch_supply_current(sub, corner=c, temp_c=t, name=f"row_glitch_idd_{c}_{t:g}")
           for c, t in (("tt", 27.0), ("tt", 125.0), ("ss", -40.0), ("ff", 125.0))}
    over = {k: f"{v * 1e9:.1f} nA" for k, v in idd.items() if not limits.below(v, analog.GLITCH_IDD_MAX_A)}
    assert over == {}, over


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_glitch_cdl_dip_and_spike_set_flag(corner):
    """The circuit itself (hand CDL) at 27 C: stated dip and spike set FLAG, 0.3 V does not."""
    sub = netlist.cell_cdl("irb_glitch_1")
    f = {dv: analog.glitch_flag(sub, dv, GLITCH_WIDTH_NS, corner=corner, name=f"row_glitch_cdl_{corner}_{dv:+g}")
         for dv in (GLITCH_DIP_V, GLITCH_SPIKE_V, -GLITCH_SMALL_V, GLITCH_SMALL_V)}
    assert _is_set(f[GLITCH_DIP_V], corner) and _is_set(f[GLITCH_SPIKE_V], corner), f
    assert _is_clear(f[-GLITCH_SMALL_V], corner) and _is_clear(f[GLITCH_SMALL_V], corner), f


def test_glitch_rst_clears_flag():
    """After a spike has set FLAG, a second RST pulse clears it (drawn cell)."""
    sub = netlist.extracted_cached("irb_glitch_1")
    flag_after_rst = analog.glitch_flag(sub, GLITCH_SPIKE_V, GLITCH_WIDTH_NS, name="row_glitch_rst_clear", rst_again=True)
    assert _is_clear(flag_after_rst, "tt")


@pytest.mark.unmet("glitch-self-trip")
@pytest.mark.parametrize("corner,temp_c", [("tt", 27.0), ("ss", -40.0), ("ff", 125.0)])
def test_glitch_quiet_supply_keeps_flag_clear_at_dc(corner, temp_c):
    """Armed (RST=0) on a quiet supply for as long as it takes: the DC operating point.  The
    300 ns test above is too short to see it; a transient gets there in 20-92 us."""
    flag = analog.glitch_quiet_dc_flag_v(corner, temp_c)
    assert analog.flag_clear(flag, corner), f"FLAG {flag:.2f} V at the DC point, {corner} {temp_c:g} C"
