"""Independent benches of the sequential row cells (irb_samp_dff_1, irb_samp_dff_2 and the
clocked parts of irb_shield_1) and of the arcs the Liberty lacks (irb_glitch_1 RST->FLAG,
irb_tmon_1 EN->FOUT, irb_shield_1 RST falling -> ERR rising), with the delays (and the
glitch clear's transition and energy) of those arcs.

What each cell does is read from its CDL and Verilog (cells/<cell>/), nothing from the
characteriser iris_entropy.rowcells.liberty:

* irb_samp_dff_1/2: transmission-gate master/slave flop, master transparent while CLK=0;
  Q = !s1 = D sampled at the CLK rise (non-inverting).
* irb_shield_1: the same flop samples mis = SIN xor P; its slave output s2 (= mis sampled)
  sets the NOR latch ERR = !(RST + EB), EB = !(s2 + ERR): ERR rises on a CLK rise that
  samples a mismatch, RST=1 clears it, and a RST fall while s2=1 sets it again.
  ERR only ever rises on a clock edge, so a capture of mis=0 cannot be seen on a pin:
  the shield's constraints watch s2 itself, found in this check's own extraction by
  topology (ERR's NMOS pull-down other than RST's has gate EB; EB's NMOS pull-down other
  than ERR's has gate s2).

Pass/fail capture criterion (setup, hold and minimum pulse width alike): after the capture
edge (CLK rise, 50 % at t_cap) the flop's output (Q; s2 for the shield) has crossed 50 % VDD
towards the new value by t_cap + 1.1 x d_nom (its level there is interpolated), stays on that
side until the window's end (POST_DNOM x d_nom + POST_PAD_NS after the last edge of the
probe) and lies there within 10 % VDD of the new rail: "captured, and CLK->Q not degraded by
more than 10 %".  d_nom is the CLK->output delay of the same kind of probe with the data
set up RANGE_NS['setup'][1] ahead, one per output direction.

* setup_<edge> of a data pin: that pin makes a <edge> transition s before the capture
  edge; the constraint is the smallest s that passes.
* hold_<edge>: the pin holds the value to be captured (the flop held the other one) and
  makes a <edge> transition h after the capture edge (h < 0: before it); the smallest h
  that passes.
* mpw_high: a CLK high pulse of width w that captures a new value; mpw_low: a CLK low pulse
  of width w after a high phase of T_PRE_HIGH_NS, then the capturing rise.  The smallest w.
Offsets and widths are 50 %-to-50 %; every edge (data and clock) has a 20-80 % transition of
SLEW_NS.  A probe starts from DC with CLK low (the master follows the data) and the slave
node s1 (the gate of the output inverter's NMOS, found by topology) set to the old value by
an .ic, so no set-up clock cycle is simulated.  Each search is a bisection to RESOLUTION_NS;
all searches of a cell run together, one round at a time, PROBES_PER_DECK copies of the
cell per ngspice deck, the decks through deck.run_many.  A search that never failed (or
never passed) inside its range gives NaN with the reason in the text: a result at the
range's end is an error, not a value.  The worst side state is kept: the largest value over
the other data pin's static levels (shield) and over the captured value (pulse widths).

Delays, transitions and energies come from single-copy decks (deck.Deck, 2 ps steps) at the
first table point (clock slew 0.02 ns, load 0.001 pF on every output): CLK->Q rise and fall
(CLK->ERR, RST->ERR), the energy of those events and of clock edges that change nothing
(clock-pin energy): the VDD energy in a 1.4 ns window less that of an equally long quiet
window of the same deck (the leakage; its two halves must agree, so it is known settled).
Event energies are VDD energies (the load's share is left in; the caller's convention takes
it out); clock-pin energies have no output switching, so they are internal energies as they
stand.

Arcs the Liberty may lack (:func:`missing_arcs`): irb_shield_1 RST fall -> ERR rise with a
mismatch sampled (also given as a cell_rise entry, since the Liberty's RST arc is a 'clear'
arc whose presence alone would hide a missing rising table); irb_glitch_1 RST rise -> FLAG
fall, FLAG set first by an .ic on its latch node XB (FLAG = !XB), as a supply glitch leaves
it; irb_tmon_1 EN rise -> the first FOUT edge (the ring started, stopped, FOUT held, started).
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass, field, replace
from typing import Callable

from .. import sim, spec
from . import deck
from .deck import BenchError
from .entry import Entry

NS = 1e-9
SLEW_NS = 0.02          # every edge's 20-80 % transition: the tables' first index
LOAD_PF = 0.001         # every output's load: the tables' first index_2
# setup/hold/min pulse width: the output loaded with the second load index, the rule that
# puts the kit's own flop within 10 ps of its Liberty (libcheck.calibrate.CONSTRAINT_LOAD_INDEX)
CONSTRAINT_LOAD_PF = 0.01
DEGRADE = 0.10          # a capture passes while CLK->Q is at most 10 % over nominal
RESOLUTION_NS = 0.0025
SETTLE_FRAC = 0.10      # at the window's end the output lies within 10 % VDD of its rail

# probe timeline, ns.  Each probe starts from a DC state with the data at its old level,
# CLK low (master transparent) and the slave latch set to the old value by an initial
# condition, so no precondition clock edge is simulated; its own capture time follows from
# its offset (a probe lasts about as long as it needs).
T_EDGE_MIN_NS = 0.05    # the earliest edge (its ramp starts after t=0)
T_CAP_MIN_NS = 0.25     # the earliest capture edge
T_PRE_HIGH_NS = 0.5     # mpw_low: the precondition high phase (long next to any mpw_high)
T_PRE_HOLD_NS = 0.25    # mpw_low: data changes this long after the precondition edge
REF_POST_NS = 1.2       # reference probes: window after the last edge
POST_DNOM = 2.0         # other probes: window after the last edge, in d_nom ...
POST_PAD_NS = 0.1       # ... plus this
PROBE_TMAX_S = 10e-12   # irb_samp_dff_1 typ setup_fall/hold_rise/mpw_low: the same with 2 ps
# spans of 1.28 ns and 0.64 ns: 9 and 8 halvings reach 2.5 ps
RANGE_NS = {"setup": (-0.38, 0.90), "hold": (-0.90, 0.38), "mpw": (0.04, 0.68)}


# ====================================================================== the cells
@dataclass(frozen=True)
class FlopCell:
    """One clocked cell as its CDL and Verilog describe it."""

    name: str
    clock: str
    data: tuple[str, ...]
    sampled: Callable[[dict], int]    # the flop's D from the data pins' levels
    out: str                          # the output pin of the CLK arc
    outputs: tuple[str, ...]          # every output pin (each gets the load)
    reset: str | None = None          # active-high clear of the output latch


FLOPS = {
    "irb_samp_dff_1": FlopCell("irb_samp_dff_1", "CLK", ("D",), lambda lv: lv["D"], "Q", ("Q",)),
    "irb_samp_dff_2": FlopCell("irb_samp_dff_2", "CLK", ("D",), lambda lv: lv["D"], "Q", ("Q",)),
    "irb_shield_1": FlopCell("irb_shield_1", "CLK", ("SIN", "P"), lambda lv: lv["SIN"] ^ lv["P"], "ERR",
                             ("ERR", "SOUT"), reset="RST"),
}
MISSING = ("irb_glitch_1", "irb_tmon_1", "irb_shield_1")


def flop(cell: str) -> FlopCell:
    if cell not in FLOPS:
        raise BenchError(f"libcheck.seq: {cell!r} is not a sequential cell of this check "
                         f"(have {', '.join(FLOPS)})")
    return FLOPS[cell]


@functools.lru_cache(maxsize=None)
def _mos(cell: str) -> tuple[tuple[str, str, str, str], ...]:
    """(drain, gate, source, model) of every MOS in this check's extraction."""
    out = []
    for line in deck.extracted(cell).read_text().splitlines():
        tok = line.split()
        if tok and tok[0][:1].upper() == "X" and len(tok) >= 6 and "mos" in tok[5].lower():
            out.append((tok[1], tok[2], tok[3], tok[5].lower()))
    return tuple(out)


def _nmos_pulldown_gate(cell: str, net: str, not_gate: str) -> str:
    """The gate of the one NMOS from ``net`` to VSS whose gate is not ``not_gate``."""
    gates = {g for d, g, s, m in _mos(cell) if "nmos" in m and {d, s} == {net, "VSS"} and g != not_gate}
    if len(gates) != 1:
        raise BenchError(f"{cell}: expected one NMOS pull-down of {net} besides gate {not_gate} in "
                         f"{deck.extracted(cell)}, found {sorted(gates) or 'none'}")
    return gates.pop()


def watched_node(cell: str) -> str:
    """The node whose capture the constraints judge: Q, or the shield's s2 (internal)."""
    fc = flop(cell)
    if fc.reset is None:
        return fc.out
    eb = _nmos_pulldown_gate(cell, fc.out, fc.reset)
    return _nmos_pulldown_gate(cell, eb, fc.out)


# ====================================================================== waveforms
def waves_text(waves: dict, vdd: float) -> dict:
    """{pin: (start level, [50 % times in ns])} -> Deck drive values (level or PWL)."""
    return {p: (pwl_ns(lv, ts, vdd) if ts else lv) for p, (lv, ts) in waves.items()}


def pwl_ns(start: int, times_ns: list[float], vdd: float) -> str:
    return deck.pwl(start, [(t * NS, SLEW_NS) for t in times_ns], vdd)


@dataclass
class Search:
    """One bisection: a constraint kind at one data pin (or the clock) in one side state."""

    kind: str                     # setup_rise ... hold_fall, mpw_high, mpw_low
    pin: str                      # the data pin; the clock for mpw
    side: tuple = ()              # ((pin, level), ...) the other data pins, static
    capture: int | None = None    # mpw: the value the pulse captures
    lo_ns: float = math.nan       # fails (assumed: see failed_once)
    hi_ns: float = math.nan       # passes (assumed: see passed_once)
    d_nom_ns: float = math.nan
    failed_once: bool = False     # a probe inside the range failed (else: range end)
    passed_once: bool = False     # a probe inside the range passed (else: range end)

    def __post_init__(self):
        if math.isnan(self.lo_ns):
            self.lo_ns, self.hi_ns = RANGE_NS[self.kind.split("_")[0]]
        self.range_ns = (self.lo_ns, self.hi_ns)

    @property
    def state(self) -> str:
        parts = [f"{p}={v}" for p, v in self.side]
        if self.capture is not None:
            parts.append(f"captures {self.capture}")
        return ", ".join(parts)


@dataclass(frozen=True)
class Probe:
    """One probe: input waves {pin: (start level, [50 % times ns])}, the slave node's initial
    level (the old value), the old and new value of the flop, the capture edge and the last
    edge that could still disturb it (ns)."""

    waves: dict
    slave_ic: int
    before: int
    after: int
    t_cap_ns: float
    t_last_ns: float


def earliest_capture_ns(s: Search, x_ns: float) -> float:
    """The earliest capture edge at which every edge of the probe falls after T_EDGE_MIN_NS
    (and, for mpw_low, after a precondition high phase of T_PRE_HIGH_NS)."""
    if s.kind.startswith("setup"):
        return max(T_CAP_MIN_NS, T_EDGE_MIN_NS + x_ns)
    if s.kind.startswith("hold"):
        return max(T_CAP_MIN_NS, T_EDGE_MIN_NS - x_ns)
    if s.kind == "mpw_high":
        return T_CAP_MIN_NS
    return T_EDGE_MIN_NS + T_PRE_HIGH_NS + x_ns


def probe(fc: FlopCell, s: Search, x_ns: float, t_cap_ns: float | None = None) -> Probe:
    """The probe of search ``s`` at offset/width ``x_ns``, capture edge at ``t_cap_ns`` (at the
    earliest possible when None; probes in one deck share it, so their clock edges share
    time points)."""
    t_cap = max(t_cap_ns or 0.0, earliest_capture_ns(s, x_ns))
    side = {p: v for p, v in s.side}
    waves = {p: (v, []) for p, v in side.items()}
    edge = s.kind.split("_")[1]
    pin = s.pin if not s.kind.startswith("mpw") else fc.data[0]
    if s.kind.startswith("setup"):
        old = 0 if edge == "rise" else 1
        new = 1 - old
        waves[pin] = (old, [t_cap - x_ns])
        clk = [t_cap]
        t_last = max(t_cap, t_cap - x_ns)
    elif s.kind.startswith("hold"):
        # the late edge leaves the captured level: a rising late edge means 0 is captured;
        # the flop held the other level before (so the capture moves its output)
        new = 0 if edge == "rise" else 1
        old = 1 - new
        waves[pin] = (new, [t_cap + x_ns])
        clk = [t_cap]
        t_last = max(t_cap, t_cap + x_ns)
    else:
        # the data level that makes the flop's D the opposite of the value to capture
        old = next(v for v in (0, 1) if fc.sampled({**side, pin: v}) != s.capture)
        new = 1 - old
        if s.kind == "mpw_high":
            waves[pin] = (new, [])
            clk = [t_cap, t_cap + x_ns]
            t_last = t_cap + x_ns
        else:
            # a precondition rise takes the old value, the data changes while CLK is high,
            # then the low pulse of width x and the capturing rise
            waves[pin] = (old, [T_EDGE_MIN_NS + T_PRE_HOLD_NS])
            clk = [T_EDGE_MIN_NS, t_cap - x_ns, t_cap]
            t_last = t_cap
    waves[fc.clock] = (0, clk)
    if fc.reset:
        waves[fc.reset] = (1, [T_EDGE_MIN_NS])    # ERR cleared at DC, then follows the old sample
    before, after = fc.sampled({**side, pin: old}), fc.sampled({**side, pin: new})
    return Probe(waves, 1 - before, before, after, t_cap, t_last)


# ====================================================================== multi-copy deck
@dataclass
class ProbeBench:
    """Several copies of one cell in one deck.  Copy k's pins are nodes ``<pin>_<k>``; VDD
    and VSS are shared (ideal sources, so the copies do not interact)."""

    cell: str
    vdd: float
    drives: list[dict] = field(default_factory=list)
    outputs: tuple[str, ...] = ()
    load_pf: float = CONSTRAINT_LOAD_PF
    tstop_s: float = 1e-9
    tmax_s: float = PROBE_TMAX_S
    meas: list[str] = field(default_factory=list)

    def text(self) -> str:
        lines = [f".include {deck.extracted(self.cell)}", "VSS VSS 0 0", f"VDD VDD 0 {self.vdd:g}"]
        for k, drive in enumerate(self.drives):
            conn = []
            for p in deck.pins(self.cell):
                if p in ("VDD", "VSS"):
                    conn.append(p)
                    continue
                node = f"{p}_{k}"
                conn.append(node)
                if p in drive:
                    d = drive[p]
                    lines.append(f"V{node} {node} 0 {d if isinstance(d, str) else f'{d * self.vdd:g}'}")
                elif p in self.outputs:
                    lines.append(f"CL{node} {node} 0 {self.load_pf:g}p")
                else:
                    raise BenchError(f"{self.cell}: pin {p} is neither driven nor a listed output")
            lines.append(f"XDUT{k} {' '.join(conn)} {self.cell}")
        lines.append(f".tran {self.tmax_s:.3e} {self.tstop_s:.4e} 0 {self.tmax_s:.3e}")
        return "\n".join(lines + self.meas) + "\n"


def slave_node(cell: str) -> str:
    """The slave latch node s1 whose inverse is the watched node (the gate of its NMOS pull-down)."""
    return _nmos_pulldown_gate(cell, watched_node(cell), "")


def _inner(cell: str, k: int, node: str) -> str:
    return f"{node}_{k}" if node in deck.pins(cell) else f"xdut{k}.{node}"


PROBES_PER_DECK = 4    # one ngspice start (~0.4 s of model loading) per 4 probes: cheapest (3-5 measured)


def run_probes(cell: str, corner: spec.RowCorner, tag: str, jobs: list[tuple[Search, float, Callable]]
               ) -> list[tuple[Probe, dict]]:
    """Run jobs (search, offset ns, meas) spread over decks (probes of like capture time
    together, sharing it).  ``meas(probe, k, obs, clk)`` gives (a probe's .meas lines with
    names ending in _<k>, its window end in ns).  Each job's probe and measures (suffix off)."""
    fc = flop(cell)
    vdd = corner.vdd_v
    n = len(jobs)
    n_decks = max(1, math.ceil(n / PROBES_PER_DECK))     # run_many runs them core by core
    order = sorted(range(n), key=lambda i: earliest_capture_ns(jobs[i][0], jobs[i][1]))
    groups = [order[g * n // n_decks:(g + 1) * n // n_decks] for g in range(n_decks)]
    benches, probes = [], [None] * n
    for gi, idx in enumerate(groups):
        t_cap = max(earliest_capture_ns(jobs[i][0], jobs[i][1]) for i in idx)
        b = ProbeBench(cell, vdd, outputs=fc.outputs, tmax_s=PROBE_TMAX_S)
        t_stop = 0.0
        for k, i in enumerate(idx):
            s, x, meas = jobs[i]
            pr = probes[i] = probe(fc, s, x, t_cap)
            b.drives.append(waves_text(pr.waves, vdd))
            b.meas.append(f".ic v({_inner(cell, k, slave_node(cell))})={pr.slave_ic * vdd:g}")
            lines, t_end = meas(pr, k, _inner(cell, k, watched_node(cell)), f"{fc.clock}_{k}")
            b.meas += lines
            t_stop = max(t_stop, t_end)
        b.tstop_s = (t_stop + 0.05) * NS      # past the last measure (FIND AT the stop time fails)
        benches.append((b, f"seq/{cell}/{tag}_{gi}"))
    try:
        results = deck.run_many(benches, corner)
    except sim.SimError as exc:
        raise BenchError(f"{cell} [{corner.name}] probe round {tag}: {exc}") from None
    out: list = [None] * n
    for idx, res in zip(groups, results):
        for k, i in enumerate(idx):
            suf = f"_{k}"
            out[i] = (probes[i], {key[:-len(suf)]: v for key, v in res.items() if key.endswith(suf)})
    return out


# ====================================================================== the searches
def searches(cell: str) -> list[Search]:
    """Every search of a cell: setup/hold of each data pin for both edges in each static
    state of the other data pins; mpw high/low capturing 0 and 1."""
    fc = flop(cell)
    out = []
    for pin in fc.data:
        others = [p for p in fc.data if p != pin]
        sides = [()] if not others else [tuple((o, v) for o in others) for v in (0, 1)]
        for kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
            out += [Search(kind, pin, side) for side in sides]
    side0 = tuple((o, 0) for o in fc.data[1:])
    for kind in ("mpw_high", "mpw_low"):
        out += [Search(kind, fc.clock, side0, capture=c) for c in (0, 1)]
    return out


def _meas_ref(vdd: float):
    """Reference probe: the CLK->output delay and the end level, REF_POST_NS after the last edge."""
    def lines(pr: Probe, k, obs, clk):
        td = (pr.t_cap_ns - 0.1) * NS
        t_end = pr.t_last_ns + REF_POST_NS
        return [deck.meas_delay(f"d_{k}", clk, True, obs, pr.after == 1, vdd, td),
                deck.meas_at(f"e_{k}", obs, t_end * NS)], t_end
    return lines


def _meas_probe(vdd: float, d_nom_ns: float):
    """Bisection probe: the level at the deadline, the extreme after it and the end level
    (measures that always find a value)."""
    def lines(pr: Probe, k, obs, clk):
        deadline = (pr.t_cap_ns + (1 + DEGRADE) * d_nom_ns) * NS
        t_end = pr.t_last_ns + POST_DNOM * d_nom_ns + POST_PAD_NS
        ext = "MIN" if pr.after == 1 else "MAX"
        # the level AT the deadline is interpolated; MIN/MAX only sees time points inside
        # the interval, which with a long step would start well past the deadline
        return [deck.meas_at(f"a_{k}", obs, deadline),
                f".meas tran x_{k} {ext} v({obs}) FROM={deadline:.4e} TO={t_end * NS:.4e}",
                deck.meas_at(f"e_{k}", obs, t_end * NS)], t_end
    return lines


def passes(vdd: float, rise: bool, m: dict) -> bool:
    """The capture criterion on a probe's measures (a: the level at the deadline, x: the
    extreme after it, e: the level at the window's end)."""
    half = 0.5 * vdd
    if rise:
        return min(m["a"], m["x"]) > half and m["e"] > (1 - SETTLE_FRAC) * vdd
    return max(m["a"], m["x"]) < half and m["e"] < SETTLE_FRAC * vdd


def bisect_rounds(span_ns: float, resolution_ns: float = RESOLUTION_NS) -> int:
    """Halvings that bring a bracket of span_ns to resolution_ns or less."""
    return max(0, math.ceil(math.log2(span_ns / resolution_ns)))


def reference_searches(cell: str) -> dict[int, Search]:
    """Per direction of the flop's output (1 rise, 0 fall): a setup probe with the data long
    settled (the top of the setup range), whose CLK->output delay is d_nom."""
    fc = flop(cell)
    side = tuple((o, 0) for o in fc.data[1:])
    out = {}
    for kind in ("setup_rise", "setup_fall"):
        s = Search(kind, fc.data[0], side)
        out[probe(fc, s, s.hi_ns).after] = s
    return out


def run_searches(cell: str, corner: spec.RowCorner, todo: list[Search]) -> list[Search]:
    """Reference round (d_nom of each output direction), then bisection rounds, all searches
    together."""
    fc = flop(cell)
    vdd = corner.vdd_v
    for s in todo:
        pr = probe(fc, s, s.hi_ns)
        if pr.before == pr.after:
            raise BenchError(f"{cell}: {s.kind} {s.pin} ({s.state}) changes nothing")
    refs = reference_searches(cell)
    d_nom = {}
    for (after, s), (pr, m) in zip(refs.items(), run_probes(cell, corner, "ref", [(s, s.hi_ns, _meas_ref(vdd))
                                                                                 for s in refs.values()])):
        end_ok = m["e"] > (1 - SETTLE_FRAC) * vdd if after else m["e"] < SETTLE_FRAC * vdd
        if not end_ok:
            raise BenchError(f"{cell} [{corner.name}] reference capture ({s.kind} {s.pin}, data {s.hi_ns:g} ns "
                             f"ahead) ends at {m['e']:.3f} V")
        d_nom[after] = m["d"] / NS
    for s in todo:
        s.d_nom_ns = d_nom[probe(fc, s, s.hi_ns).after]
    for r in range(max(bisect_rounds(s.hi_ns - s.lo_ns) for s in todo)):
        active = [s for s in todo if s.hi_ns - s.lo_ns > RESOLUTION_NS]
        if not active:
            break
        jobs = [(s, 0.5 * (s.lo_ns + s.hi_ns), _meas_probe(vdd, s.d_nom_ns)) for s in active]
        res = run_probes(cell, corner, f"r{r}", jobs)
        for (s, mid, _), (pr, m) in zip(jobs, res):
            if passes(vdd, pr.after == 1, m):
                s.hi_ns = mid
                s.passed_once = True
            else:
                s.lo_ns = mid
                s.failed_once = True
    return todo


def constraint_entries(cell: str, corner: spec.RowCorner, done: list[Search]) -> list[Entry]:
    """One Entry per (kind, pin): the largest value over the side states; NaN (with the
    reason in the text) when a search ended at its range's end."""
    fc = flop(cell)
    keys = list(dict.fromkeys((s.kind, s.pin) for s in done))
    out = []
    for kind, pin in keys:
        group = [s for s in done if (s.kind, s.pin) == (kind, pin)]
        notes = []
        for s in group:
            if not s.failed_once:
                notes.append(f"{s.state or 'only state'}: passed down to the range's lower end {s.range_ns[0]:g} ns")
            if not s.passed_once:
                notes.append(f"{s.state or 'only state'}: failed up to the range's upper end {s.range_ns[1]:g} ns")
        worst = max(group, key=lambda s: s.hi_ns)
        every = "; ".join(f"{s.state or '-'}: {s.hi_ns:.4f}" for s in group)
        text = (f"bisection to {RESOLUTION_NS * 1e3:g} ps, data/clock slew {SLEW_NS:g} ns, watched "
                f"{watched_node(cell)}; criterion: captured, CLK->{watched_node(cell)} <= {1 + DEGRADE:g} x d_nom "
                f"({worst.d_nom_ns:.4f} ns); per state ns: {every}")
        value = worst.hi_ns
        if notes:
            value = math.nan
            text = "RANGE END (an error, not a value): " + "; ".join(notes) + ". " + text
        related = None if kind.startswith("mpw") else fc.clock
        out.append(Entry(cell, corner.name, kind, pin, related, None, None, value, text, worst.state))
    return out


# ====================================================================== delay and energy decks
def _window(t_ns: float) -> tuple[float, float]:
    """An event's energy window: 0.1 ns before its 50 % point to 1.3 ns after (the slow
    corner's CLK->ERR, 0.63 ns plus its 0.12 ns transition, is well inside)."""
    return (t_ns - 0.1) * NS, (t_ns + 1.3) * NS


GAP_NS = 1.6                 # between events: each settles inside its own window
QUIET_NS = (2.6, 4.0)        # as long as an event's window; 1.6 ns after the last set-up edge
QUIET_SETTLED_PJ = 5e-4      # its two halves may differ by this much (else it is not quiet)
T_EV0_NS = 4.2               # the first measured event


def _event_deck(cell: str, vdd: float, waves: dict, events: dict, meas: list[str], tstop_ns: float) -> deck.Deck:
    """A single-copy deck; ``events`` {name: 50 % time ns} get a charge window each, and the
    quiet window (both halves: to show it is quiet) one."""
    lines = list(meas)
    q0, q1 = QUIET_NS
    mid = 0.5 * (q0 + q1)
    lines += [deck.meas_charge("q_quiet", q0 * NS, q1 * NS), deck.meas_charge("q_quiet_a", q0 * NS, mid * NS),
              deck.meas_charge("q_quiet_b", mid * NS, q1 * NS)]
    for name, t in events.items():
        lines.append(deck.meas_charge(f"q_{name}", *_window(t)))
        w0, w1 = _window(t)   # the charge into the event's input pin (the kit's energy split needs it)
        lines.append(f".meas tran qi_{name} INTEG par('-i(V{_event_pin(name)})') FROM={w0:.4e} TO={w1:.4e}")
    return deck.Deck(cell, vdd, waves_text(waves, vdd), LOAD_PF, flop(cell).outputs, tstop_ns * NS, 2e-12, lines)


def _event_pin(name: str) -> str:
    """The input pin whose edge makes the event (reset events are named rst_*)."""
    return "RST" if name.startswith("rst") else "CLK"


def _energy_pj(m: dict, name: str, vdd: float, outputs: tuple = ()) -> float:
    """Internal energy of an event (libcheck.calibrate.internal_energy_pj, the convention
    calibrated on the kit's cells): the energy from VDD in the event's window less the
    leakage charge of an equal quiet window, less C V^2 of each rising output, plus half
    the input pin's charge times VDD."""
    from .calibrate import internal_energy_pj

    e_vdd = (m[f"q_{name}"] - m["q_quiet"]) * vdd * 1e12
    return internal_energy_pj(e_vdd, outputs, LOAD_PF, vdd, q_in_pc=m[f"qi_{name}"] * 1e12)


def _quiet_meas(out: str, ev: dict) -> list[str]:
    """The output's extremes in the windows of clock edges that must change nothing."""
    lines = []
    for name, t in ev.items():
        if name.startswith("clk"):
            w0, w1 = _window(t)
            lines += [f".meas tran qlo_{name} MIN v({out}) FROM={w0:.4e} TO={w1:.4e}",
                      f".meas tran qhi_{name} MAX v({out}) FROM={w0:.4e} TO={w1:.4e}"]
    return lines


def _dff_deck(cell: str, vdd: float) -> deck.Deck:
    """Set-up: CLK rise 0.1 (Q=0), fall 0.7, D rise 1.0.  Then, GAP_NS apart from T_EV0_NS:
    CLK rise (Q rises), fall and rise with D=Q=1, fall (then D falls), rise (Q falls), fall and
    rise with D=Q=0."""
    t = [T_EV0_NS + k * GAP_NS for k in range(7)]
    waves = {"CLK": (0, [0.1, 0.7] + t), "D": (0, [1.0, t[3] + 0.5])}
    ev = {"q_rise": t[0], "clk_fall_1": t[1], "clk_rise_1": t[2], "q_fall": t[4], "clk_fall_0": t[5],
          "clk_rise_0": t[6]}
    meas = [deck.meas_delay("cr", "CLK", True, "Q", True, vdd, (t[0] - 0.1) * NS),
            deck.meas_transition("rt", "Q", True, vdd, (t[0] - 0.1) * NS),
            deck.meas_delay("cf", "CLK", True, "Q", False, vdd, (t[4] - 0.1) * NS),
            deck.meas_transition("ft", "Q", False, vdd, (t[4] - 0.1) * NS)]
    return _event_deck(cell, vdd, waves, ev, meas + _quiet_meas("Q", ev), t[6] + 1.35)


def _shield_deck(cell: str, vdd: float, via: str) -> deck.Deck:
    """Set-up: CLK rise 0.1 (samples mis=0), RST falls 0.6 (ERR=0), CLK falls 0.7, ``via``
    (SIN or P) rises at 1.0 (mismatch).  Then GAP_NS apart from T_EV0_NS:
    via=SIN: CLK rise (ERR rises), CLK fall and rise with mis = s2 = 1, RST rise (clear, s2=1),
    RST fall (ERR rises again: s2=1).
    via=P: CLK rise (ERR rises), CLK fall (then P falls: mis=0), CLK rise (samples mis=0, ERR
    stays 1), RST rise (clear, s2=0), RST fall (nothing), CLK fall and rise with mis = s2 = 0."""
    t = [T_EV0_NS + k * GAP_NS for k in range(7)]
    if via == "SIN":
        waves = {"CLK": (0, [0.1, 0.7, t[0], t[1], t[2]]), "SIN": (0, [1.0]), "P": (0, []),
                 "RST": (1, [0.6, t[3], t[4]])}
        ev = {"err_rise": t[0], "clk_fall_1": t[1], "clk_rise_1": t[2], "rst_rise": t[3], "rst_fall": t[4]}
        tstop = t[4] + 1.35
    else:
        waves = {"CLK": (0, [0.1, 0.7, t[0], t[1], t[2], t[5], t[6]]), "SIN": (0, []), "P": (0, [1.0, t[1] + 0.4]),
                 "RST": (1, [0.6, t[3], t[4]])}
        ev = {"err_rise": t[0], "rst_rise": t[3], "rst_fall": t[4], "clk_fall_0": t[5], "clk_rise_0": t[6]}
        tstop = t[6] + 1.35
    meas = [deck.meas_delay("cr", "CLK", True, "ERR", True, vdd, (t[0] - 0.1) * NS),
            deck.meas_transition("rt", "ERR", True, vdd, (t[0] - 0.1) * NS),
            deck.meas_delay("cf_rst", "RST", True, "ERR", False, vdd, (t[3] - 0.1) * NS),
            deck.meas_transition("ft_rst", "ERR", False, vdd, (t[3] - 0.1) * NS),
            deck.meas_at("err_pre", "ERR", (t[0] - 0.1) * NS), deck.meas_at("err_keep", "ERR", (t[3] - 0.1) * NS),
            deck.meas_at("err_rstfall", "ERR", (t[4] + 1.3) * NS)]
    if via == "SIN":
        meas += [deck.meas_delay("rr_rst", "RST", False, "ERR", True, vdd, (t[4] - 0.1) * NS),
                 deck.meas_transition("rrt_rst", "ERR", True, vdd, (t[4] - 0.1) * NS)]
    return _event_deck(cell, vdd, waves, ev, meas + _quiet_meas("ERR", ev), tstop)


def event_decks(cell: str, vdd: float) -> list[tuple[str, deck.Deck]]:
    if cell == "irb_shield_1":
        return [("SIN", _shield_deck(cell, vdd, "SIN")), ("P", _shield_deck(cell, vdd, "P"))]
    return [("D", _dff_deck(cell, vdd))]


_EVENT_CACHE: dict = {}


def _event_results(cell: str, corner: spec.RowCorner) -> dict[str, dict]:
    key = (cell, corner)
    if key not in _EVENT_CACHE:
        decks = event_decks(cell, corner.vdd_v)
        try:
            res = deck.run_many([(d, f"seq/{cell}/events_{tag}") for tag, d in decks], corner)
        except sim.SimError as exc:
            raise BenchError(f"{cell} [{corner.name}] event bench: {exc}") from None
        _EVENT_CACHE[key] = {tag: r for (tag, _), r in zip(decks, res)}
    return _EVENT_CACHE[key]


def _check_quiet(cell: str, corner: spec.RowCorner, m: dict, names: list[str]) -> None:
    """The output must not move on a clock edge that changes nothing, and the quiet window
    must be quiet (its halves alike), else the bench is wrong."""
    vdd = corner.vdd_v
    diff_pj = abs(m["q_quiet_a"] - m["q_quiet_b"]) * vdd * 1e12
    if diff_pj > QUIET_SETTLED_PJ:
        raise BenchError(f"{cell} [{corner.name}]: the quiet window {QUIET_NS} ns is not quiet (its halves "
                         f"differ by {diff_pj:.2g} pJ)")
    for n in names:
        lo, hi = m[f"qlo_{n}"], m[f"qhi_{n}"]
        if hi - lo > 0.2 * vdd:
            raise BenchError(f"{cell} [{corner.name}]: output moved {hi - lo:.3f} V on the clock edge {n} "
                             "that should change nothing")


def delay_power_entries(cell: str, corner: spec.RowCorner) -> list[Entry]:
    fc = flop(cell)
    vdd = corner.vdd_v
    res = _event_results(cell, corner)
    c, pt = corner.name, dict(slew_ns=SLEW_NS, load_pf=LOAD_PF)
    load_txt = f"load {LOAD_PF:g} pF on {', '.join(fc.outputs)}"
    out: list[Entry] = []

    def worst(kind, pin, related, vals):   # vals: [(ns, state)]
        v, st = max(vals)
        every = "; ".join(f"{s}: {x:.5f}" for x, s in vals)
        out.append(Entry(cell, c, kind, pin, related, value=v, state=st, text=f"per state ns: {every}", **pt))

    def energy(kind, pin, outputs, vals, what):   # vals: [(pJ, state)]
        v, st = max(vals)
        every = "; ".join(f"{s}: {x:.5f}" for x, s in vals)
        out.append(Entry(cell, c, kind, pin, None, value=v, state=st, outputs=outputs,
                         text=f"{what}; internal energy (E from VDD in the window less a quiet window's leakage, "
                              f"less C V^2 per rising output, plus Q_in V / 2), pJ per state: "
                              f"{every}; {load_txt}", **pt))

    if fc.reset is None:
        m = res["D"]
        _check_quiet(cell, corner, m, ["clk_fall_1", "clk_rise_1", "clk_fall_0", "clk_rise_0"])
        st = "D long settled"
        worst("cell_rise", "Q", "CLK", [(m["cr"] / NS, st)])
        worst("rise_transition", "Q", "CLK", [(m["rt"] / NS, st)])
        worst("cell_fall", "Q", "CLK", [(m["cf"] / NS, st)])
        worst("fall_transition", "Q", "CLK", [(m["ft"] / NS, st)])
        # both edges were measured above (a missing one fails the deck): Q follows D either way
        out.append(Entry(cell, c, "timing_sense", "Q", "CLK", value=1.0, text="non_unate",
                         state="CLK rise gives Q rise (D=1) and Q fall (D=0)", **pt))
        energy("event_energy", "CLK", (("Q", "rise"),), [(_energy_pj(m, "q_rise", vdd, (("Q", "rise"),)),
                                                           "D=1, Q 0->1")], "CLK rise, Q rises")
        energy("event_energy", "CLK", (("Q", "fall"),), [(_energy_pj(m, "q_fall", vdd, (("Q", "fall"),)),
                                                           "D=0, Q 1->0")], "CLK rise, Q falls")
        energy("clock_rise_power", "CLK", (), [(_energy_pj(m, "clk_rise_1", vdd), "D=Q=1"),
                                               (_energy_pj(m, "clk_rise_0", vdd), "D=Q=0")],
               "CLK rise, Q unchanged")
        energy("clock_fall_power", "CLK", (), [(_energy_pj(m, "clk_fall_1", vdd), "D=Q=1"),
                                               (_energy_pj(m, "clk_fall_0", vdd), "D=Q=0")],
               "CLK fall, Q unchanged")
        return out

    a, b = res["SIN"], res["P"]
    _check_quiet(cell, corner, a, ["clk_fall_1", "clk_rise_1"])
    _check_quiet(cell, corner, b, ["clk_fall_0", "clk_rise_0"])
    for m, n in ((a, "SIN"), (b, "P")):
        if m["err_pre"] > SETTLE_FRAC * vdd:
            raise BenchError(f"{cell} [{corner.name}]: ERR {m['err_pre']:.3f} V before the mismatch capture "
                             f"(deck via {n}): not cleared")
    sa, sb = "SIN=1 P=0 (mismatch sampled)", "SIN=0 P=1 (mismatch sampled)"
    worst("cell_rise", "ERR", "CLK", [(a["cr"] / NS, sa), (b["cr"] / NS, sb)])
    worst("rise_transition", "ERR", "CLK", [(a["rt"] / NS, sa), (b["rt"] / NS, sb)])
    ra, rb = "RST rise, sampled mis=1", "RST rise, sampled mis=0"
    worst("cell_fall", "ERR", "RST", [(a["cf_rst"] / NS, ra), (b["cf_rst"] / NS, rb)])
    worst("fall_transition", "ERR", "RST", [(a["ft_rst"] / NS, ra), (b["ft_rst"] / NS, rb)])
    # deck via P: the CLK rise that samples mis=0 (s2 falls) must leave ERR high
    sense_clk = "positive_unate" if b["err_keep"] > (1 - SETTLE_FRAC) * vdd else "non_unate"
    out.append(Entry(cell, c, "timing_sense", "ERR", "CLK", value=1.0, text=sense_clk,
                     state=f"CLK rise raises ERR on a sampled mismatch; sampling mis=0 leaves it "
                           f"(ERR {b['err_keep']:.3f} V)", **pt))
    sense_rst = "negative_unate" if b["err_rstfall"] < SETTLE_FRAC * vdd else "non_unate"
    out.append(Entry(cell, c, "timing_sense", "ERR", "RST", value=1.0, text=sense_rst,
                     state="RST rise lowers ERR; RST fall raises it when mis=1 is sampled, leaves it low "
                           f"when mis=0 (ERR {b['err_rstfall']:.3f} V)", **pt))
    up, down = (("ERR", "rise"),), (("ERR", "fall"),)
    energy("event_energy", "CLK", up, [(_energy_pj(a, "err_rise", vdd, up), sa), (_energy_pj(b, "err_rise", vdd, up), sb)],
           "CLK rise, ERR rises")
    energy("event_energy", "RST", down, [(_energy_pj(a, "rst_rise", vdd, down), ra),
                                         (_energy_pj(b, "rst_rise", vdd, down), rb)], "RST rise, ERR falls")
    energy("clock_rise_power", "CLK", (), [(_energy_pj(a, "clk_rise_1", vdd), "mis=s2=1, ERR=1"),
                                           (_energy_pj(b, "clk_rise_0", vdd), "mis=s2=0, ERR=0")],
           "CLK rise, sampled value unchanged")
    energy("clock_fall_power", "CLK", (), [(_energy_pj(a, "clk_fall_1", vdd), "mis=s2=1, ERR=1"),
                                           (_energy_pj(b, "clk_fall_0", vdd), "mis=s2=0, ERR=0")],
           "CLK fall, sampled value unchanged")
    return out


# ====================================================================== the API
def measure(cell: str, corner: spec.RowCorner) -> list[Entry]:
    """Every sequential entry of ``cell`` at ``corner``: CLK->out (and RST->ERR) delay,
    transition, sense and energy, clock-pin energy, setup/hold of each data pin for both
    data edges, min pulse width high/low of the clock."""
    flop(cell)
    entries = delay_power_entries(cell, corner)
    done = run_searches(cell, corner, searches(cell))
    return entries + constraint_entries(cell, corner, done)


def missing_arcs(cell: str, corner: spec.RowCorner) -> list[Entry]:
    """Arcs the cell has whether or not the Liberty lists them (see the module docstring)."""
    if cell not in MISSING:
        raise BenchError(f"libcheck.seq.missing_arcs: no bench for {cell!r} (have {', '.join(MISSING)})")
    if cell == "irb_shield_1":
        return _shield_release(corner)
    if cell == "irb_glitch_1":
        return _glitch_clear(corner)
    return _tmon_enable(corner)


def _shield_release(corner: spec.RowCorner) -> list[Entry]:
    cell, vdd = "irb_shield_1", corner.vdd_v
    m = _event_results(cell, corner)["SIN"]
    d, t = m["rr_rst"] / NS, m["rrt_rst"] / NS
    risen = m["err_rstfall"] > (1 - SETTLE_FRAC) * vdd
    seen = (f"RST fall with mis=1 sampled (SIN=1 P=0): ERR rises {d:.4f} ns after RST (50-50 %), transition "
            f"{t:.4f} ns, {m['err_rstfall']:.3f} V 1.3 ns later")
    st = "SIN=1 P=0, s2=1"
    return [Entry(cell, corner.name, "arc_exists", "ERR", "RST", SLEW_NS, LOAD_PF, 1.0 if risen else 0.0,
                  seen + "; a Liberty 'clear' arc describes only the falling ERR", st),
            Entry(cell, corner.name, "cell_rise", "ERR", "RST", SLEW_NS, LOAD_PF, d, seen, st)]


def _robust_then_timed(d0: deck.Deck, timed: list[str], corner: spec.RowCorner, name: str) -> tuple[dict, bool]:
    """Run the deck with the timed measures (which fail when the output never moves); if
    that fails, run it without them: (measures, whether the timed ones are in)."""
    try:
        return deck.run(replace(d0, meas=d0.meas + timed), corner, name), True
    except sim.SimError:
        try:
            return deck.run(d0, corner, f"{name}_untimed"), False
        except sim.SimError as exc:
            raise BenchError(f"{d0.cell} [{corner.name}]: {exc}") from None


def _glitch_clear(corner: spec.RowCorner) -> list[Entry]:
    """FLAG set by an initial condition on the latch node XB (FLAG = !XB: the gate of FLAG's
    NMOS pull-down), as a supply glitch leaves it; then RST rises at 1 ns."""
    cell, vdd = "irb_glitch_1", corner.vdd_v
    xb = _nmos_pulldown_gate(cell, "FLAG", "")
    # the event's energy: VDD charge over 0.9-2.3 ns less an equally long quiet window after
    # it (the sensor's bias current), the RST source's charge over the same window
    meas = [f".ic v(xdut.{xb})=0", deck.meas_at("f_pre", "FLAG", 0.95 * NS), deck.meas_at("f_end", "FLAG", 2.9 * NS),
            f".meas tran f_min MIN v(FLAG) FROM={1.0 * NS:.4e} TO={2.95 * NS:.4e}",
            deck.meas_charge("q_ev", 0.9 * NS, 2.3 * NS), deck.meas_charge("q_quiet", 2.35 * NS, 3.75 * NS),
            f".meas tran qi_ev INTEG par('-i(VRST)') FROM={0.9 * NS:.4e} TO={2.3 * NS:.4e}"]
    d0 = deck.Deck(cell, vdd, {"RST": pwl_ns(0, [1.0], vdd)}, LOAD_PF, ("FLAG",), 3.8 * NS, 2e-12, meas)
    timed = [deck.meas_delay("d", "RST", True, "FLAG", False, vdd, 0.9 * NS),
             deck.meas_transition("t", "FLAG", False, vdd, 0.9 * NS)]
    m, ok = _robust_then_timed(d0, timed, corner, f"seq/{cell}/rst_flag")
    if m["f_pre"] < (1 - SETTLE_FRAC) * vdd:
        return [Entry(cell, corner.name, "arc_exists", "FLAG", "RST", SLEW_NS, LOAD_PF, 0.0,
                      f"bench could not set FLAG (FLAG {m['f_pre']:.3f} V before RST)", "FLAG=1")]
    if not ok or m["f_min"] > 0.5 * vdd:
        return [Entry(cell, corner.name, "arc_exists", "FLAG", "RST", SLEW_NS, LOAD_PF, 0.0,
                      f"FLAG=1 and RST rise: FLAG did not fall through 50 % (min {m['f_min']:.3f} V)", "FLAG=1")]
    seen = (f"FLAG=1 (latch node {xb} started at 0 V), RST rise: FLAG falls {m['d'] / NS:.4f} ns after RST "
            f"(50-50 %), transition {m['t'] / NS:.4f} ns, {m['f_end']:.3f} V at 2.9 ns")
    from .calibrate import internal_energy_pj

    down = (("FLAG", "fall"),)
    e = internal_energy_pj((m["q_ev"] - m["q_quiet"]) * vdd * 1e12, down, LOAD_PF, vdd, q_in_pc=m["qi_ev"] * 1e12)
    pt = dict(slew_ns=SLEW_NS, load_pf=LOAD_PF, state="FLAG=1")
    return [Entry(cell, corner.name, "arc_exists", "FLAG", "RST", SLEW_NS, LOAD_PF, 1.0, seen, "FLAG=1"),
            Entry(cell, corner.name, "cell_fall", "FLAG", "RST", value=m["d"] / NS, text=seen, **pt),
            Entry(cell, corner.name, "fall_transition", "FLAG", "RST", value=m["t"] / NS, text=seen, **pt),
            Entry(cell, corner.name, "event_energy", "RST", None, value=e, outputs=down,
                  text="RST rise, FLAG falls; internal energy (E from VDD over 0.9-2.3 ns less an equal quiet "
                       "window, plus Q_in V / 2)", **pt)]


def _tmon_enable(corner: spec.RowCorner) -> list[Entry]:
    """EN rises at 0.2 ns (ring runs), falls at 3.2 ns (FOUT must hold), rises at 5.0 ns: the
    first FOUT edge after that is the EN->FOUT arc."""
    cell, vdd = "irb_tmon_1", corner.vdd_v
    en = pwl_ns(0, [0.2, 3.2, 5.0], vdd)
    meas = [f".meas tran h_min MIN v(FOUT) FROM={4.2 * NS:.4e} TO={5.0 * NS:.4e}",
            f".meas tran h_max MAX v(FOUT) FROM={4.2 * NS:.4e} TO={5.0 * NS:.4e}",
            f".meas tran r_min MIN v(FOUT) FROM={5.0 * NS:.4e} TO={7.5 * NS:.4e}",
            f".meas tran r_max MAX v(FOUT) FROM={5.0 * NS:.4e} TO={7.5 * NS:.4e}"]
    d0 = deck.Deck(cell, vdd, {"EN": en}, LOAD_PF, ("FOUT",), 7.55 * NS, 5e-12, meas)
    timed = [f".meas tran d TRIG v(EN) VAL={0.5 * vdd:g} RISE=1 TD={4.9 * NS:.4e} "
             f"TARG v(FOUT) VAL={0.5 * vdd:g} CROSS=1 TD={5.0 * NS:.4e}"]
    m, ok = _robust_then_timed(d0, timed, corner, f"seq/{cell}/en_fout")
    held = m["h_max"] - m["h_min"] < 0.1 * vdd
    toggles = m["r_max"] > (1 - SETTLE_FRAC) * vdd and m["r_min"] < SETTLE_FRAC * vdd
    if not ok or not toggles:
        return [Entry(cell, corner.name, "arc_exists", "FOUT", "EN", SLEW_NS, LOAD_PF, 0.0,
                      f"EN rise: FOUT stayed within {m['r_min']:.3f}..{m['r_max']:.3f} V for 2.5 ns", "EN 0->1")]
    seen = (f"EN rise: first FOUT edge {m['d'] / NS:.4f} ns after EN (50-50 %), FOUT toggles rail to rail; "
            f"with EN=0 FOUT {'held' if held else 'did NOT hold'} ({m['h_min']:.3f}..{m['h_max']:.3f} V)")
    # the first edge leaves the held level: a held 1 falls, a held 0 rises
    kind = "cell_fall" if m["h_max"] > 0.5 * vdd else "cell_rise"
    return [Entry(cell, corner.name, "arc_exists", "FOUT", "EN", SLEW_NS, LOAD_PF, 1.0, seen, "EN 0->1"),
            Entry(cell, corner.name, kind, "FOUT", "EN", SLEW_NS, LOAD_PF, m["d"] / NS, seen,
                  f"EN 0->1, FOUT held {int(m['h_max'] > 0.5 * vdd)}")]
