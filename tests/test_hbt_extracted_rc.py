"""R+C extraction of the HBT blocks (kpex RC mode with EmWind as a device-recognition
layer, iris_entropy.verify.kpex_emwind): it runs, it holds resistors, its devices are
exactly those of the C-only (LVS-extracted) netlist, its C between nets is the C-only
netlist's, it is byte-stable, and the extracted benches pass on it for every block at
every corner x temperature (nominal VCC; the C-only checks, both supplies, are in
tests/test_hbt_extracted.py).
The full comparison with C-only: reports/hbt_extracted_rc.md
(python -m iris_entropy.blocks.extracted_rc)."""
from __future__ import annotations

import pytest

from iris_entropy.blocks import extracted as E
from iris_entropy.blocks.balance import labelled_copy
from iris_entropy.blocks.cells import built
from iris_entropy.blocks.extracted_rc import device_nets, measures, split_caps
from iris_entropy.cml import benches as B
from iris_entropy.cml import design
from iris_entropy.verify.pex import pex_run

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("hbt_extracted_rc")]
CELLS = ("irb_bias", "irb_cml_buf", "irb_cml_arb")


@pytest.mark.parametrize("name", CELLS)
def test_rc_netlist_has_wire_r_and_the_lvs_devices(name, ci_row):
    c, r = E.extracted(name), E.extracted(name, rc=True)
    inter, intra, n_r = split_caps(r)
    same = device_nets(c) == device_nets(r)
    ci_row(name, "kpex R+C extraction (EmWind as recognition layer)", same and n_r > 0,
           f"{n_r} R, devices = C-only: {same}, C between nets {inter:.3f} fF vs C-only {c.c_total_fF:.3f} fF")
    assert "R+C" in r.note and n_r > 0 and n_r == r.n_res
    assert same, f"{name}: R+C devices differ from the C-only netlist's"
    # the capacitance between nets is the C-only extraction's (kpex only distributes it over the nodes)
    assert inter == pytest.approx(c.c_total_fF, abs=2e-3), (inter, c.c_total_fF)


def test_rc_extraction_is_byte_identical_on_every_run(test_build_dir):
    name = "irb_cml_buf"
    gds = labelled_copy(built(name), E.internal_nets(name), test_build_dir / f"{name}_labelled.gds")
    texts = [pex_run(gds, name, run_dir=test_build_dir / f"run{i}", mode="RC").netlist.read_bytes()
             for i in range(2)]
    assert texts[0] == texts[1], f"{name}: two kpex R+C runs on the same GDS gave different netlists"
    assert b"\nR0 " in texts[0]


@pytest.fixture(scope="module")
def rc_nominal():
    return E.std_batch(design.VCC_V, rc=True, label="test_rc_all")


def test_rc_swing_and_function_every_corner(rc_nominal, ci_row):
    """On the R+C netlists, nominal VCC, every corner x temperature: every CML cell reaches its
    stated swing and works (div2_ka divides, ro5 oscillates and stops, cml2cmos reaches the
    rails: cml.benches.failures), and irb_cml_arb resolves both orders at the smallest stated skew."""
    bad = []
    for cell in E.CHECK_CELLS:
        fails = []
        for (c, corner, temp), (run, x) in rc_nominal.items():
            if c != cell:
                continue
            assert "R+C" in x.note
            m = measures(run)
            fails += [f"{corner} {temp:g}C: {m.get('error') or m['fails']}"] if m.get("error") or m["fails"] else []
        ci_row(cell, "extracted R+C swing/function, 9 corner/temps, VCC nominal", not fails, f"{len(fails)} failures")
        bad += [f"{cell} {f}" for f in fails]
    assert bad == []


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_rc_div2_ka_divides_at_slow_corner(rc_nominal, temp):
    ok, m = E.div2_divides(rc_nominal, temp)
    assert ok, m


def test_rc_vce_below_bvceo_nominal(rc_nominal, ci_row):
    worst, bad = E.vce_over_bar(rc_nominal)
    for cell, v in worst.items():
        ci_row(cell, f"extracted R+C max VCE < {design.VCE_BAR_V} V (VCC nominal)", B.vce_ok(v), f"{v:.3f} V")
    assert len(worst) == len(E.CHECK_CELLS)
    assert bad == []


@pytest.mark.unmet("ka-speedup-rc")
def test_rc_keep_alive_latch_meets_stated_speedup(rc_nominal):
    """The stated speed-up after extraction (design.KA_SPEEDUP_EXT_MIN, 2 %) on the sign-off R+C netlists."""
    bad = []
    for (cell, corner, temp), (run, _) in rc_nominal.items():
        if cell != "irb_cml_latch":
            continue
        ref = B.measure_latch(run)["clk_q_ps"]
        ka = B.measure_latch(rc_nominal[("irb_cml_latch_ka", corner, temp)][0])["clk_q_ps"]
        if not B.ka_speedup_ok(ref, ka, extracted=True):
            bad.append(f"{corner} {temp:g}C: {ref:.2f} -> {ka:.2f} ps ({100 * (1 - ka / ref):+.2f} %)")
    assert bad == []


@pytest.mark.unmet("tail-fraction-rc")
def test_rc_tail_currents_within_peak_ft_fractions(rc_nominal):
    """Every tail of every block on the R+C netlists inside 25-60 % of the peak-fT current."""
    from iris_entropy.hbt.ft import peak_ft_current_ma

    bad = []
    for (cell, corner, temp), (run, _) in rc_nominal.items():
        ipk = peak_ft_current_ma(1, temp, corner, design.VCE_SWITCH_V)
        for i in run.tail_currents_ma():
            if not B.tail_ok(i, ipk):
                bad.append(f"{cell} {corner} {temp:g}C: tail {i:.3f} mA = {100 * i / ipk:.1f} % of {ipk:.3f} mA")
    assert bad == []
