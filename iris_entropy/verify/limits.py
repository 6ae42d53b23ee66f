"""One comparison function per kind of gate.

Every check of the library that compares a measured value with a limit goes
through one of these, so a limit cannot be off by a sign, a factor or a strict
versus non-strict edge in one check only; tests/test_gates.py feeds every check a
value just inside and just past each of its limits (a swing 1 mV under its
minimum, a VCE of 1.401 V, an arc 11 % off a 10 % tolerance, one DRC item, one
changed digit) and requires the inside case to pass and the past case to fail.

A value that is not a number (NaN: a measurement that found no edge) fails every
comparison.
"""
from __future__ import annotations

import math
from collections.abc import Sized


def at_least(value: float, minimum: float) -> bool:
    """A stated minimum, reached or exceeded (swing >= 0.22 V)."""
    return value >= minimum


def at_most(value: float, maximum: float) -> bool:
    """A stated maximum, not exceeded (swing <= 0.40 V)."""
    return value <= maximum


def above(value: float, bar: float) -> bool:
    """Strictly above a bar (the ring runs faster than 1 GHz)."""
    return value > bar


def below(value: float, bar: float) -> bool:
    """Strictly below a bar (VCE < 1.4 V: the bar is BVCEO, not a value to reach)."""
    return value < bar


def within(value: float, lo: float, hi: float) -> bool:
    """Inside a closed window [lo, hi] (swing 0.22-0.40 V, duty 0.40-0.60)."""
    return at_least(value, lo) and at_most(value, hi)


def rel_off(measured: float, reference: float) -> float:
    """|measured - reference| / |reference|: how far a number is from its check."""
    if reference == 0:
        return 0.0 if measured == 0 else math.inf
    return abs(measured - reference) / abs(reference)


def within_rel(measured: float, reference: float, tol: float) -> bool:
    """Within a relative tolerance of a reference, either side (an arc within 10 % of
    its re-simulation: 11 % slower and 11 % faster both fail)."""
    return at_most(rel_off(measured, reference), tol)


def within_abs(measured: float, reference: float, tol: float) -> bool:
    """Within an absolute tolerance of a reference, either side (a setup time within 10 ps of
    its re-simulation: 11 ps early and 11 ps late both fail)."""
    return at_most(abs(measured - reference), tol)


def none_found(items: int | Sized) -> bool:
    """A count that must be zero: DRC items, pins without access, LVS problems."""
    n = items if isinstance(items, int) else len(items)
    return n == 0


def same_text(fresh: str | bytes, committed: str | bytes) -> bool:
    """Bit for bit: a regenerated view equals the committed one (one changed digit fails)."""
    return fresh == committed
