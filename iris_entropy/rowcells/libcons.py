"""Setup, hold and minimum pulse width of the clocked row cells (the constraint searches of
iris_entropy.rowcells.liberty).

The library's definition (the one the kit's own sg13g2_dfrbpq_1 meets against the kit
Liberty, see reports/liberty_check.md):

* A probe captures when, after its capture edge (CLK rise, 50 % at t_cap), the watched node
  has crossed 50 % VDD towards the new value by t_cap + (1 + DEGRADE) x d_nom, stays on that
  side up to the window's end (t_last + POST_DNOM x d_nom + POST_PAD_NS, t_last the probe's
  last edge) and lies there within SETTLE x VDD of the new rail: "captured, and CLK->out
  pushed out by no more than 10 %".  d_nom is the CLK->watched-node delay of a setup probe
  whose data is set up CONS_HI ahead, one per direction of the watched node.
* The watched node is the output Q of the flops; for irb_shield_1 it is the slave node s2
  (ERR only ever rises on a clock edge, so a capture of 0 shows on no pin).  s2 is found in
  the characteriser's extracted netlist by topology (see :func:`watched_node`).
* setup_<edge>: the data pin makes its <edge> transition x before the capture edge;
  hold_<edge>: the pin holds the value to be captured and makes its <edge> transition x
  after the capture edge (x < 0: before it); mpw_high: a CLK high pulse of width x that
  captures a new value; mpw_low: a CLK low pulse of width x after a high phase of
  T_PRE_HIGH_NS, then the capturing rise.  The constraint is the smallest x that captures.
* Every edge (data, clock, reset) has a 20-80 % transition of SLEW_NS (the tables' first
  input transition); every output carries LOAD_PF (the tables' second load).
* The worst side state is kept: the largest value over the other data pin's static levels
  (the shield) and over the captured value (pulse widths; the shield with P=0).

A probe starts from DC with CLK low (the master follows the data) and the slave node s1 (the
gate of the watched node's NMOS pull-down) set to the old value by an initial condition, so no
clock cycle is simulated to set the flop.  The shield's RST starts high (ERR clear) and falls
at T_EDGE_NS.

Each search bisects on the grid lo + i*res, i = 0..2**k, for the worst of its states at once
(see :class:`Search`), assuming a failure at the bottom and a capture at the top without probing
them; a search that never failed inside its range probes the bottom and one that never captured
probes the top, and a bottom that captures or a top that fails is an IrisError (a value at a
range end is a clamp, not a measurement).  All searches of a corner step together, one round
at a time: the first round's batch also runs the corner's table decks, the reference probes
run in a batch before it.  The probes of a round are packed PROBES_PER_DECK copies of a cell to
an ngspice deck (libdeck.multi_deck: each copy its own sources; the slave nodes' initial
conditions and a .save of the watched nodes appended), the decks run through one run_many batch.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import TYPE_CHECKING, Callable

import numpy as np

from ..cml.benches import crossings
from ..errors import IrisError
from .libdeck import LOADS_PF, SLEWS_NS, _dispatch, _run, _vec, multi_deck, pwl

if TYPE_CHECKING:
    from .liberty import Corner
    from .netlist import Subckt

# clocked cells: clock, observed output of the CLK arc, data pins, the other data pins'
# static levels of the CLK->output tables, reset (active high) if any, and the flop's D as a
# function of the data pins' levels
FLOPS = {
    "irb_samp_dff_1": dict(clk="CLK", q="Q", data=("D",), rst=None, static={},
                           sampled=lambda lv: lv["D"]),
    "irb_samp_dff_2": dict(clk="CLK", q="Q", data=("D",), rst=None, static={},
                           sampled=lambda lv: lv["D"]),
    "irb_shield_1": dict(clk="CLK", q="ERR", data=("SIN", "P"), rst="RST", static={"SIN": 0, "P": 0},
                         sampled=lambda lv: lv["SIN"] ^ lv["P"]),
}

KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
# ns: search brackets and resolution (2**9 and 2**8 steps of 2.5 ps).  Setup and hold share one
# bracket: the shield's optimistic side states hold below -0.3 ns at the slow corner.
CONS_LO, CONS_HI, CONS_RES = -0.64, 0.64, 0.0025
MPW_LO, MPW_HI, MPW_RES = 0.04, 0.68, 0.0025
SLEW_NS = SLEWS_NS[0]            # every edge's 20-80 % transition
LOAD_PF = LOADS_PF[1]            # every output's load
DEGRADE = 0.10                   # CLK->out push-out allowed at the deadline
SETTLE = 0.10                    # at the window's end within this x VDD of the new rail
POST_DNOM, POST_PAD_NS = 2.0, 0.1   # window after the probe's last edge: 2 d_nom + 0.1 ns
REF_POST_NS = 1.2                # reference probes: window after the capture edge
T_EDGE_NS = 0.1                  # the earliest edge (its ramp starts after t = 0)
T_CAP_NS = 0.3                   # the earliest capture edge
T_PRE_HIGH_NS = 0.5              # mpw_low: the precondition CLK high phase
T_PRE_HOLD_NS = 0.25             # mpw_low: the data changes this long into that high phase
PROBES_PER_DECK = 6              # copies of a cell per ngspice deck
TSTEP = "10p"                    # ngspice step: at most 10 ps


# ------------------------------------------------------------------ the watched nodes
def _pulldown_gates(sub: Subckt, net: str) -> set:
    return {m.g for m in sub.devices if m.kind == "n" and {m.d, m.s} == {net, "VSS"}}


def _pullup_gates(sub: Subckt, net: str) -> set:
    return {m.g for m in sub.devices if m.kind == "p" and {m.d, m.s} == {net, "VDD"}}


def _one(gates: set, sub: Subckt, what: str) -> str:
    if len(gates) != 1:
        raise IrisError(f"{sub.name}: expected one {what} in its netlist, found "
                        f"{sorted(gates) or 'none'}")
    return next(iter(gates))


def watched_node(cell: str, sub: Subckt) -> str:
    """The node the constraints judge: the flop's output pin, or for the shield its slave
    node s2, found by the sticky latch around it: ERR = !(RST + EB), EB = !(s2 + ERR), so
    EB gates ERR's NMOS pull-down other than RST's, and s2 gates EB's other than ERR's."""
    f = FLOPS[cell]
    if f["rst"] is None:
        return f["q"]
    eb = _one(_pulldown_gates(sub, f["q"]) - {f["rst"]}, sub, f"NMOS pull-down of {f['q']} besides {f['rst']}'s")
    s2 = _one(_pulldown_gates(sub, eb) - {f["q"]}, sub, f"NMOS pull-down of EB ({eb}) besides {f['q']}'s")
    if s2 in sub.pins:
        raise IrisError(f"{sub.name}: the latch input found for s2 ({s2}) is a pin, not the slave node")
    return s2


def slave_node(cell: str, sub: Subckt) -> str:
    """s1, the input of the inverter that drives the watched node (its NMOS and PMOS share it)."""
    w = watched_node(cell, sub)
    s1 = _one(_pulldown_gates(sub, w), sub, f"NMOS pull-down of {w}")
    if _pullup_gates(sub, w) != {s1}:
        raise IrisError(f"{sub.name}: {w} is not driven by an inverter from {s1} "
                        f"(PMOS pull-up gates {sorted(_pullup_gates(sub, w))})")
    return s1


def _node(sub: Subckt, k: int, net: str) -> str:
    """Copy k's node of a net of the cell (libdeck.multi_deck: pins <pin>_k, instance Xk)."""
    return f"{net}_{k}" if net in sub.pins else f"x{k}.{net}"


# ------------------------------------------------------------------ probes
@dataclass(frozen=True)
class Probe:
    """One probe: input drive (level or PWL text per pin), the flop's old and new value,
    the capture edge and the last edge (ns)."""
    drive: dict
    before: int
    after: int
    t_cap: float
    t_last: float


def make_probe(cell: str, kind: str, pin: str, side: tuple, capture, x: float, vdd: float) -> Probe:
    """The probe of one search (``side``: ((other data pin, level), ...); ``capture``: the
    value an mpw probe captures) at offset or width ``x`` ns."""
    f = FLOPS[cell]
    lv = dict(side)
    edge = kind.split("_")[1]
    ns = 1e-9
    drive = dict(lv)
    if kind.startswith("setup"):
        old = 0 if edge == "rise" else 1
        new = 1 - old
        t_cap = max(T_CAP_NS, T_EDGE_NS + x)
        drive[pin] = pwl(old, [((t_cap - x) * ns, SLEW_NS)], vdd)
        clk = [t_cap]
        t_last = max(t_cap, t_cap - x)
    elif kind.startswith("hold"):
        new = 0 if edge == "rise" else 1       # the late edge leaves the captured level
        old = 1 - new
        t_cap = max(T_CAP_NS, T_EDGE_NS - x)
        drive[pin] = pwl(new, [((t_cap + x) * ns, SLEW_NS)], vdd)
        clk = [t_cap]
        t_last = max(t_cap, t_cap + x)
    else:
        pin = f["data"][0]
        old = next(v for v in (0, 1) if f["sampled"]({**lv, pin: v}) != capture)
        new = 1 - old
        if kind == "mpw_high":
            t_cap = T_CAP_NS
            drive[pin] = new
            clk = [t_cap, t_cap + x]
            t_last = t_cap + x
        else:
            t_cap = T_EDGE_NS + T_PRE_HIGH_NS + x
            drive[pin] = pwl(old, [((T_EDGE_NS + T_PRE_HOLD_NS) * ns, SLEW_NS)], vdd)
            clk = [T_EDGE_NS, t_cap - x, t_cap]
            t_last = t_cap
    drive[f["clk"]] = pwl(0, [(t * ns, SLEW_NS) for t in clk], vdd)
    if f["rst"]:
        drive[f["rst"]] = pwl(1, [(T_EDGE_NS * ns, SLEW_NS)], vdd)
    before, after = f["sampled"]({**lv, pin: old}), f["sampled"]({**lv, pin: new})
    if before == after:
        raise IrisError(f"{cell}: {kind} of {pin} ({lv}) changes nothing")
    return Probe(drive, before, after, t_cap, t_last)


def _window_end(pr: Probe, d_nom: float) -> float:
    return pr.t_last + POST_DNOM * d_nom + POST_PAD_NS


def captured(t, y, pr: Probe, d_nom: float, vdd: float) -> bool:
    """The capture criterion on the watched node's waveform (t in s)."""
    ns = 1e-9
    deadline, t_end = (pr.t_cap + (1 + DEGRADE) * d_nom) * ns, _window_end(pr, d_nom) * ns
    a, e = float(np.interp(deadline, t, y)), float(np.interp(t_end, t, y))
    inside = y[(t > deadline) & (t <= t_end)]
    if pr.after:
        return min(a, float(inside.min(initial=a))) > 0.5 * vdd and e > (1 - SETTLE) * vdd
    return max(a, float(inside.max(initial=a))) < 0.5 * vdd and e < SETTLE * vdd


# ------------------------------------------------------------------ searches
@dataclass
class Search:
    """Bisection of the worst pass/fail boundary over ``states`` on the grid lo + i*res,
    i = 0..n (n = 2**k): the smallest grid point at which every state captures.  A state is
    ((other data pin, level), ...) with the captured value (pulse widths) or None.

    The bracket (f, p): some state fails at f, every state captures at p.  The bottom is
    assumed to fail and the top to capture until probed; each is probed only when the
    bisection ends next to it.  A midpoint is probed only in the states not yet seen to
    capture at or below it (a state that captured at x captures above x), so a state whose
    boundary lies well below the worst one drops out early.  Every state capturing at the
    bottom, or some state failing at the top, is an IrisError: the value lies outside the
    range, and a range end is a clamp, not a measurement."""
    cell: str
    kind: str
    pin: str
    corner: str
    lo: float
    res: float
    n: int
    states: tuple = (((), None),)
    bench: object = field(default=None, repr=False)   # the cell's _Bench
    result: float | None = None

    def __post_init__(self):
        self.passed = [None] * len(self.states)   # per state: lowest index seen to capture
        self.failed = -1                          # highest index seen to fail in some state

    def state_text(self, j) -> str:
        side, capture = self.states[j]
        parts = [f"{p}={v}" for p, v in side]
        if capture is not None:
            parts.append(f"captures {capture}")
        return ", ".join(parts)

    @property
    def what(self) -> str:
        return f"{self.cell} {self.corner}: {self.kind} of {self.pin}"

    def x(self, i):
        return round(self.lo + i * self.res, 4)

    def bracket(self):
        f = max(self.failed, 0)
        p = self.n if None in self.passed else max(self.passed)
        return f, p

    def next_points(self):
        """[(state index, grid index)] to probe next."""
        if self.result is not None:
            return []
        f, p = self.bracket()
        if p - f > 1:
            m = (f + p) // 2
            return [(j, m) for j, q in enumerate(self.passed) if q is None or q > m]
        if self.failed < 0:
            return [(j, 0) for j in range(len(self.states))]
        return [(j, self.n) for j, q in enumerate(self.passed) if q is None]

    def record(self, j, i, ok):
        if ok:
            self.passed[j] = i if self.passed[j] is None else min(self.passed[j], i)
            if self.passed == [0] * len(self.states):
                raise IrisError(f"{self.what}: captures at the bottom of its search range ({self.x(0)} ns) "
                                "in every state: the value lies below the range (widen it)")
            return
        if i == self.n:
            raise IrisError(f"{self.what}: fails at the top of its search range ({self.x(self.n)} ns)"
                            + (f" ({self.state_text(j)})" if self.state_text(j) else "")
                            + ": the value lies above the range (widen it)")
        self.failed = max(self.failed, i)

    def settle(self):
        if self.result is None and not self.next_points():
            self.result = self.x(self.bracket()[1])


def make_search(cell, kind, pin, corner, lo, hi, res, states=(((), None),), bench=None) -> Search:
    n = int(round((hi - lo) / res))
    if abs(lo + n * res - hi) > 1e-9 or n < 2 or n & (n - 1):
        raise IrisError(f"{cell} {corner}: {kind} of {pin}: search bracket {lo}..{hi} ns is not 2**k steps "
                        f"of {res} ns")
    return Search(cell, kind, pin, corner, lo, res, n, tuple(states), bench)


# ------------------------------------------------------------------ one cell's benches
@dataclass(eq=False)
class _Bench:
    """What the probes of one cell at one corner share: the netlist, watched and slave
    nodes, and d_nom per direction of the watched node (from the reference probes)."""
    cell: str
    sub: Subckt
    corner: Corner
    tag: str
    watched: str
    slave: str
    d_nom: dict = field(default_factory=dict)

    def deck(self, probes: list, t_stop_ns: float) -> str:
        """One deck, one copy per probe: the slave node set to the old value, only the
        watched nodes saved."""
        vdd = self.corner.vdd_v
        text = multi_deck(self.sub, [{"drive": pr.drive, "load": LOAD_PF} for pr in probes], vdd,
                          t_stop_ns * 1e-9, TSTEP)
        lines = [f".ic v({_node(self.sub, k, self.slave)})={(1 - pr.before) * vdd:g}" for k, pr in enumerate(probes)]
        lines.append(".save " + " ".join(f"v({_node(self.sub, k, self.watched)})" for k in range(len(probes))))
        return text + "\n".join(lines) + "\n"

    def wave(self, vec, k):
        return vec["time"], _vec(vec, _node(self.sub, k, self.watched))

    def references(self):
        """The reference probes: data[0] set up CONS_HI ahead, the other data pins at 0;
        one with the watched node rising, one falling."""
        f = FLOPS[self.cell]
        side = tuple((p, 0) for p in f["data"][1:])
        return [make_probe(self.cell, kind, f["data"][0], side, None, CONS_HI, self.corner.vdd_v)
                for kind in ("setup_rise", "setup_fall")]

    def read_references(self, vec, probes):
        vdd = self.corner.vdd_v
        for k, pr in enumerate(probes):
            t, y = self.wave(vec, k)
            level = 0.5 * vdd
            cs = [c for c in crossings(t, y, level) if c > (pr.t_cap - 0.1) * 1e-9
                  and (float(np.interp(c + 5e-12, t, y)) > level) == bool(pr.after)]
            t_end = (pr.t_last + REF_POST_NS) * 1e-9
            e = float(np.interp(t_end, t, y))
            settled = e > (1 - SETTLE) * vdd if pr.after else e < SETTLE * vdd
            if not cs or not settled:
                raise IrisError(f"{self.cell} {self.corner.name}: reference capture ({self.watched} "
                                f"{'rise' if pr.after else 'fall'}, data {CONS_HI:g} ns ahead) does not settle "
                                f"({e:.3f} V {REF_POST_NS:g} ns after the clock)")
            self.d_nom[pr.after] = float(cs[0] * 1e9 - pr.t_cap)


def flop_searches(cell, sub: Subckt, corner: Corner, tag: str) -> list:
    """Every search of one clocked cell: setup/hold of each data pin, both edges, over the
    static states of the other data pins; CLK high/low pulse over the captured value."""
    f = FLOPS[cell]
    bench = _Bench(cell, sub, corner, tag, watched_node(cell, sub), slave_node(cell, sub))
    out = []
    for pin in f["data"]:
        others = [p for p in f["data"] if p != pin]
        states = [(tuple((o, v) for o in others), None) for v in (0, 1)] if others else [((), None)]
        out += [make_search(cell, kind, pin, corner.name, CONS_LO, CONS_HI, CONS_RES, states, bench)
                for kind in KINDS]
    side0 = tuple((o, 0) for o in f["data"][1:])
    out += [make_search(cell, kind, f["clk"], corner.name, MPW_LO, MPW_HI, MPW_RES,
                        [(side0, c) for c in (0, 1)], bench) for kind in ("mpw_high", "mpw_low")]
    return out


def flop_results(searches) -> tuple[dict, dict]:
    """({(kind, data pin): ns}, {'high'/'low': ns}) of one cell's finished searches."""
    cons, mpw = {}, {}
    for s in searches:
        if s.result is None:
            raise IrisError(f"{s.what}: search not finished")
        if s.kind.startswith("mpw"):
            mpw[s.kind.split("_")[1]] = s.result
        else:
            cons[(s.kind, s.pin)] = s.result
    return cons, mpw


# ------------------------------------------------------------------ running them
def _packed(bench: _Bench, probes: list, name: str, window: Callable):
    """Jobs for ``probes`` of one cell, PROBES_PER_DECK to a deck, like window ends together:
    [(job, [(index into probes, copy k)])]."""
    order = sorted(range(len(probes)), key=lambda i: window(probes[i]))
    n_decks = -(-len(order) // PROBES_PER_DECK)
    out = []
    for g in range(n_decks):
        idx = order[g * len(order) // n_decks:(g + 1) * len(order) // n_decks]
        t_stop = max(window(probes[i]) for i in idx) + 0.02
        deck = bench.deck([probes[i] for i in idx], t_stop)
        out.append(((deck, bench.corner, f"{name}_{g}"), list(enumerate(idx))))
    return out


def bisect(searches, first_jobs=(), first_handlers=()):
    """Step every search to its result: a first batch of every cell's reference probes (d_nom),
    then one batch per round, every search's next probe in it; the first round's batch also
    runs ``first_jobs`` (dispatched to ``first_handlers``)."""
    benches = list(dict.fromkeys(s.bench for s in searches))
    jobs, handlers = [], []
    for b in benches:
        refs = b.references()
        name = f"lib_{b.tag}_{b.cell}_{b.corner.name}_cons_ref"
        for job, copies in _packed(b, refs, name, lambda pr: pr.t_last + REF_POST_NS):
            jobs.append(job)
            handlers.append(lambda v, b=b, refs=[refs[i] for _, i in copies]: b.read_references(v, refs))
    _dispatch(handlers, _run(jobs))
    jobs, handlers = list(first_jobs), list(first_handlers)
    rnd = 0
    while True:
        todo = [(s, j, i) for s in searches for j, i in s.next_points()]
        if not todo and not jobs:
            return
        reads = []
        for b in benches:
            mine = [(s, j, i) for s, j, i in todo if s.bench is b]
            if not mine:
                continue
            vdd = b.corner.vdd_v
            probes = [make_probe(b.cell, s.kind, s.pin, *s.states[j], s.x(i), vdd) for s, j, i in mine]
            name = f"lib_{b.tag}_{b.cell}_{b.corner.name}_cons_r{rnd}"
            for job, copies in _packed(b, probes, name, lambda pr: _window_end(pr, b.d_nom[pr.after])):
                jobs.append(job)
                reads.append((b, [(k, mine[i], probes[i]) for k, i in copies]))
        results = _run(jobs)
        _dispatch(handlers, results[:len(handlers)])
        for (b, copies), r in zip(reads, results[len(handlers):], strict=True):
            vec = r.vectors()
            for k, (s, j, i), pr in copies:
                t, y = b.wave(vec, k)
                s.record(j, i, captured(t, y, pr, b.d_nom[pr.after], b.corner.vdd_v))
        for s in searches:
            s.settle()
        jobs, handlers = [], []
        rnd += 1
