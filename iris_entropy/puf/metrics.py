"""PUF response metrics (Maiti et al. style), on a (dies x challenges) 0/1 matrix.

* uniqueness: mean fractional Hamming distance over every pair of dies (ideal 0.5)
* bit-aliasing: per challenge, fraction of dies answering 1 (ideal 0.5 each)
* uniformity: per die, fraction of ones over challenges (ideal 0.5 each)
* flips / reliability: bits that differ between two conditions, same dies
"""
from __future__ import annotations

import numpy as np

from ..errors import IrisError


class MetricInputError(IrisError):
    """Response matrix of the wrong shape or content."""


def _resp(r, what="responses") -> np.ndarray:
    a = np.asarray(r)
    if a.ndim != 2 or a.shape[0] < 2 or a.shape[1] < 1:
        raise MetricInputError(f"{what}: need a (dies >= 2, challenges >= 1) matrix, got shape {a.shape}")
    if not np.all((a == 0) | (a == 1)):
        raise MetricInputError(f"{what}: values other than 0 and 1")
    return a.astype(np.uint8)


def pairwise_hd(r) -> np.ndarray:
    """Fractional Hamming distances of every die pair (i < j)."""
    a = _resp(r)
    n = a.shape[0]
    iu = np.triu_indices(n, 1)
    d = (a[:, None, :] != a[None, :, :]).mean(axis=2)
    return d[iu]


def summary(r) -> dict[str, float]:
    a = _resp(r)
    hd = pairwise_hd(a)
    alias = a.mean(axis=0)
    unif = a.mean(axis=1)
    return {
        "dies": a.shape[0], "challenges": a.shape[1],
        "uniqueness": float(hd.mean()), "uniqueness_std": float(hd.std(ddof=1)),
        "hd_min": float(hd.min()), "hd_max": float(hd.max()),
        "aliasing_mean": float(alias.mean()), "aliasing_min": float(alias.min()), "aliasing_max": float(alias.max()),
        "uniformity_mean": float(unif.mean()), "uniformity_std": float(unif.std(ddof=1)),
    }


def flips(r_a, r_b) -> np.ndarray:
    """Per-die count of bits that differ between two conditions of the same dies."""
    a, b = _resp(r_a, "condition A"), _resp(r_b, "condition B")
    if a.shape != b.shape:
        raise MetricInputError(f"conditions differ in shape: {a.shape} vs {b.shape}")
    return (a != b).sum(axis=1)


def reliability(r_ref, others) -> np.ndarray:
    """Per-die worst-case reliability (1 - fraction of bits differing from r_ref) over ``others``."""
    ref = _resp(r_ref, "reference")
    worst = np.zeros(ref.shape[0])
    for o in others:
        worst = np.maximum(worst, flips(ref, o) / ref.shape[1])
    return 1.0 - worst
