"""HBT CML cells at circuit level: every cell at every corner and temperature.

Two batches of schematic-netlist runs (one worker, parallel ngspice inside):
VCC nominal for the function and swing checks, VCC + 5 % for the VCE bar
(VCE rises with VCC: reports/hbt_core.md) -- function is checked there too.
Every run uses warn=1 and fails on any safe-operating-area warning.
"""
from __future__ import annotations

import itertools
from iris_entropy import sim

import pytest

from iris_entropy.cml import benches as B
from iris_entropy.cml import design

pytestmark = pytest.mark.xdist_group("hbt_cells")

CELLS = ("irb_cml_buf", "irb_cml_latch", "irb_cml_latch_ka", "irb_cml_div2_ka", "irb_cml_ro5", "irb_cml2cmos")
CT = list(itertools.product(design.CORNERS, design.TEMPS_C))
ARB_SKEWS_S = [s * design.ARB_SKEW_MIN_PS * 1e-12 for s in (+1, -1, +1, -1)]


def _batch(vcc_v: float) -> dict:
    specs = []
    for corner, temp in CT:
        specs += [B.std_spec(c, corner, temp, vcc_v) for c in CELLS]
        specs.append(B.std_spec("irb_cml_arb", corner, temp, vcc_v, skews_s=ARB_SKEWS_S))
    runs = B.run_specs(specs, workers=sim.cores())
    return {(r.spec.cell, r.spec.corner, r.spec.temp_c): r for r in runs}


@pytest.fixture(scope="module")
def nominal():
    return _batch(design.VCC_V)


@pytest.fixture(scope="module")
def high():
    return _batch(design.supplies_v()[2])


def _failures(runs: dict) -> list[str]:
    out = []
    for (cell, corner, temp), run in runs.items():
        if cell != "irb_cml_arb":
            out += B.failures(run)
    return out


def _rows(runs: dict, ci_row, label: str) -> None:
    for cell in CELLS:
        fails = [f for (c, corner, temp), run in runs.items() if c == cell for f in B.failures(run)]
        ci_row(cell, f"swing and function, 9 corner/temperatures, {label}", not fails, f"{len(fails)} failures")


def test_every_cell_swing_and_function_every_corner_nominal_supply(nominal, ci_row):
    _rows(nominal, ci_row, "VCC 2.6 V")
    assert _failures(nominal) == []


def test_every_cell_swing_and_function_every_corner_high_supply(high, ci_row):
    _rows(high, ci_row, "VCC +5 %")
    assert _failures(high) == []


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_div2_ka_divides_at_slow_corner(nominal, temp):
    m = B.measure_div2(nominal[("irb_cml_div2_ka", "hbt_wcs", temp)])
    assert m["divides"], m
    assert m["out_edges"] == pytest.approx(m["clock_edges"], abs=1)


def test_arbiter_resolves_both_orders_at_smallest_stated_skew(nominal):
    bad = []
    for corner, temp in CT:
        m = B.measure_arb(nominal[("irb_cml_arb", corner, temp)], ARB_SKEWS_S)
        for s, q in zip(ARB_SKEWS_S, m["q_v"]):
            if not B.arb_resolved(q, s):
                bad.append(f"{corner} {temp:g}C skew {s * 1e12:+.1f} ps: Q_P-Q_N = {q:+.3f} V")
    assert bad == []


def test_ring_oscillates_and_stops(nominal):
    for corner, temp in CT:
        m = B.measure_ro5(nominal[("irb_cml_ro5", corner, temp)])
        assert B.ring_runs(m["f_ghz"]), (corner, temp, m)
        assert B.ring_stopped(m["amp_off_v"]), (corner, temp, m)


def test_cml2cmos_reaches_the_rails(nominal):
    for corner, temp in CT:
        m = B.measure_cml2cmos(nominal[("irb_cml2cmos", corner, temp)])
        assert B.c2c_rails_ok(m["out_max_v"], m["out_min_v"]), (corner, temp, m)


def test_keep_alive_latch_is_faster_than_reference(nominal):
    for corner, temp in CT:
        ref = B.measure_latch(nominal[("irb_cml_latch", corner, temp)])["clk_q_ps"]
        ka = B.measure_latch(nominal[("irb_cml_latch_ka", corner, temp)])["clk_q_ps"]
        assert B.ka_speedup_ok(ref, ka), (corner, temp, ref, ka)


def test_max_vce_below_bvceo_high_supply(high, ci_row):
    """VCC + 5 %: every npn13G2 of every cell below 1.4 V (SOA warnings already fail the runs)."""
    worst: dict = {}
    for (cell, corner, temp), run in high.items():
        for dev, v in run.vce():
            worst[cell] = max(worst.get(cell, 0.0), v)
    for cell, v in worst.items():
        ci_row(cell, "max VCE < 1.4 V (VCC +5 %, 9 corner/temperatures)", B.vce_ok(v), f"{v:.3f} V")
    bad = [f for run in high.values() for f in B.vce_failures(run)]
    assert bad == []


def test_max_vce_below_bvceo_nominal_supply(nominal):
    bad = [f for run in nominal.values() for f in B.vce_failures(run)]
    assert bad == []


def test_tail_currents_within_peak_ft_fractions(nominal, high):
    from iris_entropy.hbt.ft import peak_ft_current_ma

    bad = []
    for runs in (nominal, high):
        for (cell, corner, temp), run in runs.items():
            ipk = peak_ft_current_ma(1, temp, corner, design.VCE_SWITCH_V)
            for i in run.tail_currents_ma():
                if not B.tail_ok(i, ipk):
                    bad.append(f"{cell} {corner} {temp:g}C: tail {i:.3f} mA vs peak-fT {ipk:.3f} mA")
    assert bad == []
