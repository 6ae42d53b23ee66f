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
