"""Internal energy of one input event, and its split over the output pins' internal_power
tables (the row-cell characteriser, iris_entropy.rowcells.liberty).

The convention is the kit's own (reports/liberty_check.md, "Calibration on two kit cells":
sg13g2_inv_1 and sg13g2_dfrbpq_1 reproduce the kit Liberty this way): the internal energy of
an event is the energy the VDD source delivered over the event's window, less the static
(leakage) energy over the same window, less C_L * VDD^2 for every output that rose (the
energy a rising output's load takes from VDD and gives back to VSS later), plus half of
the charge the switching input's driver put into the pin times VDD (the pin's charge is
split between its rise and fall events, as the kit's numbers show).

A power tool adds, for one input event, the internal_power of every output pin that
switched (rise_power or fall_power by that output's edge, the group related to the event's
input).  So an event that switches two outputs must not have its energy in both pins'
tables: :func:`split` solves for per-(output, edge) values whose sums reproduce the events.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import IrisError
from .libdeck import _cur, _ramp_full_s


@dataclass(frozen=True)
class Window:
    """An event's window: from ``t0_s`` (before the input edge starts) to ``t1_s`` (every node
    settled); ``t50_s`` the input's 50 % point."""

    t0_s: float
    t50_s: float
    t1_s: float


PAD_S = 0.1e-9   # an event's window opens this long before its input ramp starts


def window(t50_s: float, slew_ns: float, post_s: float) -> Window:
    """The window of an input edge (50 % at ``t50_s``, 20-80 % transition ``slew_ns``): from
    just before its ramp starts to ``post_s`` after its 50 % point."""
    return Window(t50_s - _ramp_full_s(slew_ns) / 2 - PAD_S, t50_s, t50_s + post_s)


def _integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1], the end points interpolated."""
    w = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[w], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[w], [np.interp(t1, t, y)]))
    return float(np.trapezoid(yy, tt))


def supply_energy_pj(vec, k: int, win: Window, vdd: float, static_a: tuple | None = None) -> float:
    """VDD energy of copy k over the window less the static energy: the static current of the
    state before the edge up to the 50 % point, that of the state after from there on.
    ``static_a``: those two currents (A), the DC leakage of each state; without it, the
    current at the window's start and at its end (a node still drifting at the end then
    counts as static: use it only where the window ends settled)."""
    t = vec["time"]
    i = -_cur(vec, f"VDD_{k}")            # current drawn from the supply, A
    q = _integral(t, i, win.t0_s, win.t1_s)
    i0, i1 = static_a if static_a is not None else (float(np.interp(win.t0_s, t, i)),
                                                    float(np.interp(win.t1_s, t, i)))
    q_static = i0 * (win.t50_s - win.t0_s) + i1 * (win.t1_s - win.t50_s)
    return (q - q_static) * vdd * 1e12


def input_charge_pc(vec, k: int, pin: str, win: Window) -> float:
    """Charge (pC) the driver of input ``pin`` of copy k put into the pin over the window."""
    return -_integral(vec["time"], _cur(vec, f"V{pin}_{k}"), win.t0_s, win.t1_s) * 1e12


def internal_energy_pj(e_supply_pj: float, rising_outputs: int, load_pf: float, vdd: float,
                       q_in_pc: float) -> float:
    """The kit's convention (module docstring)."""
    return e_supply_pj - rising_outputs * load_pf * vdd * vdd + q_in_pc * vdd / 2


def event_energy_pj(vec, k: int, pin: str, win: Window, vdd: float, load_pf: float,
                    rising_outputs: int) -> float:
    """Internal energy of the event on input ``pin`` of copy k in window ``win``."""
    return internal_energy_pj(supply_energy_pj(vec, k, win, vdd), rising_outputs, load_pf, vdd,
                              input_charge_pc(vec, k, pin, win))


# ------------------------------------------------------------------ split over outputs
@dataclass(frozen=True)
class Event:
    """One simulated input event: the input's edge, the outputs that switched with their
    edges (sorted), and its internal energy."""

    edge: str                    # 'rise' | 'fall' of the input
    switched: tuple              # ((output, 'rise'|'fall'), ...)
    energy_pj: float


HARD_WEIGHT = 1e3


def split(events: list[Event], what: str = "") -> dict[tuple[str, str], float]:
    """Per-(output, output edge) internal energy of one input pin at one table point.

    Events that switch the same outputs the same way are one group, held to its largest
    energy (the table covers the worst side-input state).  For each input edge, the group
    with the largest energy must be reproduced exactly by the sum of its outputs' values;
    every other group as closely as the unknowns allow (least squares); among the
    solutions the smallest.  An input edge whose most costly events switch no output at all
    cannot be put on an output pin: an IrisError naming it."""
    groups: dict[tuple, float] = {}
    for ev in events:
        key = (ev.edge, ev.switched)
        groups[key] = max(groups.get(key, -np.inf), ev.energy_pj)
    for edge in ("rise", "fall"):
        mine = {k: e for k, e in groups.items() if k[0] == edge}
        if mine and max(mine.items(), key=lambda kv: kv[1])[0][1] == ():
            quiet = max(mine.values())
            raise IrisError(f"{what}: input {edge}: the most costly events ({quiet:.4g} pJ) switch no output; "
                            "their energy has no output table to go in")
    groups = {k: e for k, e in groups.items() if k[1]}
    vars_ = sorted({sw for _, switched in groups for sw in switched})
    if not vars_:
        return {}
    hard = {max((k for k in groups if k[0] == edge), key=groups.get)
            for edge in ("rise", "fall") if any(k[0] == edge for k in groups)}
    rows, rhs = [], []
    for key, e in sorted(groups.items()):
        w = HARD_WEIGHT if key in hard else 1.0
        rows.append([w if v in key[1] else 0.0 for v in vars_])
        rhs.append(w * e)
    sol, *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    return {v: float(x) for v, x in zip(vars_, sol)}
