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
