"""PUF response metrics (Maiti et al. style), on a (dies x challenges) 0/1 matrix.

* uniqueness: mean fractional Hamming distance over every pair of dies (ideal 0.5)
* bit-aliasing: per challenge, fraction of dies answering 1 (ideal 0.5 each)
* uniformity: per die, fraction of ones over challenges (ideal 0.5 each)
* flips / reliability: bits that differ between two conditions, same dies
* masked (enrollment stable-bit selection): the same on the bits an enrollment mask keeps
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


# ------------------------------------------------------------------ enrollment masking
# Stable-bit selection ("dark-bit masking" with a margin test): at enrollment each bit is
# answered twice more with a known trim skew of +delta and -delta between the racing edges; a bit
# is kept (mask 1, stored as helper data) only when both trims give the same answer, i.e. its
# race is decided by more than delta.  Every masked metric below counts kept bits only.


def stable_mask(r_plus, r_minus) -> np.ndarray:
    """Enrollment mask (dies x challenges, 1 = kept) from the answers with trim +delta and -delta."""
    p, m = _resp(r_plus, "trim+ responses"), _resp(r_minus, "trim- responses")
    if p.shape != m.shape:
        raise MetricInputError(f"trim+ and trim- responses differ in shape: {p.shape} vs {m.shape}")
    return (p == m).astype(np.uint8)


def _mask_for(mask, shape) -> np.ndarray:
    k = np.asarray(mask)
    if k.shape != shape:
        raise MetricInputError(f"mask shape {k.shape} does not match the responses {shape}")
    if not np.all((k == 0) | (k == 1)):
        raise MetricInputError("mask: values other than 0 and 1")
    return k.astype(bool)


def masked_flips(r_a, r_b, mask) -> tuple[np.ndarray, np.ndarray]:
    """Per die: (bits that differ between two conditions among its kept bits, its kept bits)."""
    a, b = _resp(r_a, "condition A"), _resp(r_b, "condition B")
    if a.shape != b.shape:
        raise MetricInputError(f"conditions differ in shape: {a.shape} vs {b.shape}")
    k = _mask_for(mask, a.shape)
    return ((a != b) & k).sum(axis=1), k.sum(axis=1)


def masked_reliability(r_ref, others, mask) -> np.ndarray:
    """Per-die worst-case reliability over ``others`` on its kept bits: 1 - flips / kept.
    NaN for a die that keeps no bit (it has no response to be reliable about)."""
    ref = _resp(r_ref, "reference")
    k = _mask_for(mask, ref.shape)
    kept = k.sum(axis=1)
    worst = np.zeros(ref.shape[0])
    for o in others:
        f, _ = masked_flips(ref, o, k.astype(np.uint8))
        worst = np.maximum(worst, np.divide(f, kept, out=np.zeros(len(f)), where=kept > 0))
    return np.where(kept > 0, 1.0 - worst, np.nan)


def masked_pairwise_hd(r, mask) -> tuple[np.ndarray, np.ndarray]:
    """Every die pair (i < j): fractional Hamming distance over the bits BOTH dies keep, and that
    number of bits.  A pair with no common kept bit has distance NaN (no comparison possible)."""
    a = _resp(r)
    k = _mask_for(mask, a.shape)
    iu = np.triu_indices(a.shape[0], 1)
    both = (k[:, None, :] & k[None, :, :])
    diff = ((a[:, None, :] != a[None, :, :]) & both).sum(axis=2)[iu]
    common = both.sum(axis=2)[iu]
    hd = np.divide(diff, common, out=np.full(len(diff), np.nan), where=common > 0)
    return hd, common


def masked_summary(r, mask) -> dict[str, float]:
    """:func:`summary` on kept bits only: uniqueness over the pairs' common kept bits (pairs
    without one left out, counted in 'pairs_compared'), uniformity per die over its kept bits
    (dies keeping nothing left out), bit-aliasing per challenge over the dies keeping it."""
    a = _resp(r)
    k = _mask_for(mask, a.shape)
    hd, common = masked_pairwise_hd(a, k.astype(np.uint8))
    ok = common > 0
    kept_d, kept_c = k.sum(axis=1), k.sum(axis=0)
    unif = np.array([a[i, k[i]].mean() for i in range(a.shape[0]) if kept_d[i]])
    alias = np.array([a[k[:, j], j].mean() for j in range(a.shape[1]) if kept_c[j]])
    nan = float("nan")
    return {
        "dies": a.shape[0], "challenges": a.shape[1],
        "kept": int(k.sum()), "kept_fraction": float(k.mean()),
        "kept_min": int(kept_d.min()), "kept_max": int(kept_d.max()),
        "dies_keeping_nothing": int((kept_d == 0).sum()),
        "pairs": int(len(hd)), "pairs_compared": int(ok.sum()),
        "common_bits_mean": float(common.mean()),
        "uniqueness": float(hd[ok].mean()) if ok.any() else nan,
        "uniqueness_std": float(hd[ok].std(ddof=1)) if ok.sum() > 1 else nan,
        "uniformity_mean": float(unif.mean()) if unif.size else nan,
        "uniformity_std": float(unif.std(ddof=1)) if unif.size > 1 else nan,
        "aliasing_mean": float(alias.mean()) if alias.size else nan,
        "aliasing_min": float(alias.min()) if alias.size else nan,
        "aliasing_max": float(alias.max()) if alias.size else nan,
    }
