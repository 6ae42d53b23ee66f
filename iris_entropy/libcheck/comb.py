"""Independent benches for the combinational arcs, the pin capacitances and the leakage
of the row cells (the Liberty check of issue 17).

What each public function measures (values in the Liberty's units: ns, pF, pJ, pW):

``measure(cell, corner)`` -- irb_puf_sw_1, irb_vn_1 and irb_shield_1 (its arc P->SOUT
only; its clocked arcs are another bench's).  Pin capacitance and leakage are NOT in it:
call :func:`pin_caps` and :func:`leakage` (every row cell); the three share cached
simulations, so calling all three costs no extra runs.
  * ``arc_exists``: every (output, input) pair that the cell's logic toggles (value 1.0;
    text "in Liberty" or "missing in Liberty?") and every combinational arc the
    committed Liberty lists that the cell never toggles (value 0.0).
  * ``cell_rise``/``cell_fall``/``rise_transition``/``fall_transition``: at the table points
    (slew 0.02 ns, load 0.001 pF) and (0.15 ns, 0.01 pF); input edge 50 % to output 50 %,
    output 20-80 %; the LARGEST value over every side-input state under which the edge
    toggles that output (``state`` names it).
  * ``timing_sense``: from the simulated output directions over all those states.
  * ``event_energy``: one per (input pin, input edge), the side state with the largest
    internal energy.  ``value`` = the INTERNAL energy in pJ by the convention calibrated on
    the kit's own cells (libcheck.calibrate.internal_energy_pj): E_vdd - C_L VDD^2 per rising
    output + Q_in VDD / 2, with E_vdd the energy the VDD source delivers over the event's
    window (from 0.2 ns before the edge's 50 % point to 2.3 ns after it) minus the static
    energy over the same window (leakage current of the state before the edge's 50 % point
    and of the state after it, from this module's leakage bench: DC operating points, not
    this transient), and Q_in the charge the switching input's source delivered into the
    pin over the same window (signed).  ``text`` gives the loads, VDD and Q_in; ``outputs``
    every output that switched in that event with its edge.  A VDD-only integral sees
    nothing of a falling output's load (it discharges to VSS).
    The window: a subthreshold drift (an NMOS source follower charging the internal node
    of an off stack, irb_vn_1) keeps adding ~0.1 fC/ns for tens of ns; the window leaves
    out < 1 % of any event here (irb_vn_1, A rise: 15.39 fC in 1 ns, 15.47 fC in 4 ns).
    Values at both table points; a ``state`` of the worst one, ``outputs`` of that state.

``pin_caps(cell, corner)`` -- every input pin of every row cell: the charge the pin's
source delivers over a full 0->VDD ramp (slew 0.02 ns, load 0.001 pF on every output) and
its settling (the event_energy window), divided by VDD, and the charge it takes back over
VDD->0.  ``value`` = the largest
such charge over ALL side-input states (and stored states of flops) and both edges: the
Liberty's one number must cover the worst state, and a driver is slowest with the largest
load (Miller charge of an output that switches is included: the driver really supplies it).
``text`` gives the mean over states, the rise and fall means, the per-state range and the
mean over the states where no output switches (when there are such states).  irb_tmon_1 EN: the window ends
0.15 ns after the edge, before the ring started by EN=1 moves its first stage again, and
EN falls at 8 ring phases (EN falling raises the first stage or not, by the phase).

``leakage(cell, corner)`` -- VDD current x VDD, the mean over every static input state
(``state`` lists each).  Combinational cells: a DC operating point per input state.
Cells that store a bit: one transient (gear integration) through every state, each a 1 ms
segment that first sets a defined state with clock/reset edges, then holds the inputs; the
current is the mean over its 0.5-1 ms (checked against the DC point on a combinational
cell: equal to 0.01 %; after 0.1 ms a source-follower node still moves it 2 %).
irb_samp_dff_*: every (CLK, D, Q); irb_shield_1: every (CLK, P, RST, SIN), after a clock
edge has sampled P^SIN (so ERR = !RST & (P^SIN)); irb_glitch_1: RST=1, and RST=0 after a
reset (FLAG=0), read 1-2 us after the reset: in simulation the sense node drifts up and
FLAG sets itself 20-100 us after a reset with a quiet supply (every corner), so the settled
RST=0 state (FLAG=1) is listed in ``state`` but not in the mean;
irb_tmon_1: EN=0 only (EN=1 runs the ring), FOUT=0 and FOUT=1 (EN pulses of four lengths,
grouped by the FOUT they leave).  ``pin`` of a cell_leakage Entry is "".

The cells' logic is written here from cells/<cell>/<cell>.v (not from the characteriser),
and every step of every transient is checked against it: an output that is not at the
level the logic says at the end of a step is a :class:`BenchError`.  A stored bit is unknown
until a step defines it (the DC start of a latch is not: irb_shield_1's slave latch starts
at s2=0 at 27 C and s2=1 at -40 C), so irb_shield_1's benches first clock in mis=0 and then
clear ERR with RST (SHIELD_PRE) before any measured edge.
"""
from __future__ import annotations

import functools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from statistics import mean

from .. import sim, spec
from ..sim import SimError
from ..build import REPO
from .deck import BenchError, Deck, meas_at, meas_charge, meas_delay, meas_transition, pins, run
from .deck import pwl as pwl_text
from . import libfile
from .calibrate import internal_energy_pj
from .entry import Entry

# ------------------------------------------------------------------ settings
POINTS = ((0.02, 0.001), (0.15, 0.01))   # (slew_ns, load_pf): Liberty table index points
CAP_POINT = POINTS[0]                    # pin capacitance: fast ramp, lightest load
SETUP_SLEW_NS = 0.02                     # edges that only set a side state
T0_S = 1e-9                              # first step's edge
RETRIES = 2                              # "Timestep too small" re-runs (run_decks)
PRE_S = 0.2e-9                           # a window opens this long before its edge's 50 % point
# irb_tmon_1 EN: a window ends this long after the edge: EN rising drops the ring's first
# stage r0 at +0.05 (typ) / +0.07 ns (slow), the ring raises it again at +0.22 ns (fast corner)
TMON_WINDOW_S = 0.15e-9
# EN=1 lasts 1.0..1.875 ns in 8 pulses, so EN falls at ring phases spread over a ring period
# (0.4 ns fast, 1.0 ns slow): EN falling raises r0 or not, depending on the phase
TMON_EN_HIGH_S = tuple(1e-9 + k * 0.125e-9 for k in range(8))


@dataclass(frozen=True)
class Timing:
    """Time steps of one kind of bench."""

    setup_s: float      # a side-state step: its edges settle in this time
    window_s: float     # a measured edge: its window
    tmax_s: float       # transient step cap


# Delay/transition decks: windows just long enough for the output edge (slow corner: at
# 90 % within 0.25 ns of the input at point 1, 0.5 ns at point 2; a window's outputs are
# checked 0.2 ns before its end, only the arc outputs there: the charge decks check every
# output) and a step cap per table point: against a 0.5 ps cap, 2 ps keeps the fastest
# transitions (~19 ps, point 1) within 0.4 % (10 ps: 9 % off), 4 ps those of point 2
# (>= 45 ps) within 0.3 %.  Charge decks (energy): a 2 ps cap and windows long enough for
# every node to settle (what still drifts after 2.3 ns is < 1 % of an event: module
# docstring).  An internal energy is a small difference of large charges (irb_puf_sw_1 A1
# fall, S=0: VDD 0.0282 pJ, load 0.0144 pJ, input 0.0139 pJ, internal -0.00010 pJ at
# 0.15 ns / 0.01 pF), so the cap must hold the charges to ~0.05 %: with 10 ps that entry
# read -0.000132 pJ, with 5 ps -0.000106, 2 ps -0.000101, 1 ps -0.000101 (at 0.02 ns /
# 0.001 pF: -0.000346, -0.000371, -0.000381, -0.000381): 10 ps was 30 % off, 2 ps is
# converged.  Pin capacitance decks keep 10 ps (charges within 0.6 % of 0.5 ps).
TIMING = {POINTS[0]: Timing(setup_s=0.6e-9, window_s=0.6e-9, tmax_s=2e-12),
          POINTS[1]: Timing(setup_s=0.8e-9, window_s=1e-9, tmax_s=4e-12)}
CHARGE = Timing(setup_s=1.5e-9, window_s=2.5e-9, tmax_s=2e-12)
# Pin-capacitance decks of the pins the combinational benches do not toggle: an input's
# charge is in within 0.3 ns (its gates, or a transmission gate and the node behind it)
CAP = Timing(setup_s=1e-9, window_s=1e-9, tmax_s=10e-12)
LEAK_SEG_S = 1e-3                        # sequential leakage: each state held this long, 2nd half averaged
GLITCH_QUIET_S = (1e-6, 2e-6)            # irb_glitch_1 RST=0 FLAG=0: read here, before it sets itself
LEVEL_LO, LEVEL_HI = 0.1, 0.9            # an output is at 0 / 1 below / above these x VDD
# irb_tmon_1 leakage: EN pulses ending 0.45 ns apart (FOUT toggles every 0.3-0.5 ns), so
# the ring stops with FOUT=0 after some and FOUT=1 after others
TMON_EN_PULSES_S = (2.0e-9, 2.45e-9, 2.9e-9, 3.35e-9)


@dataclass(frozen=True)
class CellDesc:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    arc_outputs: tuple[str, ...] = ()    # outputs whose combinational arcs measure() covers
    arc_inputs: tuple[str, ...] = ()     # their inputs


# pins from cells/<cell>/<cell>.v
CELLS = {
    "irb_puf_sw_1": CellDesc(("A0", "A1", "S"), ("Y0", "Y1"), ("Y0", "Y1"), ("A0", "A1", "S")),
    "irb_vn_1": CellDesc(("A", "B"), ("Q", "V"), ("Q", "V"), ("A", "B")),
    "irb_shield_1": CellDesc(("CLK", "P", "RST", "SIN"), ("ERR", "SOUT"), ("SOUT",), ("P",)),
    "irb_samp_dff_1": CellDesc(("CLK", "D"), ("Q",)),
    "irb_samp_dff_2": CellDesc(("CLK", "D"), ("Q",)),
    "irb_glitch_1": CellDesc(("RST",), ("FLAG",)),
    "irb_tmon_1": CellDesc(("EN",), ("FOUT",)),
}
COMB_CELLS = ("irb_puf_sw_1", "irb_vn_1", "irb_shield_1")


def _desc(cell: str, comb: bool = False) -> CellDesc:
    if cell not in CELLS or (comb and cell not in COMB_CELLS):
        what, have = ("combinational bench", COMB_CELLS) if comb else ("bench", tuple(CELLS))
        raise BenchError(f"libcheck.comb: no {what} for cell {cell!r} (it has: {', '.join(have)})")
    d = CELLS[cell]
    extracted = set(pins(cell)) - {"VDD", "VSS"}
    if extracted != set(d.inputs + d.outputs):
        raise BenchError(f"{cell}: extracted pins {sorted(extracted)} are not the .v pins "
                         f"{sorted(d.inputs + d.outputs)}")
    return d


# ------------------------------------------------------------------ the cells' logic (.v)
def _model(cell: str):
    """f(before, after, mem) -> {output: 0 | 1 | None (unknown)} after an input step;
    ``mem`` holds the stored bits of sequential cells."""
    if cell == "irb_puf_sw_1":       # S=0 straight: Y0=!A0, Y1=!A1; S=1 cross: Y0=!A1, Y1=!A0
        return lambda b, a, m: {"Y0": 1 - (a["A1"] if a["S"] else a["A0"]),
                                "Y1": 1 - (a["A0"] if a["S"] else a["A1"])}
    if cell == "irb_vn_1":           # Q = A & !B, V = A ^ B
        return lambda b, a, m: {"Q": a["A"] & (1 - a["B"]), "V": a["A"] ^ a["B"]}
    if cell in ("irb_samp_dff_1", "irb_samp_dff_2"):
        def dff(b, a, m):            # Q takes D at a rising CLK edge
            if b["CLK"] == 0 and a["CLK"] == 1:
                m["q"] = a["D"]
            return {"Q": m.get("q")}
        return dff
    if cell == "irb_shield_1":
        def shield(b, a, m):         # SOUT = P; CLK rise samples SIN^P; sticky ERR, RST dominates
            if b["CLK"] == 0 and a["CLK"] == 1:
                m["mis"] = a["SIN"] ^ a["P"]
            if a["RST"]:
                m["err"] = 0
            elif m.get("mis") == 1:
                m["err"] = 1
            elif m.get("mis") is None and m.get("err") != 1:
                # nothing sampled yet: the slave latch holds whatever the start left (the DC
                # operating point puts s2 at 0 at 27 C and at 1 at -40 C), and s2=1 sets ERR
                m["err"] = None
            return {"SOUT": a["P"], "ERR": m.get("err")}
        return shield
    if cell == "irb_glitch_1":
        def glitch(b, a, m):         # RST=1 clears FLAG; without a supply event it stays 0
            if a["RST"]:
                m["flag"] = 0
            return {"FLAG": m.get("flag")}
        return glitch
    if cell == "irb_tmon_1":
        return lambda b, a, m: {"FOUT": None}   # EN=1 toggles FOUT continuously
    raise BenchError(f"libcheck.comb: no logic model for {cell!r}")


def _state_text(levels: dict, skip: str | None = None) -> str:
    return " ".join(f"{p}={v}" for p, v in levels.items() if p != skip)


# ------------------------------------------------------------------ step sequences
@dataclass(frozen=True)
class Step:
    """One edge of the sequence: ``pin`` goes to ``level``; ``measured`` edges get a window."""

    pin: str
    level: int
    measured: bool = False
    label: str = ""
    hold_s: float | None = None     # time to the next step (default: the bench's window/setup)


# irb_shield_1 before its measured edges: a clock pulse samples mis = SIN^P = 0 (s2=0: the
# slave latch's DC start state is not defined; it is s2=1 at typ -40 C, which sets ERR as
# soon as RST falls), then RST=1 clears ERR (its NOR latch's DC start is not defined either)
SHIELD_PRE = (Step("CLK", 1), Step("CLK", 0), Step("RST", 1), Step("RST", 0))


def gray_states(side: tuple[str, ...]) -> list[dict]:
    """Every level combination of ``side``, consecutive ones differing in one pin (so a
    side-state change is one edge, never two at once)."""
    out = []
    for i in range(2 ** len(side)):
        g = i ^ (i >> 1)
        out.append({p: (g >> (len(side) - 1 - j)) & 1 for j, p in enumerate(side)})
    return out


def toggle_steps(pin: str, side: tuple[str, ...]) -> list[Step]:
    """For each side state (Gray order): ``pin`` rises then falls (both measured)."""
    steps, cur = [], None
    for st in gray_states(side):
        if cur is not None:
            steps += [Step(p, v) for p, v in st.items() if cur[p] != v]
        cur = st
        steps += [Step(pin, 1, True), Step(pin, 0, True)]
    return steps


@dataclass
class Event:
    """What one measured edge did."""

    label: str
    pin: str
    edge: str                      # 'rise' | 'fall'
    before: dict                   # input levels
    after: dict
    switched: dict                 # output -> 'rise' | 'fall' (outputs that switched)
    q_vdd_c: float
    q_in_c: float
    t0_s: float
    t50_s: float
    t1_s: float
    delay_ns: dict = field(default_factory=dict)
    trans_ns: dict = field(default_factory=dict)


@dataclass
class Sequence:
    """A transient walking through ``steps`` from ``init``; :meth:`events` reads it back."""

    cell: str
    vdd: float
    init: dict
    steps: list[Step]
    slew_ns: float
    load_pf: float
    timing: Timing = CHARGE
    delays: bool = False                # measure delay/transition of switching outputs
    charges: bool = True                # measure VDD and input-source charge
    short_window_s: float | None = None  # measured windows end this long after the edge
    checked: tuple | None = None        # outputs checked against the logic (None: all)
    times: list = field(default_factory=list)     # set by deck(): each step's edge (50 %)
    tstop_s: float = 0.0                          # set by deck()
    expect: list = field(default_factory=list)   # per step: (levels before, after, outputs before, after)

    def deck(self) -> Deck:
        d = CELLS[self.cell]
        model = _model(self.cell)
        mem: dict = {}
        levels = dict(self.init)
        outs = model(levels, levels, mem)
        t, self.times, self.expect = T0_S, [], []
        edges: dict[str, list] = {p: [] for p in d.inputs}
        for s in self.steps:
            if levels[s.pin] == s.level:
                raise BenchError(f"{self.cell}: step {s} does not change {s.pin}")
            after = dict(levels, **{s.pin: s.level})
            new_outs = model(levels, after, mem)
            self.expect.append((levels, after, outs, new_outs))
            edges[s.pin].append((t, self.slew_ns if s.measured else SETUP_SLEW_NS))
            self.times.append(t)
            t += s.hold_s or (self.timing.window_s if s.measured else self.timing.setup_s)
            levels, outs = after, new_outs
        tstop = self.tstop_s = t
        meas = [meas_at(f"l_init_{o}", o, T0_S - PRE_S) for o in d.outputs]
        for k, s in enumerate(self.steps):
            t50, t0, t1 = self._window(k, tstop)
            meas += [meas_at(f"l{k}_{o}", o, t1) for o in d.outputs]
            if not s.measured:
                continue
            if self.charges:
                meas += [meas_charge(f"qd{k}", t0, t1),
                         f".meas tran qi{k} INTEG par('-i(V{s.pin})') FROM={t0:.4e} TO={t1:.4e}"]
            _, _, ob, oa = self.expect[k]
            for o in d.outputs:
                if self.delays and ob[o] is not None and oa[o] is not None and ob[o] != oa[o]:
                    meas += [meas_delay(f"d{k}_{o}", s.pin, s.level == 1, o, oa[o] == 1, self.vdd, t0),
                             meas_transition(f"t{k}_{o}", o, oa[o] == 1, self.vdd, t0)]
        drive = {p: (pwl_text(self.init[p], e, self.vdd) if e else self.init[p]) for p, e in edges.items()}
        return Deck(self.cell, self.vdd, drive, self.load_pf, d.outputs, tstop, self.timing.tmax_s, meas)

    def _window(self, k: int, tstop: float) -> tuple[float, float, float]:
        t50 = self.times[k]
        t1 = (self.times[k + 1] if k + 1 < len(self.times) else tstop) - PRE_S
        if self.short_window_s is not None and self.steps[k].measured:
            t1 = min(t1, t50 + self.short_window_s)
        return t50, t50 - PRE_S, t1

    def events(self, m: dict[str, float]) -> list[Event]:
        d = CELLS[self.cell]
        tstop = self.tstop_s
        seen = {o: self._level(m[f"l_init_{o}".lower()]) for o in d.outputs}
        out = []
        for k, s in enumerate(self.steps):
            before, after, _, want = self.expect[k]
            now = {o: self._level(m[f"l{k}_{o}".lower()]) for o in d.outputs}
            for o in self.checked or d.outputs:
                if want[o] is not None and now[o] != want[o]:
                    raise BenchError(f"{self.cell}: after {s.pin}={s.level} ({_state_text(after)}) "
                                     f"{o} is {now[o]} (None: between levels) but its logic says {want[o]}")
            if s.measured:
                t50, t0, t1 = self._window(k, tstop)
                sw = {o: ("rise" if now[o] else "fall") for o in d.outputs
                      if seen[o] is not None and now[o] is not None and seen[o] != now[o]}
                edge = "rise" if s.level else "fall"
                ev = Event(s.label or f"{_state_text(before, s.pin)}, {s.pin} {edge}".lstrip(", "),
                           s.pin, edge, before, after, sw, m.get(f"qd{k}", float("nan")),
                           m.get(f"qi{k}", float("nan")), t0, t50, t1)
                for o in sw:
                    if f"d{k}_{o}".lower() in m:
                        ev.delay_ns[o] = m[f"d{k}_{o}".lower()] * 1e9
                        ev.trans_ns[o] = m[f"t{k}_{o}".lower()] * 1e9
                out.append(ev)
            seen = now
        return out

    def _level(self, v: float) -> int | None:
        return 1 if v > LEVEL_HI * self.vdd else 0 if v < LEVEL_LO * self.vdd else None


def run_decks(decks: list[tuple[Deck, str]], corner: spec.RowCorner) -> list[dict[str, float]]:
    """deck.run on each deck, in parallel (one ngspice per core).  ngspice 45 can end a
    transient with "Timestep too small" when its fixed-cap steps leave ~1e-24 s before the
    stop time (seen with a 2 ps cap; 1.9 or 2.1 ps runs the same deck through), so such a
    run is repeated with the step cap 5 % smaller, up to RETRIES times; any other error is raised."""
    def one(job):
        dk, name = job
        for k in range(RETRIES + 1):
            try:
                return run(dk, corner, name)
            except SimError as exc:
                if "Timestep too small" not in str(exc) or k == RETRIES:
                    raise
                dk = replace(dk, tmax_s=dk.tmax_s * 0.95)

    with ThreadPoolExecutor(max_workers=sim.cores()) as pool:
        return list(pool.map(one, decks))


def _run(seqs: list[tuple[Sequence, str]], corner: spec.RowCorner) -> list[list[Event]]:
    decks = [(s.deck(), f"comb_{s.cell}_{n}") for s, n in seqs]
    return [s.events(m) for (s, _), m in zip(seqs, run_decks(decks, corner))]


# ------------------------------------------------------------------ timing benches (cached)
def _comb_sequences(cell: str, corner: spec.RowCorner, slew_ns: float, load_pf: float, kind: str):
    """kind 'timing': delay/transition decks; 'charge': energy and pin-capacitance decks."""
    d = _desc(cell, comb=True)
    init = {p: 0 for p in d.inputs}
    seqs = []
    for pin in d.arc_inputs:
        side = tuple(p for p in d.inputs if p != pin)
        pre = list(SHIELD_PRE) if "RST" in side else []   # defines the sampled bit, then ERR
        seq = Sequence(cell, corner.vdd_v, init, pre + toggle_steps(pin, side), slew_ns, load_pf)
        if kind == "timing":
            seq.timing, seq.delays, seq.charges = TIMING[(slew_ns, load_pf)], True, False
            seq.checked = d.arc_outputs
        seqs.append((seq, f"{pin}_{kind}_s{slew_ns:g}_c{load_pf:g}"))
    return seqs


@functools.lru_cache(maxsize=None)
def _comb_events(cell: str, corner: spec.RowCorner) -> dict[tuple, list[Event]]:
    """Every measured edge of the combinational benches, per (slew, load, 'timing'|'charge')."""
    jobs = [((*pt, kind), sq) for pt in POINTS for kind in ("timing", "charge")
            for sq in _comb_sequences(cell, corner, *pt, kind)]
    res = _run([sq for _, sq in jobs], corner)
    out: dict = {}
    for (key, _), evs in zip(jobs, res):
        out.setdefault(key, []).extend(evs)
    return out


def _liberty_path(corner: spec.RowCorner):
    path = REPO / "lib" / f"iris_entropy_{corner.name}.lib"
    if not path.is_file():
        raise BenchError(f"{path} missing: no committed Liberty for corner {corner.name}")
    return path


def liberty_comb_arcs(text: str, cell: str) -> set[tuple[str, str]]:
    """(output, related input) of every combinational timing group of ``cell`` in a Liberty
    text (no timing_type, or timing_type combinational), read with libcheck.libfile."""
    lib = libfile.parse(text)
    if cell not in lib.cells:
        raise BenchError(f"Liberty text: no cell {cell}")
    return {(p.name, t.related_pin) for p in lib.cells[cell].pins.values() for t in p.timings
            if t.timing_type in (None, "combinational")}


def _worst(events: list[Event], key) -> tuple[float, Event] | None:
    vals = [(key(e), e) for e in events if key(e) is not None]
    return max(vals, key=lambda x: x[0]) if vals else None


def measure(cell: str, corner: spec.RowCorner) -> list[Entry]:
    """Combinational arcs (delays, transitions, sense, existence) and input-event energies of
    irb_puf_sw_1, irb_vn_1 and irb_shield_1 (P->SOUT).  See the module docstring."""
    d = _desc(cell, comb=True)
    events = _comb_events(cell, corner)
    leak = _leak_currents(cell, corner)
    entries: list[Entry] = []
    c = corner.name
    # arcs the cell has (from the simulated edges) against the Liberty's
    first = events[(*POINTS[0], "timing")]
    cell_arcs = {(o, e.pin) for e in first for o in e.switched if o in d.arc_outputs}
    lib_arcs = {a for a in liberty_comb_arcs(_liberty_path(corner).read_text(), cell) if a[0] in d.arc_outputs}
    for o, i in sorted(cell_arcs | lib_arcs):
        if (o, i) in cell_arcs:
            entries.append(Entry(cell, c, "arc_exists", o, i, value=1.0,
                                 text="in Liberty" if (o, i) in lib_arcs else "missing in Liberty?"))
        else:
            entries.append(Entry(cell, c, "arc_exists", o, i, value=0.0,
                                 text=f"in Liberty, but no state of the cell toggles {o} from {i}"))
    for o, i in sorted(cell_arcs):
        dirs = {(e.edge == e.switched[o]) for e in first if e.pin == i and o in e.switched}
        sense = "non_unate" if len(dirs) == 2 else "positive_unate" if dirs == {True} else "negative_unate"
        entries.append(Entry(cell, c, "timing_sense", o, i, text=sense))
    for slew, load in POINTS:
        evs = events[(slew, load, "timing")]
        for o, i in sorted(cell_arcs):
            arc = [e for e in evs if e.pin == i and o in e.switched]
            for kind, edge, table in (("cell_rise", "rise", "delay_ns"), ("cell_fall", "fall", "delay_ns"),
                                      ("rise_transition", "rise", "trans_ns"), ("fall_transition", "fall", "trans_ns")):
                w = _worst([e for e in arc if e.switched[o] == edge], lambda e: getattr(e, table).get(o))
                if w:
                    entries.append(Entry(cell, c, kind, o, i, slew, load, w[0], state=w[1].label))
        evs = events[(slew, load, "charge")]
        for i in d.arc_inputs:
            for edge in ("rise", "fall"):
                def energy(e: Event) -> float:
                    """Internal energy by the kit-calibrated convention (calibrate.internal_energy_pj)."""
                    static_c = (leak[_key(e.before)] * (e.t50_s - e.t0_s) + leak[_key(e.after)] * (e.t1_s - e.t50_s))
                    e_vdd = (e.q_vdd_c - static_c) * corner.vdd_v * 1e12
                    return internal_energy_pj(e_vdd, tuple(sorted(e.switched.items())), load, corner.vdd_v,
                                              q_in_pc=e.q_in_c * 1e12)
                w = _worst([e for e in evs if e.pin == i and e.edge == edge], energy)
                loads = " ".join(f"{o}={load:g}" for o in d.outputs)
                entries.append(Entry(cell, c, "event_energy", i, None, slew, load, w[0],
                                     text=f"internal energy (E_vdd - C V^2 per rising output + Q_in V/2); loads_pf: {loads}; "
                                          f"vdd_v={corner.vdd_v:g}; q_in_pc={w[1].q_in_c * 1e12:.6g}",
                                     state=w[1].label, outputs=tuple(sorted(w[1].switched.items()))))
    return entries


# ------------------------------------------------------------------ pin capacitance
def _cap_sequences(cell: str, corner: spec.RowCorner) -> list[tuple[Sequence, str]]:
    """Benches of the input pins that the combinational benches do not toggle."""
    d = _desc(cell)
    init = {p: 0 for p in d.inputs}
    v, (slew, load) = corner.vdd_v, CAP_POINT
    seqs: list = []

    def add(pin, steps, short=None):
        seqs.append((Sequence(cell, v, init, steps, slew, load, timing=CAP, short_window_s=short), f"cap_{pin}"))

    if cell in ("irb_samp_dff_1", "irb_samp_dff_2"):
        S = Step
        add("D", [S("CLK", 1), S("CLK", 0),                          # Q=0
                  S("D", 1, True, "CLK=0 Q=0, D rise"), S("D", 0, True, "CLK=0 Q=0, D fall"),
                  S("CLK", 1),
                  S("D", 1, True, "CLK=1 Q=0, D rise"), S("D", 0, True, "CLK=1 Q=0, D fall"),
                  S("CLK", 0), S("D", 1), S("CLK", 1),                  # Q=1
                  S("D", 0, True, "CLK=1 Q=1, D fall"), S("D", 1, True, "CLK=1 Q=1, D rise"),
                  S("CLK", 0),
                  S("D", 0, True, "CLK=0 Q=1, D fall"), S("D", 1, True, "CLK=0 Q=1, D rise")])
        add("CLK", [S("CLK", 1), S("CLK", 0),                        # Q=0
                    S("CLK", 1, True, "D=0 Q=0, CLK rise"), S("CLK", 0, True, "D=0 Q=0, CLK fall"),
                    S("D", 1),
                    S("CLK", 1, True, "D=1 Q=0, CLK rise (Q rises)"), S("CLK", 0, True, "D=1 Q=1, CLK fall"),
                    S("CLK", 1, True, "D=1 Q=1, CLK rise"), S("CLK", 0, True, "D=1 Q=1, CLK fall"),
                    S("D", 0),
                    S("CLK", 1, True, "D=0 Q=1, CLK rise (Q falls)"), S("CLK", 0, True, "D=0 Q=0, CLK fall")])
    elif cell == "irb_shield_1":
        for pin in ("CLK", "RST", "SIN"):
            side = tuple(p for p in d.inputs if p != pin)
            add(pin, list(SHIELD_PRE) + toggle_steps(pin, side))     # every measured edge from a known state
    elif cell == "irb_glitch_1":
        add("RST", [Step("RST", 1), Step("RST", 0), Step("RST", 1, True), Step("RST", 0, True)])
    elif cell == "irb_tmon_1":
        add("EN", [st for k, w in enumerate(TMON_EN_HIGH_S)
                   for st in (Step("EN", 1, True, f"EN rise (pulse {k})", hold_s=w),
                              Step("EN", 0, True, f"EN fall after {w * 1e9:g} ns (ring phase {k})"))],
            short=TMON_WINDOW_S)
    return seqs


@functools.lru_cache(maxsize=None)
def _cap_events(cell: str, corner: spec.RowCorner) -> dict[str, list[Event]]:
    seqs = _cap_sequences(cell, corner)
    out: dict[str, list[Event]] = {}
    for evs in _run(seqs, corner):
        for e in evs:
            out.setdefault(e.pin, []).append(e)
    if cell in COMB_CELLS:
        for e in _comb_events(cell, corner)[(*CAP_POINT, "charge")]:
            out.setdefault(e.pin, []).append(e)
    return out


def pin_caps(cell: str, corner: spec.RowCorner) -> list[Entry]:
    """Input pin capacitance (pF) of every input of ``cell``.  See the module docstring."""
    d = _desc(cell)
    evs = _cap_events(cell, corner)
    entries = []
    for pin in d.inputs:
        if pin not in evs:
            raise BenchError(f"{cell}: no bench toggles input {pin}")
        c = {e.label: (e.q_in_c if e.edge == "rise" else -e.q_in_c) / corner.vdd_v * 1e12 for e in evs[pin]}
        rise = [c[e.label] for e in evs[pin] if e.edge == "rise"]
        fall = [c[e.label] for e in evs[pin] if e.edge == "fall"]
        quiet = [c[e.label] for e in evs[pin] if not e.switched]
        value = (mean(rise) + mean(fall)) / 2
        lo = min(c, key=c.get)
        hi = max(c, key=c.get)
        text = (f"rise {mean(rise):.5f} fall {mean(fall):.5f} pF over {len(rise)}+{len(fall)} edges; "
                f"range {c[lo]:.5f} ({lo}) .. {c[hi]:.5f} ({hi}); "
                + (f"mean where no output switches {mean(quiet):.5f}" if quiet else "every edge switches an output"))
        # the Liberty's one number must cover the worst state: the largest charge an edge of
        # this pin takes (a driver is slowest with it); the mean is in the text
        entries.append(Entry(cell, corner.name, "capacitance", pin, value=c[hi], text=f"mean {value:.5f}; " + text,
                             state=f"largest edge: {hi}"))
    return entries


# ------------------------------------------------------------------ leakage
def _key(levels: dict) -> tuple:
    return tuple(sorted(levels.items()))


@dataclass(frozen=True)
class Read:
    """One static state of a leakage deck: the mean VDD current over [from_s, to_s] after
    its segment starts, the outputs at to_s checked against ``expect``."""

    label: str
    levels: tuple            # input levels, _key form
    from_s: float
    to_s: float
    expect: tuple            # ((output, 0 | 1 | None), ...)
    counted: bool = True     # in the cell's mean


@dataclass(frozen=True)
class Segment:
    """LEAK_SEG_S of a sequential leakage deck: input edges at (offset_s, pin, level), then reads."""

    edges: tuple
    reads: tuple


def _sequential_segments(cell: str) -> tuple[dict, list[Segment]]:
    """Initial levels and one segment per static state of a cell that stores a bit."""
    d = _desc(cell)
    half = (LEAK_SEG_S / 2, LEAK_SEG_S)
    segs = []
    if cell in ("irb_samp_dff_1", "irb_samp_dff_2"):
        for clk in (0, 1):
            for dd in (0, 1):
                for q in (0, 1):
                    # CLK=0 and D=q; CLK rises at +2 ns (Q=q), falls at +4 ns if CLK=0; D -> dd at +6 ns
                    e = [(0.0, "CLK", 0), (0.0, "D", q), (2e-9, "CLK", 1), (4e-9, "CLK", clk), (6e-9, "D", dd)]
                    lv = {"CLK": clk, "D": dd}
                    segs.append(Segment(tuple(e), (Read(f"CLK={clk} D={dd} Q={q}", _key(lv), *half, (("Q", q),)),)))
        return {"CLK": 0, "D": 0}, segs
    if cell == "irb_shield_1":
        for st in gray_states(d.inputs):
            # RST=1, CLK=0, P, SIN; CLK rises at +2 ns (samples P^SIN), falls at +4 ns if CLK=0;
            # RST -> its level at +6 ns: ERR = !RST & (P^SIN)
            e = [(0.0, "RST", 1), (0.0, "CLK", 0), (0.0, "P", st["P"]), (0.0, "SIN", st["SIN"]),
                 (2e-9, "CLK", 1), (4e-9, "CLK", st["CLK"]), (6e-9, "RST", st["RST"])]
            err = (1 - st["RST"]) & (st["P"] ^ st["SIN"])
            segs.append(Segment(tuple(e), (Read(_state_text(st), _key(st), *half,
                                                (("SOUT", st["P"]), ("ERR", err))),)))
        return {p: 0 for p in d.inputs}, segs
    if cell == "irb_glitch_1":
        # RST=0 after a reset: FLAG=0 is the logic's state, but in simulation the sense node A
        # drifts up and FLAG sets itself 20-100 us after a reset at every corner (quiet
        # supply), so the FLAG=0 current is read 1-2 us after the reset, and the settled
        # RST=0 state (FLAG=1) is reported beside the mean, not in it.
        segs = [Segment(((0.0, "RST", 1),), (Read("RST=1", _key({"RST": 1}), *half, (("FLAG", 0),)),)),
                Segment(((0.0, "RST", 1), (2e-9, "RST", 0)),
                        (Read("RST=0 FLAG=0 (1-2 us after a reset)", _key({"RST": 0}), *GLITCH_QUIET_S, (("FLAG", 0),)),
                         Read("RST=0 after 1 ms (not counted)", _key({"RST": 0}), *half, (("FLAG", None),), False)))]
        return {"RST": 0}, segs
    if cell == "irb_tmon_1":
        for w in TMON_EN_PULSES_S:
            segs.append(Segment(((0.0, "EN", 1), (w, "EN", 0)),
                                (Read(f"EN=0 after a {w * 1e9:g} ns EN pulse", _key({"EN": 0}), *half, (("FOUT", None),)),)))
        return {"EN": 0}, segs
    raise BenchError(f"libcheck.comb: no leakage bench for {cell!r}")


def _leak_decks(cell: str, corner: spec.RowCorner) -> list[tuple[Deck, str, list[Read], list[float]]]:
    """(deck, run name, its reads, each read's segment start) of ``cell``: a DC operating
    point per input state (combinational cells), or one transient through every state."""
    d = _desc(cell)
    v = corner.vdd_v
    model = _model(cell)
    out = []
    if cell in ("irb_puf_sw_1", "irb_vn_1"):
        for st in gray_states(d.inputs):
            meas = [".meas tran ileak0 FIND i(VDD) AT=0"] + [meas_at(f"l0_{o}", o, 0.0) for o in d.outputs]
            deck = Deck(cell, v, st, 0.001, d.outputs, 1e-12, 1e-12, meas)
            lab = _state_text(st)
            exp = tuple(model(st, st, {}).items())
            out.append((deck, f"leak_{lab.replace(' ', '_').replace('=', '')}", [Read(lab, _key(st), 0, 0, exp)], [0.0]))
        return out
    # one deck per state: ngspice 45 with a 10 us step cap steps over input edges that come
    # after a long quiet stretch (one transient through all states lost them), not over
    # edges at its start
    init, segs = _sequential_segments(cell)
    for k, seg in enumerate(segs):
        level, edges = dict(init), {p: [] for p in d.inputs}
        for dt, pin, lv in seg.edges:
            if level[pin] != lv:
                edges[pin].append((T0_S + dt, SETUP_SLEW_NS))
                level[pin] = lv
        drive = {p: (pwl_text(init[p], e, v) if e else init[p]) for p, e in edges.items()}
        for j, r in enumerate(seg.reads):      # one deck per read: its stop time and step cap
            meas = [".options method=gear",
                    f".meas tran ileak0 AVG i(VDD) FROM={T0_S + r.from_s:.6e} TO={T0_S + r.to_s:.6e}"]
            meas += [meas_at(f"l0_{o}", o, T0_S + 0.999 * r.to_s) for o in d.outputs]
            deck = Deck(cell, v, drive, 0.001, d.outputs, T0_S + r.to_s, r.to_s / 100, meas)
            out.append((deck, f"leak{k}_{j}", [r], [T0_S]))
    return out


@functools.lru_cache(maxsize=None)
def _leak_results(cell: str, corner: spec.RowCorner) -> list[tuple[str, dict, float, dict, bool]]:
    """(state label, input levels, VDD current in A (positive: drawn), output levels, counted)."""
    decks = _leak_decks(cell, corner)
    res = run_decks([(dk, f"comb_{cell}_{name}") for dk, name, *_ in decks], corner)
    out = []
    for (dk, name, reads, _), m in zip(decks, res):
        for j, r in enumerate(reads):
            lv = {o: m[f"l{j}_{o}".lower()] / corner.vdd_v for o in CELLS[cell].outputs}
            got = {o: 1 if x > LEVEL_HI else 0 if x < LEVEL_LO else None for o, x in lv.items()}
            for o, want in r.expect:
                if want is not None and got[o] != want:
                    raise BenchError(f"{cell} leakage state {r.label}: {o} is {got[o]} (None: between "
                                     f"levels), its logic says {want}")
            if any(g is None for g in got.values()):
                raise BenchError(f"{cell} leakage state {r.label}: an output is between levels {lv}")
            out.append((r.label, dict(r.levels), -m[f"ileak{j}"], got, r.counted))
    return out


def _leak_currents(cell: str, corner: spec.RowCorner) -> dict[tuple, float]:
    """Static VDD current (A) per input state (mean over the stored states it was measured in)."""
    acc: dict = {}
    for _, levels, i, _, counted in _leak_results(cell, corner):
        if counted:
            acc.setdefault(_key(levels), []).append(i)
    return {k: mean(v) for k, v in acc.items()}


def leakage(cell: str, corner: spec.RowCorner) -> list[Entry]:
    """cell_leakage (pW): the mean over every static state (module docstring)."""
    res = _leak_results(cell, corner)
    if cell == "irb_tmon_1":
        # one entry per FOUT value found, then the mean over the FOUT values
        by: dict = {}
        for label, _, i, got, _ in res:
            by.setdefault(got["FOUT"], []).append(i)
        states = {f"EN=0 FOUT={q}": mean(v) for q, v in sorted(by.items())}
        note = f" (only FOUT={next(iter(by))} reached by the EN pulses)" if len(states) < 2 else ""
        extra = {}
    else:
        states = {label: i for label, _, i, _, counted in res if counted}
        extra = {f"{label}, {_state_text(got)}": i for label, _, i, got, counted in res if not counted}
        note = ""
    pw = {k: i * corner.vdd_v * 1e12 for k, i in states.items()}
    value = mean(pw.values())
    listing = "; ".join(f"{k}: {x:.1f}" for k, x in pw.items())
    listing += "".join(f"; {k}: {i * corner.vdd_v * 1e12:.1f}" for k, i in extra.items())
    return [Entry(cell, corner.name, "cell_leakage", "", value=value,
                  text=f"mean over {len(pw)} static states{note}, pW", state=listing)]
