"""Stochastic model of a sampled ring oscillator (Baudet et al., "On the
security of oscillator-based random number generators", J. Cryptology 2011).

Assumptions (stated in reports/trng.md):
* the ring's period jitter is white (independent periods, thermal/shot noise),
  Gaussian, standard deviation ``sigma_period_s`` around the mean ``period_s``;
  flicker noise is left out, which the bound must not rely on -- it only adds
  correlated (and predictable) drift;
* the sampler is ideal (no metastability, no sampling-clock jitter counted);
* the output is a square wave of duty cycle ``duty`` in the oscillator phase.

Between two samples ``t_sample_s`` apart the phase (in periods) gains a
Gaussian increment of variance ``Q = (sigma_period/T)^2 * t_sample/T`` -- the
"quality factor" of Baudet et al.  Conditioned on everything before, the
probability of a 1 differs from ``duty`` by at most
``sum_k 2 |sin(pi k d)| / (pi k) * exp(-2 pi^2 k^2 Q)`` (each Fourier harmonic
of the square wave is damped by the Gaussian), which bounds min-entropy per raw
bit from below.  Baudet's Shannon bound for d = 1/2 is
``1 - 4 / (pi^2 ln 2) * exp(-4 pi^2 Q)``.
"""
from __future__ import annotations

import math

import numpy as np

from ..errors import IrisError


class ModelInputError(IrisError):
    """Non-physical ring or sampling figures."""


def _check_pos(value: float, name: str) -> float:
    v = float(value)
    if not math.isfinite(v) or v <= 0:
        raise ModelInputError(f"{name} must be a positive finite number, got {value!r}")
    return v


def quality_factor(period_s: float, sigma_period_s: float, t_sample_s: float) -> float:
    """Q: accumulated phase variance between samples, in periods^2 (dimensionless)."""
    t = _check_pos(period_s, "period_s")
    s = float(sigma_period_s)
    if not math.isfinite(s) or s < 0:
        raise ModelInputError(f"sigma_period_s must be >= 0, got {sigma_period_s!r}")
    ts = _check_pos(t_sample_s, "t_sample_s")
    return (s / t) ** 2 * (ts / t)


def max_conditional_bias(q: float, duty: float = 0.5, harmonics: int = 200) -> float:
    """Upper bound on |P(1 | past) - duty| after a phase diffusion of Q periods^2."""
    if not 0.0 < duty < 1.0:
        raise ModelInputError(f"duty must be in (0, 1), got {duty!r}")
    k = np.arange(1, harmonics + 1)
    return float(np.sum(2.0 * np.abs(np.sin(np.pi * k * duty)) / (np.pi * k) * np.exp(-2.0 * np.pi ** 2 * k ** 2 * q)))


def min_entropy_lower_bound(q: float, duty: float = 0.5) -> float:
    """Lower bound on min-entropy per raw bit (bits), given Q and the duty cycle."""
    p_max = min(1.0, max(duty, 1.0 - duty) + max_conditional_bias(q, duty))
    return -math.log2(p_max)


def shannon_lower_bound(q: float) -> float:
    """Baudet et al. lower bound on Shannon entropy per raw bit (duty 1/2), bits."""
    return max(0.0, 1.0 - 4.0 / (math.pi ** 2 * math.log(2.0)) * math.exp(-4.0 * math.pi ** 2 * q))


def q_for_min_entropy(target_bits: float, duty: float = 0.5) -> float:
    """Smallest Q whose min-entropy bound reaches ``target_bits`` (bisection)."""
    if not 0.0 < target_bits < -math.log2(max(duty, 1 - duty)):
        raise ModelInputError(f"target {target_bits!r} bits is not reachable with duty {duty:g}")
    lo, hi = 1e-6, 10.0
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        if min_entropy_lower_bound(mid, duty) >= target_bits:
            hi = mid
        else:
            lo = mid
    return hi


def simulate_raw_bits(period_s: float, sigma_period_s: float, t_sample_s: float, n_bits: int,
                      duty: float = 0.5, seed: int = 1) -> np.ndarray:
    """Raw sampler bits from the phase random walk (white period jitter).

    Phase in periods: phi_k = phi_{k-1} + t_sample/T + N(0, Q); bit = frac(phi) < duty.
    ``sigma_period_s = 0`` gives the deterministic (jitter-free) stream.
    """
    q = quality_factor(period_s, sigma_period_s, t_sample_s)
    if n_bits < 1:
        raise ModelInputError(f"n_bits must be >= 1, got {n_bits!r}")
    rng = np.random.default_rng(seed)
    # only the fractional part of the mean step matters; keeps the cumulative sum exact
    step = math.fmod(t_sample_s / period_s, 1.0)
    inc = step + math.sqrt(q) * rng.standard_normal(n_bits)
    phase = np.mod(np.cumsum(inc) + rng.random(), 1.0)
    return (phase < duty).astype(np.uint8)


def vn_min_entropy_lower_bound(q: float, duty: float = 0.5) -> float:
    """Lower bound on min-entropy per von Neumann OUTPUT bit.

    Each raw bit has P(1 | past) within ``duty +- eps`` (eps from
    :func:`max_conditional_bias`).  The corrector emits 1 for the pair 10 and 0
    for 01; the worst case is p1 = duty + eps, p2 = duty - eps (or the mirror),
    giving P(1 | emitted) = p1 (1 - p2) / (p1 (1 - p2) + (1 - p1) p2).
    """
    eps = max_conditional_bias(q, duty)
    worst = 0.5
    for s in (1.0, -1.0):
        p1 = min(1.0, max(0.0, duty + s * eps))
        p2 = min(1.0, max(0.0, duty - s * eps))
        a, b = p1 * (1 - p2), (1 - p1) * p2
        if a + b <= 0:
            return 0.0
        worst = max(worst, a / (a + b), b / (a + b))
    return -math.log2(worst)


def q_for_vn_min_entropy(target_bits: float, duty: float = 0.5) -> float:
    """Smallest Q whose von Neumann output bound reaches ``target_bits`` (bisection)."""
    if not 0.0 < target_bits < 1.0:
        raise ModelInputError(f"target {target_bits!r} bits must be in (0, 1)")
    lo, hi = 1e-6, 10.0
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        if vn_min_entropy_lower_bound(mid, duty) >= target_bits:
            hi = mid
        else:
            lo = mid
    return hi


def t_sample_for_q(q: float, period_s: float, sigma_period_s: float) -> float:
    """Sampling period giving phase-diffusion Q: t = Q T^3 / sigma^2."""
    t = _check_pos(period_s, "period_s")
    s = _check_pos(sigma_period_s, "sigma_period_s")
    return _check_pos(q, "q") * t ** 3 / s ** 2
