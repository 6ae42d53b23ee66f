"""Entropy estimators, von Neumann and the ring model on synthetic data of known entropy."""
import math

import numpy as np
import pytest

from iris_entropy.trng import entropy, model


def _bernoulli(p, n, seed):
    return (np.random.default_rng(seed).random(n) < p).astype(np.uint8)


def _collision_floor(p, n, extra_sigma=4.0):
    """Collision estimate if the sample mean of t falls 4 sigma low on top of the 99 % margin."""
    q = 1 - p
    p2 = p * p + q * q
    mean = 2 * p2 + 3 * (1 - p2)
    sd = math.sqrt(4 * p2 + 9 * (1 - p2) - mean ** 2)
    v = n / mean
    x = mean - (entropy.Z_99 + extra_sigma) * sd / math.sqrt(v)
    pq = max(0.0, (x - 2) / 2)
    return -math.log2(0.5 + math.sqrt(max(0.0, 0.25 - pq)))


@pytest.mark.parametrize("p", [0.5, 0.6, 0.75, 0.9])
def test_estimators_bound_biased_bernoulli(p):
    true_h = -math.log2(max(p, 1 - p))
    # conservative, but not uselessly so.  The collision estimate is looser near
    # p = 1/2 because E[t] = 2 + 2p(1-p) is flat there (dE/dp = 2 - 4p): its
    # 99 % margin on the mean maps to a large margin on p.
    n = 100_000
    slack = {"mcv": 0.02, "markov": 0.03}
    hits = dict.fromkeys(["mcv", "markov", "collision"], 0)
    for seed in range(10):
        est = entropy.min_entropy(_bernoulli(p, n, seed))
        for k in hits:
            hits[k] += est[k] <= true_h + 1e-12
        for k in slack:
            assert est[k] > true_h - slack[k], (k, p, est)
        assert est["collision"] > _collision_floor(p, n), (p, est)
    # 99 % confidence bounds -> below the truth in nearly every run
    assert all(v >= 9 for v in hits.values()), hits


def test_constant_and_alternating_streams():
    assert entropy.mcv_min_entropy(np.zeros(10_000, int)) == pytest.approx(0.0, abs=1e-12)
    assert entropy.collision_min_entropy(np.ones(10_000, int)) == pytest.approx(0.0, abs=1e-12)
    # 0101...: balanced and never collides at distance 2, so MCV and collision
    # are fooled; the Markov estimate sees the serial structure
    alt = np.arange(10_000) % 2
    assert entropy.mcv_min_entropy(alt) > 0.95
    assert entropy.collision_min_entropy(alt) == 1.0
    assert entropy.markov_min_entropy(alt) < 0.02
    assert entropy.min_entropy(alt)["min"] < 0.02


def test_bad_input_named():
    with pytest.raises(entropy.EntropyInputError, match="values other than 0 and 1"):
        entropy.mcv_min_entropy([0, 1, 2])
    with pytest.raises(entropy.EntropyInputError, match="at least"):
        entropy.mcv_min_entropy([1])


def test_von_neumann_unbiases_and_matches_cell_truth_table():
    assert list(entropy.von_neumann([0, 1, 1, 0, 0, 0, 1, 1, 1, 0])) == [0, 1, 1]
    x = _bernoulli(0.8, 200_000, 3)
    y = entropy.von_neumann(x)
    assert abs(entropy.bias(x) - 0.3) < 0.01
    assert abs(entropy.bias(y)) < 4 / math.sqrt(y.size)
    assert y.size / (x.size / 2) == pytest.approx(2 * entropy.vn_yield(0.8), rel=0.03)


def test_model_bound_and_simulated_bits_agree():
    # strong jitter: bound near 1 and the estimators see ~1
    q_big = model.q_for_min_entropy(0.99)
    assert model.min_entropy_lower_bound(q_big) >= 0.99
    assert model.min_entropy_lower_bound(q_big * 0.5) < 0.99
    period, sigma = 100e-12, 1e-13
    t_s = q_big / (sigma / period) ** 2 * period * 1.5
    bits = model.simulate_raw_bits(period, sigma, t_s, 200_000, seed=5)
    ideal = _bernoulli(0.5, 200_000, 5)  # same-length ideal source: the estimators' own floor
    est, ref = entropy.min_entropy(bits), entropy.min_entropy(ideal)
    for k in ("mcv", "markov"):
        assert est[k] > ref[k] - 0.03, (k, est, ref)
    assert est["collision"] > _collision_floor(0.5, bits.size), est
    # no jitter at a rational sampling step: a periodic, predictable stream
    dead = model.simulate_raw_bits(period, 0.0, 10 * period, 50_000, seed=5)
    assert entropy.min_entropy(dead)["min"] < 0.01
    # weak jitter: sampling ~every 0.5 period drifts slowly -> collision estimate catches it
    weak = model.simulate_raw_bits(period, 1e-15, 50.5 * period, 50_000, seed=5)
    assert entropy.min_entropy(weak)["min"] < 0.2
    assert model.min_entropy_lower_bound(model.quality_factor(period, 1e-15, 50.5 * period)) < 0.01
    with pytest.raises(model.ModelInputError, match="period_s"):
        model.quality_factor(0.0, 1e-13, 1e-9)
