"""Min-entropy estimators in the style of NIST SP 800-90B (section 6.3) and the
von Neumann corrector.  Inputs are 1-D arrays of bits (0/1).

Implemented here (not a wrapper of the NIST tool):

* :func:`mcv_min_entropy` -- most-common-value estimate (SP 800-90B 6.3.1):
  upper 99 % confidence bound on the most likely symbol's probability.
* :func:`collision_min_entropy` -- collision estimate (SP 800-90B 6.3.2) for
  binary data: mean distance to the first repeated bit, lower 99 % bound, and
  the p that produces it.  For independent bits with P(max) = p the distance
  t is 2 (s1 == s2) or 3, so E[t] = 2 + 2 p (1 - p); that closed form is solved
  for p instead of the general-alphabet expression in the standard.

* :func:`markov_min_entropy` -- Markov estimate (SP 800-90B 6.3.3), binary.

All return bits of min-entropy per sample (0 .. 1).
"""
from __future__ import annotations

import math

import numpy as np

from ..errors import IrisError

Z_99 = 2.576  # SP 800-90B: two-sided 99 % normal quantile used for both bounds


class EntropyInputError(IrisError):
    """Bit stream missing, too short, or not made of 0/1."""


def as_bits(bits, min_len: int = 2, what: str = "bit stream") -> np.ndarray:
    """Validate a 0/1 sequence and return it as uint8."""
    arr = np.asarray(bits)
    if arr.ndim != 1:
        raise EntropyInputError(f"{what}: expected a 1-D sequence of bits, got shape {arr.shape}")
    if arr.size < min_len:
        raise EntropyInputError(f"{what}: need at least {min_len} bits, got {arr.size}")
    if not np.all((arr == 0) | (arr == 1)):
        raise EntropyInputError(f"{what}: values other than 0 and 1 present")
    return arr.astype(np.uint8)


def mcv_min_entropy(bits) -> float:
    """Most-common-value min-entropy per bit (SP 800-90B 6.3.1), bits/sample."""
    s = as_bits(bits, 2, "MCV estimate")
    n = s.size
    p_hat = max(int(s.sum()), n - int(s.sum())) / n
    p_u = min(1.0, p_hat + Z_99 * math.sqrt(p_hat * (1.0 - p_hat) / (n - 1)))
    return -math.log2(p_u)


def collision_times(bits) -> np.ndarray:
    """Lengths (2 or 3) of the successive windows that end at the first repeat."""
    s = as_bits(bits, 3, "collision estimate")
    t = []
    i, n = 0, s.size
    while i + 2 <= n:
        if s[i] == s[i + 1]:
            t.append(2)
            i += 2
        elif i + 3 <= n:
            t.append(3)  # two different bits: the third must repeat one of them
            i += 3
        else:
            break
    return np.asarray(t, dtype=float)


def collision_min_entropy(bits) -> float:
    """Collision min-entropy per bit (SP 800-90B 6.3.2, binary closed form), bits/sample."""
    t = collision_times(bits)
    if t.size < 2:
        raise EntropyInputError(f"collision estimate: only {t.size} collision(s); need a longer stream")
    mean = t.mean()
    sigma = t.std(ddof=1)
    x_low = mean - Z_99 * sigma / math.sqrt(t.size)
    # E[t] = 2 + 2 p q, q = 1 - p, p >= 1/2; E[t] ranges 2 (constant) .. 2.5 (fair)
    if x_low >= 2.5:
        return 1.0
    pq = max(0.0, (x_low - 2.0) / 2.0)
    p = 0.5 + math.sqrt(max(0.0, 0.25 - pq))
    return -math.log2(min(1.0, p))


MARKOV_LEN = 128  # SP 800-90B 6.3.3: probability of the most likely 128-bit sequence


def markov_min_entropy(bits) -> float:
    """Markov min-entropy per bit (SP 800-90B 6.3.3, binary), bits/sample.

    First-order transition probabilities with the standard's confidence terms,
    then the most likely 128-bit path (dynamic programming in log space).
    Catches serial structure (e.g. 0101...) that MCV and collision miss.
    """
    s = as_bits(bits, 3, "Markov estimate")
    n = s.size
    alpha = 0.99 ** (2 * 2)  # 0.99^(k^2), k = 2 symbols
    log_term = math.log(1.0 / (1.0 - alpha))
    eps = math.sqrt(log_term / (2.0 * n))
    c1 = int(s.sum())
    p_init = np.minimum(1.0, np.array([(n - c1) / n, c1 / n]) + eps)
    prev, nxt = s[:-1], s[1:]
    trans = np.zeros((2, 2))
    for i in (0, 1):
        o_i = int(np.sum(prev == i))
        for j in (0, 1):
            if o_i == 0:
                trans[i, j] = 1.0  # never seen: assume the worst
            else:
                e_i = math.sqrt(log_term / (2.0 * o_i))
                trans[i, j] = min(1.0, np.sum((prev == i) & (nxt == j)) / o_i + e_i)
    with np.errstate(divide="ignore"):
        lp = np.log2(p_init)
        lt = np.log2(trans)
    for _ in range(MARKOV_LEN - 1):
        lp = np.max(lp[:, None] + lt, axis=0)
    return float(min(1.0, -np.max(lp) / MARKOV_LEN))


def min_entropy(bits) -> dict[str, float]:
    """MCV, collision and Markov estimates and their minimum (the assessed min-entropy), bits/sample."""
    mcv = mcv_min_entropy(bits)
    col = collision_min_entropy(bits)
    mk = markov_min_entropy(bits)
    return {"mcv": mcv, "collision": col, "markov": mk, "min": min(mcv, col, mk)}


def von_neumann(bits) -> np.ndarray:
    """Von Neumann corrector: non-overlapping pairs 01 -> 0, 10 -> 1, 00/11 dropped.

    Matches irb_vn_1: V = A xor B (pair valid), Q = A and not B.
    """
    s = as_bits(bits, 0, "von Neumann input")
    pairs = s[: s.size // 2 * 2].reshape(-1, 2)
    valid = pairs[:, 0] != pairs[:, 1]
    return (pairs[valid, 0] & (1 - pairs[valid, 1])).astype(np.uint8)


def bias(bits) -> float:
    """P(1) - 1/2 of a bit stream (dimensionless)."""
    s = as_bits(bits, 1, "bias")
    return float(s.mean()) - 0.5


def vn_yield(p_one: float) -> float:
    """Output bits per input bit of the von Neumann corrector for i.i.d. bits with P(1) = p."""
    if not 0.0 <= p_one <= 1.0:
        raise EntropyInputError(f"P(1) = {p_one!r} is not a probability")
    return p_one * (1.0 - p_one)
