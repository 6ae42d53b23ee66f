"""Arcs from clock, reset and enable pins of the row cells (the row-cell characteriser,
iris_entropy.rowcells.liberty), each a 3x3 table (CLK/RST/EN slew x output load) from one
ngspice deck per cell holding a copy per table point and event sequence:

* irb_samp_dff_1/_2: CLK->Q rise and fall, their internal energies, and the clock-pin
  energy of clock edges that change nothing (D=Q=1 and D=Q=0, one ``when`` group each).
* irb_shield_1: CLK->ERR rise on a sampled mismatch (via SIN and via P, the worst kept);
  RST rise -> ERR fall (clear; with s2=1 and with s2=0 sampled, the worst kept); RST fall ->
  ERR rise with a mismatch still sampled (preset); their energies; the clock-pin energy of
  clock edges that change nothing (mis=s2=ERR=1 and mis=s2=ERR=0).
* irb_glitch_1: RST rise -> FLAG fall (clear) with FLAG set (its latch node started at the
  glitch's end state, the sense node at rest), and its energy.
* irb_tmon_1: EN rise -> the first FOUT edge (the ring starts; FOUT held 0 or 1 by an earlier
  EN pulse of one of four lengths, so both directions are seen).  No energy: once enabled
  the ring runs, the datasheet gives its supply current.

Energies: libenergy (the kit's convention).  Every edge is checked against what the cell
must do; a copy that does not is an IrisError.
"""
from __future__ import annotations

import numpy as np

from ..errors import IrisError
from .libdeck import FAST_NS, LOADS_PF, SLEWS_NS, _edge, _grid, _ramp_full_s, _vec, _zeros, multi_deck, pwl
from .libcons import _node, _one, _pulldown_gates
from .libenergy import Window, event_energy_pj, window

NS = 1e-9
POST_S = 1.8e-9       # ... and closes this long after the input's 50 % point (slow corner, 0.04 pF:
                      # ERR of irb_shield_1 is at 84 % of VDD 1.4 ns after CLK)
TMON_EN_HIGH_NS = (1.0, 1.25, 1.5, 1.75)   # EN pulses that leave FOUT at 0 or at 1
# step caps: 5 ps where output transitions are read (they are 20 ps and up at the fast corner:
# a 10 ps cap read irb_samp_dff_1's CLK->Q rise_transition 5.7 % long); 10 ps for the ring
# monitor (its edges 40 ps and up, its ring runs through the whole deck)
TSTEP = "5p"
TSTEP_RING = "10p"


def _win(t_ns: float, slew_ns: float) -> Window:
    return window(t_ns * NS, slew_ns, POST_S)


def check_windows(edges: list[tuple[str, float, float]], measured: list[tuple[str, float]], what: str) -> None:
    """Every measured edge's window must hold no other input edge (edges: (pin, t50 ns, slew
    ns); measured: (pin, t50 ns)); an event's energy would take in the other edge's."""
    for pin, t_ns in measured:
        slew = next(sl for p, t, sl in edges if (p, t) == (pin, t_ns))
        w = _win(t_ns, slew)
        for p, t, sl in edges:
            ramp = _ramp_full_s(sl) / 2
            if (p, t) != (pin, t_ns) and t * NS + ramp > w.t0_s and t * NS - ramp < w.t1_s:
                raise IrisError(f"{what}: the {p} edge at {t} ns falls in the window of the {pin} edge at "
                                f"{t_ns} ns ({w.t0_s / NS:.2f}..{w.t1_s / NS:.2f} ns)")


def _at(vec, node, t_s):
    return float(np.interp(t_s, vec["time"], _vec(vec, node)))


def _expect(vec, node, t_s, level, vdd, what):
    v = _at(vec, node, t_s)
    if not (v > 0.9 * vdd if level else v < 0.1 * vdd):
        raise IrisError(f"{what}: {node.rsplit('_', 1)[0]} is {v:.3f} V at {t_s / NS:.2f} ns, "
                        f"expected {'VDD' if level else '0'}")


def _out_edge(vec, node, t_ns, slew_ns, vdd, what):
    """(delay ns, transition ns) of the first output edge after the input edge at t_ns."""
    w = _win(t_ns, slew_ns)
    t50, tr, _ = _edge(vec["time"], _vec(vec, node), vdd, w.t0_s, what)
    return (t50 - t_ns * NS) / NS, tr / NS


# ------------------------------------------------------------------ the flops
# Event times (ns; 2.5 ns apart: a 0.6 ns slew's ramp and the 1.8 ns window fit between).  The
# first CLK pulse (0.5 ns: wider than any minimum pulse width at the slow corner) captures D=0.
DFF_CLK = {"init": (0.1, 0.6), "q_rise": 1.5, "clk_fall_1": 4.0, "clk_rise_1": 6.5, "idle_fall": 9.0,
           "q_fall": 11.5, "clk_fall_0": 14.0, "clk_rise_0": 16.5}
DFF_D = (0.8, 9.8)     # D rises (before the Q-rise capture), falls (CLK=0: only the master moves)
DFF_END_NS = 18.4


def dff_job(cell, sub, corner, tag):
    v = corner.vdd_v
    c, s = DFF_CLK, max(SLEWS_NS)
    clk_keys = ("q_rise", "clk_fall_1", "clk_rise_1", "idle_fall", "q_fall", "clk_fall_0", "clk_rise_0")
    check_windows([("CLK", t, FAST_NS) for t in c["init"]] + [("CLK", c[k], s) for k in clk_keys]
                  + [("D", t, FAST_NS) for t in DFF_D],
                  [("CLK", c[k]) for k in clk_keys if k != "idle_fall"], f"{cell} clocked deck")
    insts = []
    for s_i, l_i in _grid():
        s = SLEWS_NS[s_i]
        c = DFF_CLK
        clk = pwl(0, [(c["init"][0] * NS, FAST_NS), (c["init"][1] * NS, FAST_NS)]
                  + [(c[k] * NS, s) for k in ("q_rise", "clk_fall_1", "clk_rise_1", "idle_fall", "q_fall",
                                              "clk_fall_0", "clk_rise_0")], v)
        insts.append({"drive": {"CLK": clk, "D": pwl(0, [(t * NS, FAST_NS) for t in DFF_D], v)},
                      "load": LOADS_PF[l_i]})
    return (multi_deck(sub, insts, v, DFF_END_NS * NS, tstep=TSTEP), corner, f"lib_{tag}_{cell}_{corner.name}_clocked")


def dff_tables(vec, cell, vdd):
    """{'ckq': {cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power},
    'clock_power': {when: {'rise_power': [per slew], 'fall_power': [per slew]}}}."""
    tb = {k: _zeros() for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                "rise_power", "fall_power")}
    clock = {"D&Q": {"rise_power": np.zeros(len(SLEWS_NS)), "fall_power": np.zeros(len(SLEWS_NS))},
             "!D&!Q": {"rise_power": np.zeros(len(SLEWS_NS)), "fall_power": np.zeros(len(SLEWS_NS))}}
    c = DFF_CLK
    for k, (s_i, l_i) in enumerate(_grid()):
        s, load = SLEWS_NS[s_i], LOADS_PF[l_i]
        q = f"Q_{k}"
        what = f"{cell} copy {k}"
        _expect(vec, q, _win(c["q_rise"], s).t0_s, 0, vdd, what)
        for key, edge, level in (("q_rise", "rise", 1), ("q_fall", "fall", 0)):
            w = _win(c[key], s)
            _expect(vec, q, w.t1_s, level, vdd, f"{what} CLK rise ({key})")
            d, tr = _out_edge(vec, q, c[key], s, vdd, f"{what} CLK->Q {edge}")
            tb[f"cell_{edge}"][s_i, l_i] = d
            tb[f"{edge}_transition"][s_i, l_i] = tr
            tb[f"{edge}_power"][s_i, l_i] = event_energy_pj(vec, k, "CLK", w, vdd, load, int(edge == "rise"))
        if l_i == 0:
            for key, when, table, level in (("clk_fall_1", "D&Q", "fall_power", 1), ("clk_rise_1", "D&Q", "rise_power", 1),
                                            ("clk_fall_0", "!D&!Q", "fall_power", 0),
                                            ("clk_rise_0", "!D&!Q", "rise_power", 0)):
                w = _win(c[key], s)
                _expect(vec, q, w.t1_s, level, vdd, f"{what} {key} (Q unchanged)")
                clock[when][table][s_i] = event_energy_pj(vec, k, "CLK", w, vdd, load, 0)
    return {"ckq": tb, "clock_power": clock}


# Shield, two sequences per table point (times ns).  A (mismatch via SIN): RST falls, SIN
# rises, CLK rise samples mis=1 (ERR rises), CLK fall/rise keep mis=s2=1 (clock energy),
# RST rise clears ERR with s2=1, RST fall sets it again (preset).  B (via P): P rises, CLK
# rise samples mis=1 (ERR rises), P falls (mis=0), CLK fall/rise sample it (s2 falls, ERR
# stays), RST rise clears ERR with s2=0, RST falls (ERR stays 0), CLK fall/rise keep
# mis=s2=ERR=0 (clock energy).
# P falls between the ERR-rise window (1.8 ns) and the next window (0.6 ns before its edge).
# The first measured edge comes 2.65 ns after the mismatch is set up: at the slow corner the
# master latch is still being written (about 35 uA through its keeper) 0.65 ns after SIN rises,
# and that energy is not the clock edge's.
SH_T = {"init": (0.1, 0.6), "rst_low": 0.75, "data_rise": 0.85, "err_rise": 3.5, "p_fall": 5.35,
        "clk_fall_a": 6.0, "clk_rise_a": 8.5, "rst_rise": 11.0, "rst_fall": 13.5, "clk_fall_b": 16.0,
        "clk_rise_b": 18.5}
SH_END_NS = {"A": 15.4, "B": 20.4}


def shield_job(cell, sub, corner, tag):
    v, t = corner.vdd_v, SH_T
    s = max(SLEWS_NS)
    clk = ("err_rise", "clk_fall_a", "clk_rise_a", "clk_fall_b", "clk_rise_b")
    check_windows([("CLK", x, FAST_NS) for x in t["init"]] + [("CLK", t[k], s) for k in clk]
                  + [("RST", t["rst_low"], FAST_NS), ("RST", t["rst_rise"], s), ("RST", t["rst_fall"], s),
                     ("P", t["data_rise"], FAST_NS), ("P", t["p_fall"], FAST_NS)],
                  [("CLK", t[k]) for k in clk] + [("RST", t["rst_rise"]), ("RST", t["rst_fall"])],
                  f"{cell} clocked deck")
    insts = []
    for via in ("A", "B"):
        for s_i, l_i in _grid():
            s = SLEWS_NS[s_i]
            clk_edges = [(t["init"][0] * NS, FAST_NS), (t["init"][1] * NS, FAST_NS),
                         (t["err_rise"] * NS, s), (t["clk_fall_a"] * NS, s), (t["clk_rise_a"] * NS, s)]
            if via == "B":
                clk_edges += [(t["clk_fall_b"] * NS, s), (t["clk_rise_b"] * NS, s)]
            rst = pwl(1, [(t["rst_low"] * NS, FAST_NS), (t["rst_rise"] * NS, s), (t["rst_fall"] * NS, s)], v)
            data = pwl(0, [(t["data_rise"] * NS, FAST_NS)] + ([(t["p_fall"] * NS, FAST_NS)] if via == "B" else []), v)
            drive = {"CLK": pwl(0, clk_edges, v), "RST": rst, "SIN": data if via == "A" else 0,
                     "P": data if via == "B" else 0}
            insts.append({"drive": drive, "load": LOADS_PF[l_i]})
    end = max(SH_END_NS.values())
    return (multi_deck(sub, insts, v, end * NS, tstep=TSTEP), corner, f"lib_{tag}_{cell}_{corner.name}_clocked")


def shield_tables(vec, cell, vdd):
    """{'clk': CLK->ERR rise tables + rise_power, 'clear': RST->ERR fall + fall_power,
    'preset': RST->ERR rise + rise_power, 'clock_power': {when: {...}}}."""
    names = ("cell_rise", "rise_transition", "rise_power")
    clk = {k: np.full((len(SLEWS_NS), len(LOADS_PF)), -np.inf) for k in names}
    clear = {k: np.full((len(SLEWS_NS), len(LOADS_PF)), -np.inf) for k in ("cell_fall", "fall_transition", "fall_power")}
    preset = {k: _zeros() for k in names}
    clock = {"(P^SIN)&ERR": {"rise_power": np.zeros(len(SLEWS_NS)), "fall_power": np.zeros(len(SLEWS_NS))},
             "!(P^SIN)&!ERR": {"rise_power": np.zeros(len(SLEWS_NS)), "fall_power": np.zeros(len(SLEWS_NS))}}
    t = SH_T
    n = len(_grid())
    for j, via in enumerate(("A", "B")):
        for m, (s_i, l_i) in enumerate(_grid()):
            k = j * n + m
            s, load = SLEWS_NS[s_i], LOADS_PF[l_i]
            err, what = f"ERR_{k}", f"{cell} copy {k} (via {'SIN' if via == 'A' else 'P'})"
            _expect(vec, err, _win(t["err_rise"], s).t0_s, 0, vdd, f"{what} before the mismatch capture")
            for key, tabs, edge, level, pin in (("err_rise", clk, "rise", 1, "CLK"),
                                                ("rst_rise", clear, "fall", 0, "RST")):
                w = _win(t[key], s)
                _expect(vec, err, w.t1_s, level, vdd, f"{what} {key}")
                d, tr = _out_edge(vec, err, t[key], s, vdd, f"{what} {key}")
                e = event_energy_pj(vec, k, pin, w, vdd, load, int(edge == "rise"))
                for name, val in ((f"cell_{edge}", d), (f"{edge}_transition", tr), (f"{edge}_power", e)):
                    tabs[name][s_i, l_i] = max(tabs[name][s_i, l_i], val)
            w = _win(t["rst_fall"], s)
            if via == "A":
                _expect(vec, err, w.t1_s, 1, vdd, f"{what} RST fall with a mismatch sampled")
                d, tr = _out_edge(vec, err, t["rst_fall"], s, vdd, f"{what} RST fall -> ERR rise")
                preset["cell_rise"][s_i, l_i], preset["rise_transition"][s_i, l_i] = d, tr
                preset["rise_power"][s_i, l_i] = event_energy_pj(vec, k, "RST", w, vdd, load, 1)
            else:
                _expect(vec, err, w.t1_s, 0, vdd, f"{what} RST fall with mis=0 sampled")
            if l_i == 0:
                keys = (("clk_fall_a", "fall_power"), ("clk_rise_a", "rise_power")) if via == "A" else \
                       (("clk_fall_b", "fall_power"), ("clk_rise_b", "rise_power"))
                when = "(P^SIN)&ERR" if via == "A" else "!(P^SIN)&!ERR"
                for key, table in keys:
                    w = _win(t[key], s)
                    _expect(vec, err, w.t1_s, int(via == "A"), vdd, f"{what} {key} (ERR unchanged)")
                    clock[when][table][s_i] = event_energy_pj(vec, k, "CLK", w, vdd, load, 0)
    return {"clk": clk, "clear": clear, "preset": preset, "clock_power": clock}


# ------------------------------------------------------------------ glitch and ring monitor
GL_RST_RISE_NS = 1.0
GL_END_NS = 3.0


def glitch_job(cell, sub, corner, tag):
    """FLAG set as a supply glitch leaves it: the flag latch's node XB (FLAG = !XB: the gate of
    FLAG's NMOS pull-down, found in the extracted netlist) starts at 0 by an initial
    condition, the sense node at rest (a real dip also charges the sense node, by an amount
    that depends on the dip; that charge is the dip's, not the reset's)."""
    v = corner.vdd_v
    xb = _one(_pulldown_gates(sub, "FLAG"), sub, "NMOS pull-down of FLAG")
    insts = [{"drive": {"RST": pwl(0, [(GL_RST_RISE_NS * NS, SLEWS_NS[s_i])], v)}, "load": LOADS_PF[l_i]}
             for s_i, l_i in _grid()]
    deck = multi_deck(sub, insts, v, GL_END_NS * NS, tstep=TSTEP)
    deck += " ".join([".ic"] + [f"v({_node(sub, k, xb)})=0" for k in range(len(insts))]) + "\n"
    return (deck, corner, f"lib_{tag}_{cell}_{corner.name}_clear")


def glitch_tables(vec, cell, vdd):
    tb = {k: _zeros() for k in ("cell_fall", "fall_transition", "fall_power")}
    for k, (s_i, l_i) in enumerate(_grid()):
        s = SLEWS_NS[s_i]
        w = _win(GL_RST_RISE_NS, s)
        what = f"{cell} copy {k}"
        _expect(vec, f"FLAG_{k}", w.t0_s, 1, vdd, f"{what}: FLAG not held by its latch (XB=0 at the start)")
        _expect(vec, f"FLAG_{k}", w.t1_s, 0, vdd, f"{what}: RST rise did not clear FLAG")
        d, tr = _out_edge(vec, f"FLAG_{k}", GL_RST_RISE_NS, s, vdd, f"{what} RST->FLAG")
        tb["cell_fall"][s_i, l_i], tb["fall_transition"][s_i, l_i] = d, tr
        tb["fall_power"][s_i, l_i] = event_energy_pj(vec, k, "RST", w, vdd, LOADS_PF[l_i], 0)
    return tb


TM_EN_RISE_NS = 4.2     # the last pulse ends at 2.05 ns; the ring stops within a period (1.2 ns, slow)
TM_END_NS = 7.2     # slow corner, 0.04 pF, 0.6 ns EN slew: the first FOUT edge ends 2.4 ns after EN


def tmon_job(cell, sub, corner, tag):
    v = corner.vdd_v
    insts = []
    for s_i, l_i in _grid():
        for w in TMON_EN_HIGH_NS:
            en = pwl(0, [(0.3 * NS, FAST_NS), ((0.3 + w) * NS, FAST_NS), (TM_EN_RISE_NS * NS, SLEWS_NS[s_i])], v)
            insts.append({"drive": {"EN": en}, "load": LOADS_PF[l_i]})
    return (multi_deck(sub, insts, v, TM_END_NS * NS, tstep=TSTEP_RING), corner, f"lib_{tag}_{cell}_{corner.name}_enable")


def tmon_tables(vec, cell, vdd):
    tb = {k: np.full((len(SLEWS_NS), len(LOADS_PF)), -np.inf)
          for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    k = 0
    for s_i, l_i in _grid():
        for w in TMON_EN_HIGH_NS:
            s = SLEWS_NS[s_i]
            t0 = _win(TM_EN_RISE_NS, s).t0_s
            held = _at(vec, f"FOUT_{k}", t0)
            if 0.1 * vdd < held < 0.9 * vdd:
                raise IrisError(f"{cell} copy {k}: FOUT {held:.3f} V after a {w} ns EN pulse: not held")
            edge = "fall" if held > vdd / 2 else "rise"
            d, tr = _out_edge(vec, f"FOUT_{k}", TM_EN_RISE_NS, s, vdd, f"{cell} EN->FOUT")
            tb[f"cell_{edge}"][s_i, l_i] = max(tb[f"cell_{edge}"][s_i, l_i], d)
            tb[f"{edge}_transition"][s_i, l_i] = max(tb[f"{edge}_transition"][s_i, l_i], tr)
            k += 1
    for name, a in tb.items():
        if not np.all(np.isfinite(a)):
            raise IrisError(f"{cell}: no EN pulse of {TMON_EN_HIGH_NS} ns left FOUT so that EN->FOUT "
                            f"{name} is seen at every table point: choose other pulse lengths")
    return tb
