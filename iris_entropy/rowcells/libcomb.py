"""Combinational arcs of the row cells over every side-input state (the row-cell
characteriser, iris_entropy.rowcells.liberty).

For each input pin of an arc, one ngspice deck holds a copy of the cell per (side-input
state, table slew, table load): the side inputs sit at their levels (the shield first
samples a mismatch-free bit and clears ERR, so no stored state is left to the DC start),
the pin rises at T_ON and falls at T_OFF.  From every copy:

* delay (50 %-50 %) and transition (20-80 %) of every output the cell's function toggles;
  a table entry is the largest over the side states (the slowest delay, the largest
  transition: the Liberty's one arc must cover the worst state);
* the internal energy of each input edge (libenergy: the kit's convention; the static energy
  taken out is the DC leakage of the states before and after the edge, from the leakage
  deck: a node that still drifts at the window's end is the event's, not static), split
  over the output pins that switched (libenergy.split);
* the charge the pin took (the pin capacitance: the largest charge over every state and
  both edges, at the first slew and load, over VDD).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

import numpy as np

from ..errors import IrisError
from . import libenergy
from .libdeck import FAST_NS, LOADS_PF, SLEWS_NS, _edge, _vec, multi_deck, pwl
from .libenergy import Event, Window, input_charge_pc, internal_energy_pj, split, supply_energy_pj

T_ON, T_OFF, T_END = 2.0e-9, 5.0e-9, 7.4e-9
POST_S = 2.3e-9      # ... and closes this long after its 50 % point (every node settled)


@dataclass(frozen=True)
class Arc:
    out: str
    inp: str
    sense: str          # positive_unate / negative_unate / non_unate


def logic(expr: str):
    """levels {pin: 0/1} -> 0/1 for a Liberty function string (! & | ^ and parentheses)."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    names = sorted(set(re.findall(r"[A-Za-z_]\w*", expr)))
    code = compile(py, expr, "eval")
    return lambda lv: int(bool(eval(code, {"__builtins__": {}}, {n: bool(lv[n]) for n in names})))


def side_states(side: tuple[str, ...]) -> list[dict]:
    return [dict(zip(side, lv)) for lv in itertools.product((0, 1), repeat=len(side))]


def side_drive(cell: str, state: dict, vdd: float) -> dict:
    """The side inputs' sources for one state (levels, or PWL when a stored bit must be set
    first).  irb_shield_1: RST=1, P=SIN=0 and a CLK pulse sample mis=0 (s2=0, ERR=0); then
    CLK, SIN and RST go to their levels in that order (a CLK rise samples SIN^P with P=0
    and SIN=0, so ERR stays 0 whatever RST does)."""
    if cell != "irb_shield_1":
        return dict(state)
    times = {"CLK": 0.8e-9, "SIN": 0.95e-9, "RST": 1.1e-9, "P": 0.95e-9}
    drive = {}
    for p, lv in state.items():
        start = 1 if p == "RST" else 0
        # a 0.5 ns CLK pulse: wider than any minimum pulse width at the slow corner
        edges = [(0.1e-9, FAST_NS), (0.6e-9, FAST_NS)] if p == "CLK" else []
        if lv != start:
            edges.append((times[p], FAST_NS))
        drive[p] = pwl(start, edges, vdd) if edges else start
    return drive


def window(t50_s: float, slew_ns: float) -> Window:
    return libenergy.window(t50_s, slew_ns, POST_S)


@dataclass(frozen=True)
class Copy:
    state: dict
    s_i: int
    l_i: int


# Side inputs off an input's path, held at one level: irb_shield_1's RST enters only the ERR
# latch (ERR = !(RST + EB)), which a P edge never moves (the sampled bit changes only at a
# CLK rise); held at 1, its costlier level for P's events (the independent check, which visits
# both, finds P->SOUT delays within 0.1 % at either level, and P's costliest events, at typ
# 27 C, with RST=1).
OFF_PATH = {("irb_shield_1", "P"): {"RST": 1}}


def input_job(sub, cell: str, pin: str, inputs: tuple[str, ...], corner, tag: str):
    """(job, copies): every side state of ``pin`` (but inputs off its path) x every table point."""
    held = OFF_PATH.get((cell, pin), {})
    side = tuple(p for p in inputs if p != pin and p not in held)
    copies = [Copy({**st, **held}, s_i, l_i) for st in side_states(side)
              for s_i in range(len(SLEWS_NS)) for l_i in range(len(LOADS_PF))]
    insts = []
    for c in copies:
        drive = side_drive(cell, c.state, corner.vdd_v)
        drive[pin] = pwl(0, [(T_ON, SLEWS_NS[c.s_i]), (T_OFF, SLEWS_NS[c.s_i])], corner.vdd_v)
        insts.append({"drive": drive, "load": LOADS_PF[c.l_i]})
    deck = multi_deck(sub, insts, corner.vdd_v, T_END)
    return (deck, corner, f"lib_{tag}_{cell}_{corner.name}_in_{pin}"), copies


def _level(vec, node, t_s, vdd) -> int:
    v = float(np.interp(t_s, vec["time"], _vec(vec, node)))
    if 0.1 * vdd < v < 0.9 * vdd:
        raise IrisError(f"{node} at {v:.3f} V at {t_s * 1e9:.2f} ns: between levels")
    return int(v > vdd / 2)


@dataclass(frozen=True)
class RawEvent:
    """One input edge of one copy, before its static energy is known."""

    point: tuple                 # (s_i, l_i)
    edge: str
    switched: tuple
    before: tuple                # input levels before the edge (sorted (pin, level) pairs)
    after: tuple
    window: Window
    gross_pj: float              # VDD energy over the window, nothing taken out
    q_in_pc: float
    rising: int                  # outputs that rose


def read_input(vec, cell: str, pin: str, copies: list[Copy], outputs: tuple[str, ...],
               functions: dict, vdd: float) -> dict:
    """{'timing': {(out, kind): 3x3}, 'raw': [RawEvent], 'cap_pf': float}."""
    funcs = {o: logic(functions[o]) for o in outputs}
    timing: dict = {}
    raw = []
    cap = -np.inf
    for k, c in enumerate(copies):
        slew = SLEWS_NS[c.s_i]
        t_before = window(T_ON, slew).t0_s
        lv_before = {o: _level(vec, f"{o}_{k}", t_before, vdd) for o in outputs}
        for t_in, new in ((T_ON, 1), (T_OFF, 0)):
            win = window(t_in, slew)
            old_lv, new_lv = dict(c.state, **{pin: 1 - new}), dict(c.state, **{pin: new})
            switched = []
            for o in outputs:
                after = _level(vec, f"{o}_{k}", win.t1_s, vdd)
                want_old, want = funcs[o](old_lv), funcs[o](new_lv)
                if (lv_before[o], after) != (want_old, want):
                    raise IrisError(f"{cell} {pin} {'rise' if new else 'fall'} ({c.state}): {o} went "
                                    f"{lv_before[o]}->{after}, its function says {want_old}->{want}")
                if want != want_old:
                    edge = "rise" if want else "fall"
                    switched.append((o, edge))
                    t50, tr, rises = _edge(vec["time"], _vec(vec, f"{o}_{k}"), vdd, win.t0_s,
                                           f"{cell} {pin}->{o}")
                    for kind, v in ((f"cell_{edge}", (t50 - t_in) * 1e9), (f"{edge}_transition", tr * 1e9)):
                        tb = timing.setdefault((o, kind), np.full((len(SLEWS_NS), len(LOADS_PF)), -np.inf))
                        tb[c.s_i, c.l_i] = max(tb[c.s_i, c.l_i], v)
                lv_before[o] = after
            q = input_charge_pc(vec, k, pin, win)
            raw.append(RawEvent((c.s_i, c.l_i), "rise" if new else "fall", tuple(sorted(switched)),
                                tuple(sorted(old_lv.items())), tuple(sorted(new_lv.items())), win,
                                supply_energy_pj(vec, k, win, vdd, static_a=(0.0, 0.0)), q,
                                sum(1 for _, e in switched if e == "rise")))
            if (c.s_i, c.l_i) == (0, 0):
                cap = max(cap, (q if new else -q) / vdd)
    return {"timing": timing, "raw": raw, "cap_pf": cap}


def events(raw: list[RawEvent], static_a: dict, vdd: float) -> dict:
    """{(s_i, l_i): [Event]} with each event's internal energy: the static energy of the states
    before and after the edge (``static_a``: DC leakage current in A per sorted input levels)
    taken out."""
    out: dict = {}
    for r in raw:
        w = r.window
        q_static = static_a[r.before] * (w.t50_s - w.t0_s) + static_a[r.after] * (w.t1_s - w.t50_s)
        e_supply = r.gross_pj - q_static * vdd * 1e12
        e = internal_energy_pj(e_supply, r.rising, LOADS_PF[r.point[1]], vdd, r.q_in_pc)
        out.setdefault(r.point, []).append(Event(r.edge, r.switched, e))
    return out


def arc_tables(cell: str, arcs: list[Arc], per_input: dict, static_a: dict, vdd: float) -> dict[Arc, dict]:
    """{Arc: {cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power}}
    (3x3 arrays; a table the arc never produces is all zero and not written)."""
    out = {}
    powers = {}
    for pin, r in per_input.items():
        for (s_i, l_i), evs in events(r["raw"], static_a, vdd).items():
            for (o, edge), v in split(evs, f"{cell} {pin} @{SLEWS_NS[s_i]}ns/{LOADS_PF[l_i]}pF").items():
                powers.setdefault((o, pin, edge), np.zeros((len(SLEWS_NS), len(LOADS_PF))))[s_i, l_i] = v
    for arc in arcs:
        r = per_input[arc.inp]
        tb = {}
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            a = r["timing"].get((arc.out, kind))
            if a is not None:
                if not np.all(np.isfinite(a)):
                    raise IrisError(f"{cell} {arc.inp}->{arc.out} {kind}: a table point has no edge")
                tb[kind] = a
        if not tb:
            raise IrisError(f"{cell}: no side state of {arc.inp} toggles {arc.out}; the arc is not there")
        for edge in ("rise", "fall"):
            p = powers.get((arc.out, arc.inp, edge))
            if p is not None:
                tb[f"{edge}_power"] = p
        out[arc] = tb
    return out
