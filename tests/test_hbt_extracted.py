"""HBT blocks after extraction (klayout-pex, C-only: capacitances, no wire
resistance -- kpex 0.6.12 has no EmWind resistance model): each block's
extracted netlist in the same cml benches as the schematic, at every corner
(hbt_typ/bcs/wcs) x temperature (-40/27/125 degC), biased by the extracted
irb_bias.  VCC nominal for function and swing; VCC + 5 % for the VCE bar
(function checked there too).  Every run fails on any SOA warning.
"""
from __future__ import annotations

import dataclasses
import itertools

import pytest

from iris_entropy import sim, unmet

from iris_entropy.blocks import extracted as E
from iris_entropy.cml import benches as B
from iris_entropy.cml import design
from iris_entropy.verify import limits

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("hbt_extracted")]

CT = list(itertools.product(design.CORNERS, design.TEMPS_C))
FUNC_CELLS = [c for c in E.CHECK_CELLS if c != "irb_cml_arb"]


@pytest.fixture(scope="module")
def nominal():
    return E.std_batch(design.VCC_V)


@pytest.fixture(scope="module")
def high():
    return E.std_batch(design.supplies_v()[2])


def test_every_block_is_extracted_c_only():
    for name in E.EXT_CELLS:
        x = E.extracted(name)
        assert x.n_caps > 0 and x.c_total_fF > 0, name
        n_npn = sum(1 for d in x.devices if d[2] == "npn13g2")
        assert n_npn > 0, name
        assert "C-only" in x.note


def _fails(runs: dict) -> list[str]:
    return [f for (cell, _, _), (run, _) in runs.items() if cell != "irb_cml_arb" for f in B.failures(run)]


@pytest.mark.parametrize("supply", ["nominal", "high"])
def test_extracted_swing_and_function_every_corner(supply, request, ci_row):
    runs = request.getfixturevalue(supply)
    for cell in FUNC_CELLS:
        fails = [f for (c, _, _), (run, _) in runs.items() if c == cell for f in B.failures(run)]
        ci_row(cell, f"extracted (C-only) swing/function, 9 corner/temps, VCC {supply}", not fails,
               f"{len(fails)} failures")
    assert _fails(runs) == []


def test_extracted_swing_reaches_stated_minimum(nominal):
    bad = []
    for (cell, corner, temp), (run, _) in nominal.items():
        if cell in ("irb_cml_arb", "irb_cml2cmos"):
            continue
        sw = B.MEASURES[run.spec.bench](run)["swing_v"]
        if not limits.at_least(sw, design.swing_min_v(cell)):
            bad.append(f"{cell} {corner} {temp:g}C: {sw:.3f} V < {design.swing_min_v(cell):.3f} V")
    assert bad == []


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_extracted_div2_ka_divides_at_slow_corner(nominal, temp):
    ok, m = E.div2_divides(nominal, temp)
    assert ok, m


def test_extracted_arbiter_resolves_both_orders(nominal, ci_row):
    bad = []
    for corner, temp in CT:
        m = B.measure_arb(nominal[("irb_cml_arb", corner, temp)][0], E.ARB_SKEWS_S)
        for s, q in zip(E.ARB_SKEWS_S, m["q_v"]):
            if not B.arb_resolved(q, s):
                bad.append(f"{corner} {temp:g}C skew {s * 1e12:+.1f} ps: Q_P-Q_N = {q:+.3f} V")
    ci_row("irb_cml_arb", f"extracted: resolves +-{design.ARB_SKEW_MIN_PS:g} ps, 9 corner/temps", not bad,
           f"{len(bad)} unresolved")
    assert bad == []


def test_extracted_ring_oscillates_and_stops(nominal):
    for corner, temp in CT:
        m = B.measure_ro5(nominal[("irb_cml_ro5", corner, temp)][0])
        assert B.ring_runs(m["f_ghz"]), (corner, temp, m)
        assert B.ring_stopped(m["amp_off_v"]), (corner, temp, m)


def test_extracted_cml2cmos_reaches_the_rails(nominal):
    for corner, temp in CT:
        m = B.measure_cml2cmos(nominal[("irb_cml2cmos", corner, temp)][0])
        assert B.c2c_rails_ok(m["out_max_v"], m["out_min_v"]), (corner, temp, m)


@pytest.mark.parametrize("supply", ["nominal", "high"])
def test_extracted_vce_below_bvceo(supply, request, ci_row):
    worst, bad = E.vce_over_bar(request.getfixturevalue(supply))
    for cell, v in worst.items():
        ci_row(cell, f"extracted max VCE < {design.VCE_BAR_V} V (VCC {supply})", B.vce_ok(v), f"{v:.3f} V")
    assert len(worst) == len(E.CHECK_CELLS)
    assert bad == []


def test_extracted_keep_alive_latch_meets_stated_speedup(nominal):
    bad = []
    for corner, temp in CT:
        ref = B.measure_latch(nominal[("irb_cml_latch", corner, temp)][0])["clk_q_ps"]
        ka = B.measure_latch(nominal[("irb_cml_latch_ka", corner, temp)][0])["clk_q_ps"]
        if not B.ka_speedup_ok(ref, ka, extracted=True):
            bad.append(f"{corner} {temp:g}C: {ref:.2f} -> {ka:.2f} ps ({100 * (1 - ka / ref):+.1f} %)")
    assert bad == []


def _div2_toggles(f_ghz: float) -> bool:
    """One toggle trial of the extracted irb_cml_div2_ka (hbt_typ 27 C, extracted irb_bias) at f_ghz:
    the report's trial (iris_entropy.cml.report.toggle_spec/toggle_pass), as its toggle search runs it."""
    from iris_entropy.cml import report as R

    spec = R.toggle_spec("irb_cml_div2_ka", "hbt_typ", 27.0, f_ghz)
    job = dataclasses.replace(E.ext_job(spec, E.extracted("irb_cml_div2_ka"), E.extracted("irb_bias"),
                                        label=f"test_toggle_{f_ghz:g}"), soa_is_error=False)
    return R.toggle_pass("irb_cml_div2_ka", B.Run(spec, sim.run_many([job], workers=1)[0]))


def test_extracted_div2_ka_reported_maximum_toggle_holds():
    """The committed maximum (reports/hbt_extracted/toggle.csv, the unmet list's figure) is neither
    overstated nor understated: 5 % under it the divider divides, 10 % over it it does not."""
    reported = unmet.div2_toggle_ext_ghz()
    assert _div2_toggles(round(0.95 * reported, 2)), f"does not divide at 95 % of the reported {reported} GHz"
    assert not _div2_toggles(round(1.10 * reported, 2)), f"still divides at 110 % of the reported {reported} GHz"


@pytest.mark.unmet("div2-toggle-ext")
def test_extracted_div2_ka_toggles_at_goal():
    assert _div2_toggles(unmet.DIV2_TOGGLE_GOAL_GHZ), f"does not divide at {unmet.DIV2_TOGGLE_GOAL_GHZ:g} GHz"
