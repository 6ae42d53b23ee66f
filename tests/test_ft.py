"""fT extraction, peak-fT current scaling with Nx, the peak table, the hybrid-pi check."""
import math
from dataclasses import replace

import numpy as np
import pytest

from iris_entropy import sim
from iris_entropy.build import build_dir
from iris_entropy.hbt import bench, ft, smallsignal

IDEAL = """
.subckt ideal c b e s
Rpi b e {rpi}
Cpi b e {cpi}
Cmu b c {cmu}
Gm c e b e {gm}
.ends ideal
"""


def test_ft_extraction_on_ideal_hybrid_pi():
    gm_s, cpi_f, cmu_f, rpi_ohm = 40e-3, 20e-15, 2e-15, 5e3
    ft_analytic_hz = gm_s / (2 * math.pi * (cpi_f + cmu_f))
    device = "XQ1 c b e 0 ideal\n" + IDEAL.format(rpi=rpi_ohm, cpi=cpi_f, cmu=cmu_f, gm=gm_s)
    deck = bench.sweep_deck(device, [1e-3], 1.0, npn=False)
    res = sim.run(deck, name="test_ft/ideal")
    points, _ = bench.parse(res, 1.0, npn=False)
    assert points[0].ft_hz == pytest.approx(ft_analytic_hz, rel=0.02)


def test_peak_ft_current_scales_with_nx():
    peaks = {}
    for nx in (1, 4):
        ie = ft.ie_grid_a(nx, n_points=12, lo_a=0.8e-3, hi_a=6e-3)
        points, _ = bench.run_sweep(nx, ie, 1.5, 27.0, "hbt_typ", f"test_ft/nx{nx}")
        curve = ft.curve_from_points(points, nx, 1.5, 27.0, "hbt_typ")
        peaks[nx] = curve.peak()
    (i1, f1), (i4, f4) = peaks[1], peaks[4]
    assert 1e-3 < i1 < 5e-3  # inside the sweep, not at an end
    assert i4 / i1 == pytest.approx(4.0, rel=0.10)
    assert f4 == pytest.approx(f1, rel=0.05)  # fT is a per-area figure


def test_peak_table_lookup():
    path = build_dir("test_ft") / "peak_ft_sample.csv"
    path.write_text("nx,temp_c,corner,vce_v,ic_peak_ma,ft_peak_ghz\n2,27,hbt_typ,1.5,5.5,350\n")
    assert ft.peak_ft_current_ma(2, 27, "typ", 1.5, path=path) == 5.5
    assert ft.peak_ft_ghz(2, 27.0, "hbt_typ", path=path) == 350
    with pytest.raises(ft.PeakTableError, match="nx=2, temp_c=125"):
        ft.peak_ft_current_ma(2, 125, "hbt_typ", path=path)
    with pytest.raises(ft.PeakTableError, match="missing"):
        ft.peak_ft_current_ma(1, 27, path=path.with_name("nope.csv"))


def test_peak_of_rejects_edge_maximum():
    ic = np.geomspace(1e-4, 1e-3, 5)
    with pytest.raises(Exception, match="end of the current sweep"):
        ft.peak_of(ic, ic * 1e14)


def test_hybrid_pi_reproduces_h21_and_damage_is_seen():
    check = smallsignal.validate(nx=1, ie_a=1e-3, vce_v=1.0, temp_c=27.0, tag="test_ft/hpi")
    assert check["max_rel_err"] < 0.10
    # the same check fails when the extrinsic B-C capacitance is left out
    hp = replace(check["hybrid_pi"], cbcx_f=0.0, cbco_f=0.0, cbci_f=0.0)
    deck = bench.sweep_deck("XQ1 c b e 0 hpi\n" + smallsignal.subckt(hp), [1e-3], 1.0,
                            smallsignal.VALIDATE_AC, npn=False)
    pts, _ = bench.parse(sim.run(deck, name="test_ft/hpi_damaged"), 1.0, npn=False)
    err = np.max(np.abs(np.abs(pts[0].h21) - np.abs(check["h21_device"])) / np.abs(check["h21_device"]))
    assert err > 0.10
