"""Pin capacitance of the inputs no combinational arc toggles, and leakage, of the row cells
(the row-cell characteriser, iris_entropy.rowcells.liberty).

Pin capacitance: the charge the pin's driver delivers over a 0->VDD edge (and takes back
over VDD->0) at the first table slew, every output loaded with the first table load,
divided by VDD; the Liberty's one number is the largest over every state the cell can be
in when the pin moves (the other inputs' levels and the stored bit: a driver is slowest
with the largest charge, Miller charge of an output that switches included).  Each state is
a copy of the cell in one deck: a preamble sets the stored bit and the other inputs, then
the pin rises at T_ON and falls at T_OFF.  irb_tmon_1 EN: EN falls while the ring runs, at
eight ring phases; its windows close 0.15 ns after the edge, before the ring started by EN
moves its first stage again.

Leakage: VDD current x VDD, the mean over every static state.  Combinational cells: the
state held from the DC operating point.  Cells that store a bit: the bit is set by clock or
reset edges first, then the state is held and the current averaged late (subthreshold nodes
settle for tens of microseconds); irb_glitch_1's armed state (RST=0, FLAG=0) is read 1-2 us
after a reset (on a quiet supply its sense node drifts and sets FLAG after 20-100 us: the
UNMET row glitch-self-trip), irb_tmon_1's EN=0 state after EN pulses that leave FOUT at 0
and at 1 (the mean over the two).
"""
from __future__ import annotations

import itertools

import numpy as np

from ..errors import IrisError
from .libdeck import FAST_NS, LOADS_PF, SLEWS_NS, _cur, _vec, multi_deck, pwl
from .libenergy import input_charge_pc, window

NS = 1e-9
T_ON, T_OFF, T_END = 1.8, 3.2, 4.1      # ns
POST_S = 0.8e-9      # an input's charge is in within 0.3 ns (its gates, or a transmission gate and the node behind it)
TMON_POST_S = 0.15e-9
TMON_CAP_EN_HIGH_NS = tuple(1.0 + 0.125 * k for k in range(8))


def _levels(names, values):
    return dict(zip(names, values))


def _set(start: int, edges_ns, vdd):
    """A source that starts at ``start`` and toggles at each (t_ns) with a fast edge.  Clock
    pulses that set a stored bit are 0.5 ns wide (0.1-0.6 ns): wider than any minimum pulse
    width at the slow corner."""
    return pwl(start, [(t * NS, FAST_NS) for t in edges_ns], vdd) if edges_ns else start


def cap_copies(cell: str, pin: str, vdd: float) -> list[tuple[str, dict, int, list]]:
    """(label, drive of the other pins, the pin's start level, its preamble edge times ns)
    per state; the pin is at 0 when its preamble ends (before T_ON)."""
    out = []
    if cell in ("irb_samp_dff_1", "irb_samp_dff_2"):
        if pin == "D":
            for c, q in itertools.product((0, 1), repeat=2):
                # D=q captured by a CLK pulse; CLK to c; D back to 0 before its measured edges
                clk = _set(0, [0.1, 0.6] + ([0.9] if c else []), vdd)
                out.append((f"CLK={c} Q={q}", {"CLK": clk}, q, [1.1] if q else []))
        else:
            for d, q in itertools.product((0, 1), repeat=2):
                out.append((f"D={d} Q={q}", {"D": _set(q, [1.0] if d != q else [], vdd)}, 0, [0.1, 0.6]))
        return out
    if cell == "irb_shield_1":
        others = [p for p in ("CLK", "P", "RST", "SIN") if p != pin]
        for lv in itertools.product((0, 1), repeat=3):
            st = _levels(others, lv)
            if pin == "CLK":
                # RST=1, P=SIN=0 sampled by a CLK pulse (s2=0); P, SIN, RST to their levels
                drive = {"P": _set(0, [0.8] if st["P"] else [], vdd), "SIN": _set(0, [0.9] if st["SIN"] else [], vdd),
                         "RST": _set(1, [1.1] if not st["RST"] else [], vdd)}
                out.append((f"P={st['P']} RST={st['RST']} SIN={st['SIN']}", drive, 0, [0.1, 0.6]))
            elif pin == "RST":
                # P, SIN set first; a CLK pulse samples mis=P^SIN; CLK to its level; RST falls
                drive = {"P": st["P"], "SIN": st["SIN"], "CLK": _set(0, [0.1, 0.6] + ([0.9] if st["CLK"] else []), vdd)}
                out.append((f"CLK={st['CLK']} P={st['P']} SIN={st['SIN']} (mis sampled)", drive, 1, [1.1]))
            else:   # SIN
                drive = {"P": _set(0, [0.8] if st["P"] else [], vdd),
                         "CLK": _set(0, [0.1, 0.6] + ([0.9] if st["CLK"] else []), vdd),
                         "RST": _set(1, [1.1] if not st["RST"] else [], vdd)}
                out.append((f"CLK={st['CLK']} P={st['P']} RST={st['RST']}", drive, 0, []))
        return out
    if cell == "irb_glitch_1":
        return [("RST after a reset", {}, 0, [0.2, 0.6])]
    raise IrisError(f"libstatic: no pin-capacitance states for {cell} {pin}")


def cap_job(cell, sub, pin, corner, tag):
    v = corner.vdd_v
    s, load = SLEWS_NS[0], LOADS_PF[0]
    insts, labels = [], []
    if cell == "irb_tmon_1":
        for w in TMON_CAP_EN_HIGH_NS:
            insts.append({"drive": {"EN": pwl(0, [(T_ON * NS, s), ((T_ON + w) * NS, s)], v)}, "load": load})
            labels.append(f"EN high {w:g} ns")
    else:
        for label, drive, start, pre in cap_copies(cell, pin, v):
            edges = [(t * NS, FAST_NS) for t in pre] + [(T_ON * NS, s), (T_OFF * NS, s)]
            drive = dict(drive, **{pin: pwl(start, edges, v)})
            insts.append({"drive": drive, "load": load})
            labels.append(label)
    deck = multi_deck(sub, insts, v, T_END * NS, tstep="10p")   # charges within 0.6 % of a 0.5 ps step
    return (deck, corner, f"lib_{tag}_{cell}_{corner.name}_cap_{pin}"), labels


def cap_pf(vec, cell, pin, labels, vdd) -> float:
    s = SLEWS_NS[0]
    best = -np.inf
    for k, _ in enumerate(labels):
        if cell == "irb_tmon_1":
            w = TMON_CAP_EN_HIGH_NS[k]
            edges = ((T_ON, 1, TMON_POST_S), (T_ON + w, 0, TMON_POST_S))
        else:
            edges = ((T_ON, 1, POST_S), (T_OFF, 0, POST_S))
        for t_ns, rising, post in edges:
            t = t_ns * NS
            win = window(t, s, post)
            q = input_charge_pc(vec, k, pin, win)
            best = max(best, (q if rising else -q) / vdd)
    return best


# ------------------------------------------------------------------ leakage
LEAK_HOLD_S = 200e-6            # a stored state is held this long ...
LEAK_AVG_S = (100e-6, 200e-6)   # ... and its current averaged here
GLITCH_AVG_S = (1e-6, 2e-6)     # irb_glitch_1 armed: before its sense node drifts to a trip
LEAK_TSTEP = "0.5u"


def leak_states(cell: str, inputs: tuple[str, ...], vdd: float) -> tuple[list[tuple], float, tuple]:
    """([(label, drive, {output: level at the end, or None}, input levels)], stop time s,
    averaging window s) of one leakage deck."""
    if cell in ("irb_puf_sw_1", "irb_vn_1"):
        return ([(" ".join(f"{p}={x}" for p, x in zip(inputs, lv)), dict(zip(inputs, lv)), {}, dict(zip(inputs, lv)))
                 for lv in itertools.product((0, 1), repeat=len(inputs))], 3e-9, None)
    out = []
    if cell in ("irb_samp_dff_1", "irb_samp_dff_2"):
        for c, d, q in itertools.product((0, 1), repeat=3):
            # D=q captured by a CLK pulse; CLK to c; D to d
            out.append((f"CLK={c} D={d} Q={q}", {"D": _set(q, [1.1] if d != q else [], vdd),
                                                 "CLK": _set(0, [0.1, 0.6] + ([0.9] if c else []), vdd)},
                        {"Q": q}, {"CLK": c, "D": d}))
        return out, LEAK_HOLD_S, LEAK_AVG_S
    if cell == "irb_shield_1":
        for c, p, r, s in itertools.product((0, 1), repeat=4):
            # RST=1, P and SIN at their levels; a CLK pulse samples P^SIN; CLK to c; RST to r
            out.append((f"CLK={c} P={p} RST={r} SIN={s}",
                        {"P": p, "SIN": s, "CLK": _set(0, [0.1, 0.6] + ([0.9] if c else []), vdd),
                         "RST": _set(1, [1.1] if not r else [], vdd)},
                        {"SOUT": p, "ERR": (1 - r) & (p ^ s)}, {"CLK": c, "P": p, "RST": r, "SIN": s}))
        return out, LEAK_HOLD_S, LEAK_AVG_S
    if cell == "irb_glitch_1":
        return ([("RST=1", {"RST": 1}, {"FLAG": 0}, {"RST": 1}),
                 ("RST=0 FLAG=0 (after a reset)", {"RST": _set(1, [0.5], vdd)}, {"FLAG": 0}, {"RST": 0})],
                GLITCH_AVG_S[1], GLITCH_AVG_S)
    if cell == "irb_tmon_1":
        # EN pulses ending 0.45 ns apart: the ring stops with FOUT at 0 after some, at 1 after others
        return ([(f"EN=0 after a {w:g} ns EN pulse", {"EN": _set(0, [0.2, 0.2 + w], vdd)}, {"FOUT": None}, {"EN": 0})
                 for w in (2.0, 2.45, 2.9, 3.35)], LEAK_HOLD_S, LEAK_AVG_S)
    raise IrisError(f"libstatic: no leakage states for {cell}")


def leak_job(cell, sub, inputs, corner, tag):
    states, t_stop, avg = leak_states(cell, inputs, corner.vdd_v)
    insts = [{"drive": drive, "load": LOADS_PF[0]} for _, drive, _, _ in states]
    if avg is None:
        deck = multi_deck(sub, insts, corner.vdd_v, t_stop, tstep="20p")
    else:
        deck = multi_deck(sub, insts, corner.vdd_v, t_stop, tstep=LEAK_TSTEP, extra=(".options method=gear",))
    return (deck, corner, f"lib_{tag}_{cell}_{corner.name}_leak"), (states, avg)


def leakage(vec, cell, outputs, states_avg, vdd) -> tuple[float, dict]:
    """(cell leakage pW, {sorted input levels: static VDD current A}); states that share input
    levels (another stored bit) are averaged."""
    states, avg = states_avg
    t = vec["time"]
    per_state = []
    by_levels: dict = {}
    for k, (label, _, expect, levels) in enumerate(states):
        for o, want in expect.items():
            v = float(np.interp(t[-1], t, _vec(vec, f"{o}_{k}")))
            if not (0.9 * vdd < v or v < 0.1 * vdd) or (want is not None and (v > vdd / 2) != bool(want)):
                raise IrisError(f"{cell} leakage state {label}: {o} is {v:.3f} V at the end, expected "
                                f"{'a level' if want is None else want}")
        i = -_cur(vec, f"VDD_{k}")
        if avg is None:
            cur = float(np.interp(0.98 * t[-1], t, i))
        else:
            w = (t >= avg[0]) & (t <= avg[1])
            cur = float(np.trapezoid(i[w], t[w]) / (t[w][-1] - t[w][0]))
        fout = float(np.interp(t[-1], t, _vec(vec, f"{outputs[0]}_{k}")))
        per_state.append((cur, fout))
        by_levels.setdefault(tuple(sorted(levels.items())), []).append(cur)
    static = {key: float(np.mean(v)) for key, v in by_levels.items()}
    if cell == "irb_tmon_1":
        by = {}
        for cur, fout in per_state:
            by.setdefault(fout > vdd / 2, []).append(cur)
        if len(by) < 2:
            raise IrisError(f"{cell}: the EN pulses left FOUT at one level only; leakage needs both")
        return float(np.mean([np.mean(v) for v in by.values()])) * vdd * 1e12, static
    return float(np.mean([c for c, _ in per_state])) * vdd * 1e12, static
