"""Ring-oscillator jitter bench: stage noise from .noise, the trnoise PSD
convention, and the damaged copy 'ring feedback cut' (no oscillation, no entropy)."""
import math

import numpy as np
import pytest

from iris_entropy import sim
from iris_entropy.trng import entropy, jitter, model

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("trng_sim")]

K_B = 1.380649e-23


def test_stage_noise_white_and_above_load_thermal_floor():
    n = jitter.stage_noise("irb_cml_buf", 27.0)
    # the two 353 ohm loads alone give 4kT/(2 R_L) across the differential output;
    # the pair's shot and base-resistance noise can only add to it
    r_l = 353.0
    floor = 4 * K_B * 300.15 / (2 * r_l)
    assert n.si > floor, (n.si, floor)
    # and it is white over the band used (parse_noise checks the spread)
    band = (n.f_hz >= jitter.WHITE_BAND_HZ[0]) & (n.f_hz <= jitter.WHITE_BAND_HZ[1])
    si_f = (n.sv[band] / n.z_ohm[band]) ** 2
    assert si_f.max() / si_f.min() < 1.5


def test_trnoise_psd_convention():
    cal = jitter.calibrate(name="tests/trnoise-cal")
    # measured RC-output variance matches the one-sided PSD 2 NA^2 NT within 3 standard errors
    assert abs(cal["ratio"] - 1.0) < 3 * cal["rel_se"], cal
    with pytest.raises(jitter.JitterError, match="scale"):
        jitter.trnoise_amplitude(1e-22, -1.0)


def _sampled_bits(run: jitter.RingRun | None, res: sim.Result, t_s: float) -> np.ndarray:
    v = res.vectors()
    t, d = v["time"], v["v(out_p)"] - v["v(out_n)"]
    ts = np.arange(jitter.T_START_S, t[-1], t_s)
    return (np.interp(ts, t, d) > 0).astype(np.uint8)


def test_ring_feedback_cut_is_caught(ci_damage):
    si = [1.85e-22] * len(jitter.stage_outputs())
    t_stop = 3e-9
    good_job = jitter.ring_job(si, 1.0, t_stop, 3, 27.0, label="test-good")
    bad_job = jitter.ring_job(si, 1.0, t_stop, 3, 27.0, ring_cdl=jitter.cut_feedback_cdl(), label="test-cut")
    good, bad = sim.run_many([good_job, bad_job], workers=2)
    ring = jitter.parse_ring(good, 1.0, 3)
    assert 20e-12 < ring.period_s < 60e-12
    # damaged copy: no oscillation ...
    with pytest.raises(jitter.JitterError, match="not oscillating"):
        jitter.parse_ring(bad, 1.0, 3)
    # ... and no entropy: sampled bits are constant, the MCV estimate is 0 bits
    bits_bad = _sampled_bits(None, bad, 7.3e-12)
    h_bad = entropy.mcv_min_entropy(bits_bad)
    bits_good = _sampled_bits(ring, good, 7.3e-12)
    caught = h_bad == 0.0 and len(set(bits_good.tolist())) == 2
    ci_damage("irb_cml_ro5 ring feedback cut", "jitter bench: oscillation + sampled-bit MCV entropy",
              caught, f"MCV {h_bad + 0.0:.2f} bit/bit vs intact ring T={ring.period_s * 1e12:.1f} ps")
    assert caught


def test_vn_bound_and_sampling_design_known_answers():
    # no diffusion: no guaranteed entropy; lots of diffusion: a full bit either way
    assert model.vn_min_entropy_lower_bound(1e-4) == pytest.approx(0.0, abs=1e-6)
    # residual bias (2/pi) exp(-2 pi^2) ~ 1.7e-9 -> 1 - ~1e-8 bits
    assert model.vn_min_entropy_lower_bound(1.0) == pytest.approx(1.0, abs=1e-7)
    q = model.q_for_vn_min_entropy(0.99)
    assert model.vn_min_entropy_lower_bound(q) >= 0.99
    assert model.vn_min_entropy_lower_bound(q * 0.9) < 0.99
    # t = Q T^3 / sigma^2 inverts quality_factor
    t_s = model.t_sample_for_q(q, 35e-12, 100e-15)
    assert model.quality_factor(35e-12, 100e-15, t_s) == pytest.approx(q)
    with pytest.raises(model.ModelInputError, match="sigma_period_s"):
        model.t_sample_for_q(q, 35e-12, 0.0)
    assert math.isfinite(t_s)
