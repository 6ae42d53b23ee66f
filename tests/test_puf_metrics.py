"""PUF metrics on synthetic responses with known answers; HBT mismatch probe."""
import numpy as np
import pytest

from iris_entropy.puf import metrics


def test_random_dies_are_unique_identical_dies_are_not():
    r = np.random.default_rng(1).integers(0, 2, (64, 256))
    s = metrics.summary(r)
    assert s["uniqueness"] == pytest.approx(0.5, abs=0.01)
    assert s["aliasing_mean"] == pytest.approx(0.5, abs=0.02)
    clones = np.tile(r[0], (64, 1))
    c = metrics.summary(clones)
    assert c["uniqueness"] == 0.0
    assert c["aliasing_min"] in (0.0, 1.0) and c["aliasing_max"] in (0.0, 1.0)


def test_flips_and_reliability():
    r = np.random.default_rng(2).integers(0, 2, (4, 100))
    o = r.copy()
    o[1, :3] ^= 1
    assert list(metrics.flips(r, o)) == [0, 3, 0, 0]
    assert metrics.reliability(r, [o])[1] == pytest.approx(0.97)
    with pytest.raises(metrics.MetricInputError, match="shape"):
        metrics.flips(r, o[:, :50])


def test_flip_causes_on_known_races():
    """report.flip_rows: a race whose skew crosses the threshold is a 'chain' flip, a race the
    threshold move crosses is an 'arbiter' flip (thresholds -1 ps cold, -3 ps hot)."""
    from iris_entropy.puf import bench, report
    ps = 1e-12
    cold_s = np.array([[5, -2, 2, -8]]) * ps     # race 0 stays, 1 threshold-crossed, 2 chain-crossed, 3 stays
    hot_s = np.array([[5, -2, -4, -8]]) * ps
    bit = lambda s, th: (s > th).astype(np.uint8)  # noqa: E731
    data = {("cell", "cold"): [bench.DieResult(1, bit(cold_s[0], -1 * ps), cold_s[0], None)] * 2,
            ("cell", "hot"): [bench.DieResult(1, bit(hot_s[0], -3 * ps), hot_s[0], None)] * 2}
    arb = {"nominal": {("cell", "cold"): -1 * ps, ("cell", "hot"): -3 * ps}}
    (row,) = report.flip_rows(data, arb)
    var, n, flips, chain, arbiter, neither = row[:6]
    assert (var, n, flips, chain, arbiter, neither) == ("cell", 8, 4, 2, 2, 0)


def test_mask_keeps_only_bits_both_trims_agree_on():
    plus = np.array([[1, 1, 0, 1], [0, 1, 1, 1]])
    minus = np.array([[1, 0, 0, 0], [0, 1, 0, 1]])
    assert metrics.stable_mask(plus, minus).tolist() == [[1, 0, 1, 0], [1, 1, 0, 1]]
    with pytest.raises(metrics.MetricInputError, match="trim- responses"):
        metrics.stable_mask(plus, minus * 2)
    with pytest.raises(metrics.MetricInputError, match="shape"):
        metrics.stable_mask(plus, minus[:, :3])


def test_masking_removes_unstable_flips_and_keeps_a_stable_one():
    """Die 0: its flip sits on a masked (unstable) bit and is gone.  Die 1: its bit 0 passed the
    margin test (both trims agree) and still flips -- masking must count it, not hide it."""
    cold = np.array([[1, 0, 1, 0], [1, 1, 0, 0]])
    hot = np.array([[1, 1, 1, 0], [0, 1, 0, 1]])
    mask = np.array([[1, 0, 1, 1], [1, 1, 1, 0]])
    flips, kept = metrics.masked_flips(cold, hot, mask)
    assert flips.tolist() == [0, 1] and kept.tolist() == [3, 3]
    # raw: both dies flip (die 1 twice); the masked count keeps die 1's stable-bit flip
    assert metrics.flips(cold, hot).tolist() == [1, 2]
    rel = metrics.masked_reliability(cold, [hot], mask)
    assert rel.tolist() == pytest.approx([1.0, 2 / 3])
    with pytest.raises(metrics.MetricInputError, match="mask shape"):
        metrics.masked_flips(cold, hot, mask[:, :3])
    with pytest.raises(metrics.MetricInputError, match="mask: values"):
        metrics.masked_flips(cold, hot, mask * 3)


def test_masked_reliability_of_a_die_keeping_nothing_is_nan():
    ref = np.array([[1, 0], [0, 1]])
    other = np.array([[0, 0], [0, 1]])
    rel = metrics.masked_reliability(ref, [other], np.array([[0, 0], [1, 1]]))
    assert np.isnan(rel[0]) and rel[1] == 1.0


def test_masked_uniqueness_counts_only_bits_both_dies_keep():
    r = np.array([[1, 1, 0, 0],
                  [0, 1, 1, 0],
                  [1, 0, 0, 1]])
    mask = np.array([[1, 1, 1, 0],
                     [1, 0, 1, 1],
                     [0, 0, 0, 1]])
    hd, common = metrics.masked_pairwise_hd(r, mask)
    # pairs (0,1): common bits 0, 2 -> both differ; (0,2): none in common; (1,2): bit 3 -> differs
    assert common.tolist() == [2, 0, 1]
    assert hd[0] == 1.0 and np.isnan(hd[1]) and hd[2] == 1.0
    s = metrics.masked_summary(r, mask)
    assert (s["pairs"], s["pairs_compared"], s["uniqueness"]) == (3, 2, 1.0)
    assert s["kept"] == 7 and s["kept_fraction"] == pytest.approx(7 / 12)
    # the unmasked distance over all bits differs: masking changes what is compared
    assert metrics.pairwise_hd(r).tolist() == pytest.approx([0.5, 0.5, 1.0])
    # uniformity over kept bits: die 0 keeps 1,1,0 -> 2/3; die 1 keeps 0,1,0 -> 1/3; die 2 keeps 1 -> 1
    assert s["uniformity_mean"] == pytest.approx((2 / 3 + 1 / 3 + 1) / 3)
    # aliasing over the dies keeping each challenge: c0 dies 0,1 -> 1/2; c1 die 0 -> 1; c2 dies 0,1 -> 1/2;
    # c3 dies 1,2 -> 1/2
    assert s["aliasing_min"] == 0.5 and s["aliasing_max"] == 1.0


def test_report_counts_kept_flips_from_the_trim_runs():
    """report.enroll_flip_rows on hand-made races: the mask comes from the trim runs only, a flip
    on a masked race is dropped, a flip on a kept race stays (die 1, challenge 0)."""
    from iris_entropy.puf import bench, report
    d = lambda seed, bits: bench.DieResult(seed, np.array(bits, np.uint8), np.zeros(3), None)  # noqa: E731
    runs = {"nom": [[1, 0, 1], [1, 1, 0]], "trim+": [[1, 1, 1], [1, 1, 1]], "trim-": [[1, 0, 1], [1, 1, 0]],
            "cold": [[1, 0, 1], [1, 1, 0]], "hot": [[1, 1, 1], [0, 1, 1]]}
    data = {("ext", t): [d(1000 + i, b) for i, b in enumerate(bits)] for t, bits in runs.items()}
    (row, *_) = report.enroll_flip_rows(data, "ext")
    assert row["label"] == "-40 vs 125 degC"
    # raw: die 0 flips c1, die 1 flips c0 and c2; mask keeps c0, c2 of die 0 and c0, c1 of die 1
    assert (row["raw"], row["kflips"], row["kept"], row["dies_flip"]) == (3, 1, 4, 1)
    assert (row["worst_seed"], row["worst_flips"], row["worst_kept"]) == (1001, 1, 2)
