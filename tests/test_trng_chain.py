"""The entropy source chain as a library user builds it (extracted HBT cells):
irb_cml_ro5 -> 2 x irb_cml_latch (CML master-slave sampler) -> irb_cml2cmos ->
irb_samp_dff_1 -> irb_vn_1.  Noiseless transient: the CMOS side reaches the
rails, every sampled bit is the ring's phase at the sampling instant, and
irb_vn_1 emits the von Neumann bit.  The damaged copy 'ring feedback cut' gives
constant bits through the same chain."""
import pytest

from iris_entropy import sim
from iris_entropy.trng import jitter

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("trng_sim")]

N_SAMPLES = 10
F_CLK_HZ = 1e9


def test_bad_source_named():
    with pytest.raises(jitter.JitterError, match="netlist source"):
        jitter.sampler_deck(source="layout")
    with pytest.raises(jitter.JitterError, match="samples"):
        jitter.sampler_deck(n_samples=2)


def test_sampled_chain_follows_ring_phase_and_cut_ring_gives_no_bits(ci_row, ci_damage):
    good_job = jitter.sampler_job(27.0, N_SAMPLES, F_CLK_HZ, "ext", label="test-")
    cut_job = jitter.sampler_job(27.0, N_SAMPLES, F_CLK_HZ, "ext", ring_cdl=jitter.cut_feedback_cdl(),
                                 label="test-cut-")
    good_res, cut_res = sim.run_many([good_job, cut_job], workers=2)
    good = jitter.sampler_check(good_res, N_SAMPLES, F_CLK_HZ)
    cut = jitter.sampler_check(cut_res, N_SAMPLES, F_CLK_HZ)

    # the extracted ring oscillates (loaded by the sampler) at ~11 GHz
    assert 5e9 < good["ring_f_hz"] < 20e9, good["ring_f_hz"]
    # CMOS side: irb_cml2cmos OUT, the flip-flop and the corrector reach the rails
    for node, (lo, hi, full) in good["rails"].items():
        assert full, (node, lo, hi)
    # bits follow the ring phase: every scored sample agrees with one aperture delay
    assert good["scored"] >= N_SAMPLES // 2 and good["mismatches"] == 0, good
    assert 0 < good["bits"].sum() < len(good["bits"]), good["bits"]
    assert good["follows_phase"]
    # irb_vn_1 emits A and not B with V = A xor B for every pair
    assert good["vn_ok"], good["vn"]
    ci_row("irb_cml_ro5 -> sampler -> irb_cml2cmos -> irb_samp_dff_1 -> irb_vn_1 (extracted HBT)",
           "sampled bits follow ring phase, CMOS rails", True,
           f"ring {good['ring_f_hz'] / 1e9:.2f} GHz, {good['scored']} bits scored, 0 mismatches, "
           f"cml2cmos {good['rails']['cm'][0]:.2f}..{good['rails']['cm'][1]:.2f} V")

    # damaged copy: no oscillation, constant bits -> nothing for the corrector to emit
    caught = cut["ring_f_hz"] == 0.0 and len(set(cut["bits"].tolist())) == 1 \
        and not any(x[2] for x in cut["vn"])
    ci_damage("irb_cml_ro5 ring feedback cut", "sampled chain: ring frequency, bit stream, irb_vn_1 V",
              caught, f"bits {''.join(map(str, cut['bits']))}, ring f {cut['ring_f_hz']:g} Hz")
    assert caught, cut
