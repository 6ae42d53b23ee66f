"""Liberty characterisation of the row cells by ngspice on the Magic-extracted netlists.

Command: ``python -m iris_entropy.rowcells.liberty [--corner NAME ...]`` (or
``make liberty``) writes ``lib/iris_entropy_<corner>.lib`` for every corner of
``CORNERS``; ``--cell NAME ...`` re-characterises only those cells and replaces their
groups in the existing files (the other cells' entries stay as they are):

=========================  =======  =====  =======
file suffix                process  VDD    temp
=========================  =======  =====  =======
typ_1p20V_m40C             tt       1.20   -40 C
typ_1p20V_27C              tt       1.20    27 C
typ_1p20V_125C             tt       1.20   125 C
slow_1p08V_125C            ss       1.08   125 C
fast_1p32V_m40C            ff       1.32   -40 C
=========================  =======  =====  =======

Thresholds as the kit's Liberty: delay at 50 % VDD, transition 20..80 %.
Units: ns, pF, V, uA; internal energy pJ; leakage pW.

Each table measurement is ONE ngspice run holding many copies of the cell (one per
table point), each copy with its own VDD source and input sources:

* combinational arcs: 3x3 input transition x output load NLDM delay/transition
  and rise/fall internal energy (VDD charge minus the energy left in the load);
* flops: CLK->Q 3x3 tables and energy; setup/hold (rise and fall of D): the
  smallest D-edge offset that is captured, found by bisection (one single-copy run
  per probe) in -0.30..0.66 ns at 7.5 ps resolution; min pulse width high/low
  likewise in 0.02..0.66 ns at 2.5 ps (see ``Search``);
* irb_shield_1: P->SOUT tables, CLK->ERR (rising_edge), RST->ERR (clear), setup/hold
  of SIN and of P;
* every cell: input pin capacitance (charge of a 0->VDD ramp / VDD) and leakage
  (VDD current averaged over every static input state; irb_tmon_1 with EN=0 only).
* irb_glitch_1 and irb_tmon_1 carry no timing arcs: the glitch flag is set by a
  supply event, and the ring monitor is stated by its frequency test
  (``tests/test_row_analog.py``, ``rowcells.analog``).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..command import parser
from .. import sim, spec
from ..cml.benches import crossings
from ..build import REPO
from ..errors import IrisError
from .func_check import MOS_SECTION
from .netlist import Subckt, cell_cdl, cell_dir, extracted_cached, to_ngspice
from .row_layout import pin_directions

_LIB = spec.load().row_liberty          # spec/library.toml [row_liberty]
SLEWS_NS = tuple(_LIB["slew_index_ns"])  # input transition 20..80 %
LOADS_PF = tuple(_LIB["load_index_pf"])
MAX_TRANSITION_NS = float(_LIB["default_max_transition_ns"])
MAX_CAPACITANCE_PF = float(_LIB["max_capacitance_pf"])
MAX_FANOUT = int(_LIB["default_max_fanout"])
RESIM_TOL = 0.10   # a re-simulated arc agrees with its table entry within 10 % (tests/test_liberty.py)
TSTEP = "5p"
LIB_DIR = REPO / "lib"
CELLS = ("irb_puf_sw_1", "irb_vn_1", "irb_samp_dff_1", "irb_samp_dff_2",
         "irb_glitch_1", "irb_tmon_1", "irb_shield_1")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float


# the row corners of spec/library.toml (the mission's -40/27/125 C, the kit's typ 25 C, slow, fast)
CORNERS = tuple(Corner(c.name, c.process, c.vdd_v, c.temp_c) for c in spec.load().row_corners)


def corner_by_name(name: str) -> Corner:
    for c in CORNERS:
        if c.name == name:
            return c
    raise IrisError(f"unknown Liberty corner {name!r}; known: {', '.join(c.name for c in CORNERS)}")


def lib_path(corner: Corner | str) -> Path:
    name = corner if isinstance(corner, str) else corner.name
    return LIB_DIR / f"iris_entropy_{name}.lib"


@dataclass(frozen=True)
class Arc:
    out: str
    inp: str
    sense: str          # positive_unate / negative_unate / non_unate
    side: tuple = ()    # ((pin, 0/1), ...) other inputs held static


COMB_ARCS = {
    "irb_puf_sw_1": [Arc("Y0", "A0", "negative_unate", (("A1", 0), ("S", 0))),
                     Arc("Y0", "A1", "negative_unate", (("A0", 0), ("S", 1))),
                     Arc("Y0", "S", "non_unate", (("A0", 1), ("A1", 0))),
                     Arc("Y1", "A1", "negative_unate", (("A0", 0), ("S", 0))),
                     Arc("Y1", "A0", "negative_unate", (("A1", 0), ("S", 1))),
                     Arc("Y1", "S", "non_unate", (("A0", 0), ("A1", 1)))],
    "irb_vn_1": [Arc("V", "A", "non_unate", (("B", 0),)),
                 Arc("V", "B", "non_unate", (("A", 0),)),
                 Arc("Q", "A", "positive_unate", (("B", 0),)),
                 Arc("Q", "B", "negative_unate", (("A", 1),))],
    "irb_shield_1": [Arc("SOUT", "P", "positive_unate", (("CLK", 0), ("RST", 1), ("SIN", 0)))],
}
FUNCTIONS = {
    "irb_puf_sw_1": {"Y0": "(!A0&!S)|(!A1&S)", "Y1": "(!A1&!S)|(!A0&S)"},
    "irb_vn_1": {"V": "(A^B)", "Q": "(A&!B)"},
    "irb_samp_dff_1": {"Q": "IQ"},
    "irb_samp_dff_2": {"Q": "IQ"},
    "irb_shield_1": {"SOUT": "P"},
}
# clocked cells: clock, observed output, data pins with the other data pin's static
# value, and the reset pin (held 1 until after the capture edge) if any
FLOPS = {
    "irb_samp_dff_1": dict(clk="CLK", q="Q", data=("D",), rst=None, static={}),
    "irb_samp_dff_2": dict(clk="CLK", q="Q", data=("D",), rst=None, static={}),
    "irb_shield_1": dict(clk="CLK", q="ERR", data=("SIN", "P"), rst="RST", static={"SIN": 0, "P": 0}),
}


# ------------------------------------------------------------------ deck helpers
def _ramp_full_s(slew_ns):
    return slew_ns * 1e-9 / 0.6  # 0..100 % ramp whose 20..80 % part lasts slew_ns


def pwl(v0: int, edges, vdd: float) -> str:
    """PWL text: start at v0 (0/1), then each (t50_s, slew_ns) edge toggles the level."""
    pts = [f"0 {v0 * vdd:g}"]
    level = v0
    for t50, slew in sorted(edges):
        r = _ramp_full_s(slew)
        new = 1 - level
        pts.append(f"{t50 - r / 2:.6e} {level * vdd:g} {t50 + r / 2:.6e} {new * vdd:g}")
        level = new
    return f"PWL({' '.join(pts)})"


def multi_deck(sub: Subckt, instances: list, vdd: float, t_end_s: float, tstep: str = TSTEP) -> str:
    """One deck, one copy of the cell per instance.  An instance is a dict with
    ``drive`` {input pin: 0/1 or PWL text} and ``load`` (pF on every output).
    Copy k's nodes are <pin>_k; its supply is VDD_k (source VDD_k)."""
    dirs = pin_directions(cell_cdl(sub.name))
    lines = [to_ngspice(sub), "VSS VSS 0 0"]
    for k, inst in enumerate(instances):
        lines.append(f"VDD_{k} VDD_{k} 0 {vdd}")
        conn = []
        for p in sub.pins:
            if p == "VSS":
                conn.append("VSS")
            elif p == "VDD":
                conn.append(f"VDD_{k}")
            else:
                conn.append(f"{p}_{k}")
                if dirs[p] == "INPUT":
                    d = inst["drive"].get(p, 0)
                    val = d if isinstance(d, str) else f"{d * vdd:g}"
                    lines.append(f"V{p}_{k} {p}_{k} 0 {val}")
                elif dirs[p] == "OUTPUT":
                    lines.append(f"C{p}_{k} {p}_{k} 0 {inst.get('load', 0.001)}p")
        lines.append(f"X{k} {' '.join(conn)} {sub.name}")
    lines.append(f".tran {tstep} {t_end_s:.4e}")
    return "\n".join(lines) + "\n"


def _vec(vec, node):
    key = next((k for k in vec if k.lower() == f"v({node.lower()})"), None)
    if key is None:
        raise IrisError(f"no vector for node {node}")
    return vec[key]


def _cur(vec, src):
    key = next((k for k in vec if k.lower() in (f"i({src.lower()})", f"{src.lower()}#branch")), None)
    if key is None:
        raise IrisError(f"no current vector for source {src}")
    return vec[key]


def _first_after(t, y, level, t0, what=""):
    cs = [c for c in crossings(t, y, level) if c > t0]
    if not cs:
        raise IrisError(f"{what}: no crossing of {level:.3f} V after {t0 * 1e9:.3f} ns")
    return cs[0]


def _edge(t, y, vdd, t0, what):
    """(t50, 20..80 transition, rises?) of the first output edge after t0."""
    t50 = _first_after(t, y, vdd / 2, t0, what)
    rises = float(np.interp(t50 + 20e-12, t, y)) > vdd / 2
    lo = _first_after(t, y, 0.2 * vdd, t0, what)
    hi = _first_after(t, y, 0.8 * vdd, t0, what)
    return t50, abs(hi - lo), rises


def _energy_pj(vec, k, t0, t1, vdd):
    t = vec["time"]
    i = _cur(vec, f"VDD_{k}")
    w = (t >= t0) & (t <= t1)
    return -np.trapezoid(i[w], t[w]) * vdd * 1e12


def _run(jobs):
    return sim.run_many([sim.Job(deck=d, corner={"mos": MOS_SECTION[c.process]}, temp_c=c.temp_c, name=n) for d, c, n in jobs])


def _grid():
    return [(s_i, l_i) for s_i in range(len(SLEWS_NS)) for l_i in range(len(LOADS_PF))]


def _zeros():
    return np.zeros((len(SLEWS_NS), len(LOADS_PF)))


# ------------------------------------------------------------------ combinational
T1, T2, T_COMB_END = 0.5e-9, 3.5e-9, 6.5e-9


def comb_job(sub, arc: Arc, corner: Corner, tag: str, points=None):
    points = points or _grid()
    insts = []
    for s_i, l_i in points:
        drive = dict(arc.side)
        drive[arc.inp] = pwl(0, [(T1, SLEWS_NS[s_i]), (T2, SLEWS_NS[s_i])], corner.vdd_v)
        insts.append({"drive": drive, "load": LOADS_PF[l_i]})
    deck = multi_deck(sub, insts, corner.vdd_v, T_COMB_END)
    return (deck, corner, f"lib_{tag}_{sub.name}_{corner.name}_{arc.out}_{arc.inp}"), points


def comb_tables(vec, arc: Arc, points, vdd, cell=""):
    t = vec["time"]
    tb = {k: _zeros() for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                "rise_power", "fall_power")}
    for k, (s_i, l_i) in enumerate(points):
        y = _vec(vec, f"{arc.out}_{k}")
        for t_in in (T1, T2):
            t50, tr, rises = _edge(t, y, vdd, t_in - _ramp_full_s(SLEWS_NS[s_i]) / 2,
                                   f"{cell} {arc.inp}->{arc.out}")
            kind = "rise" if rises else "fall"
            e = _energy_pj(vec, k, t_in - 0.6e-9, t_in + 2.4e-9, vdd)
            if rises:
                e -= LOADS_PF[l_i] * vdd * vdd
            tb[f"cell_{kind}"][s_i, l_i] = (t50 - t_in) * 1e9
            tb[f"{kind}_transition"][s_i, l_i] = tr * 1e9
            tb[f"{kind}_power"][s_i, l_i] = e
    return tb


# ------------------------------------------------------------------ clocked outputs
TE1, TE2, T_CKQ_END = 1.4e-9, 3.9e-9, 6.4e-9
T_INIT = (0.25e-9, 0.55e-9)   # a first fast CLK pulse captures a defined 0 (the DC start state is arbitrary)


def ckq_job(cell, sub, corner: Corner, tag: str, points=None):
    """CLK->Q (and for the shield CLK->ERR rise, RST->ERR fall), per (slew, load)."""
    points = points or _grid()
    f = FLOPS[cell]
    v = corner.vdd_v
    insts = []
    for s_i, l_i in points:
        s = SLEWS_NS[s_i]
        if f["rst"] is None:
            drive = {f["clk"]: pwl(0, [(T_INIT[0], 0.05), (T_INIT[1], 0.05), (TE1, s), (TE1 + 1.0e-9, s),
                                       (TE2, s), (TE2 + 1.0e-9, s)], v),
                     f["data"][0]: pwl(0, [(0.65e-9, 0.05), (3.1e-9, 0.05)], v)}
        else:
            # mis=1 captured at TE1 sets ERR; RST rising at TE2 clears it
            drive = dict(f["static"])
            drive[f["data"][0]] = pwl(0, [(0.62e-9, 0.05)], v)
            drive[f["clk"]] = pwl(0, [(T_INIT[0], 0.05), (T_INIT[1], 0.05), (TE1, s), (TE1 + 1.0e-9, s)], v)
            drive[f["rst"]] = pwl(1, [(0.7e-9, 0.05), (TE2, s)], v)
        insts.append({"drive": drive, "load": LOADS_PF[l_i]})
    deck = multi_deck(sub, insts, v, T_CKQ_END)
    return (deck, corner, f"lib_{tag}_{cell}_{corner.name}_ckq"), points


def ckq_tables(vec, cell, points, vdd):
    f = FLOPS[cell]
    t = vec["time"]
    tb = {k: _zeros() for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                "rise_power", "fall_power")}
    for k, (s_i, l_i) in enumerate(points):
        y = _vec(vec, f"{f['q']}_{k}")
        for te, want in ((TE1, "rise"), (TE2, "fall")):
            t50, tr, rises = _edge(t, y, vdd, te - _ramp_full_s(SLEWS_NS[s_i]) / 2, f"{cell} clocked output")
            if ("rise" if rises else "fall") != want:
                raise IrisError(f"{cell}: output {want} expected after {te * 1e9:.1f} ns")
            e = _energy_pj(vec, k, te - 0.6e-9, te + 0.9e-9, vdd)
            if rises:
                e -= LOADS_PF[l_i] * vdd * vdd
            tb[f"cell_{want}"][s_i, l_i] = (t50 - te) * 1e9
            tb[f"{want}_transition"][s_i, l_i] = tr * 1e9
            tb[f"{want}_power"][s_i, l_i] = e
    return tb


# ------------------------------------------------------------------ constraints
# Setup/hold and minimum pulse width are found by bisection on a fixed grid: a bit
# is "captured" when the observed output, sampled a fixed time after the capture
# edge, is on the wanted side of VDD/2.  The constraint is the smallest grid offset
# that captures, given that offsets above it capture too (one pass/fail boundary
# in the bracket: the top of the bracket must capture, else IrisError; if the
# bottom captures as well, the bottom is stated, a conservative bound).  Each
# probe is one single-copy ngspice run; all searches of a corner step together.
# The data pin starts (DC) at its old level; a first CLK pulse at TC1 (high 0.6 ns,
# over twice the slowest minimum pulse width) captures it, the edge under test is at
# TC2, Q is sampled at TC2 + 1.5 ns.  The earliest data edge (CONS_HI before TC2)
# comes 0.54 ns after the first pulse's falling edge.
TC1, TC2 = 0.3e-9, 2.1e-9
T_SAMPLE = TC2 + 1.5e-9
KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
CONS_LO, CONS_HI, CONS_RES = -0.30, 0.66, 0.0075   # ns: bracket and resolution (2**7 steps)
MPW_LO, MPW_HI, MPW_RES = 0.02, 0.66, 0.0025       # ns: bracket and resolution (2**8 steps)


def _constraint_inst(cell, kind, data, x_ns, vdd):
    """One copy: the data pin's edge at TC2 -/+ x_ns; returns (drive, want)."""
    f = FLOPS[cell]
    clk = pwl(0, [(TC1, 0.05), (TC1 + 0.6e-9, 0.05), (TC2, 0.05), (TC2 + 0.6e-9, 0.05)], vdd)
    td = TC2 - x_ns * 1e-9 if kind.startswith("setup") else TC2 + x_ns * 1e-9
    rising = kind.endswith("rise")
    drive = dict(f["static"])
    drive[f["clk"]] = clk
    drive[data] = pwl(int(not rising), [(td, 0.05)], vdd)
    if f["rst"]:
        drive[f["rst"]] = pwl(1, [(TC2 + 0.4e-9, 0.05)], vdd)
    want = int(rising) if kind.startswith("setup") else int(not rising)
    return drive, want


def constraint_keys(cell):
    return [(kind, d) for d in FLOPS[cell]["data"] for kind in KINDS]


def _high(vec, node, t_s, vdd) -> bool:
    return float(np.interp(t_s, vec["time"], _vec(vec, node))) > vdd / 2


def constraint_probe(cell, sub, corner: Corner, tag: str, kind: str, data: str, x_ns: float):
    """(job, captured(vectors) -> bool) for one setup/hold offset."""
    drive, want = _constraint_inst(cell, kind, data, x_ns, corner.vdd_v)
    deck = multi_deck(sub, [{"drive": drive, "load": 0.005}], corner.vdd_v, T_SAMPLE + 0.1e-9)
    q = FLOPS[cell]["q"]
    return ((deck, corner, f"lib_{tag}_{cell}_{corner.name}_{kind}_{data}_{x_ns:+.4f}"),
            lambda vec: _high(vec, f"{q}_0", T_SAMPLE, corner.vdd_v) == bool(want))


def _mpw_inst(cell, high, w_ns, vdd):
    f = FLOPS[cell]
    w = w_ns * 1e-9
    rises = (1e-9, 3e-9, 5e-9)
    edges = []
    for tr in rises:
        edges += [(tr, 0.02), (tr + w, 0.02)] if high else [(tr - w, 0.02), (tr, 0.02)]
    drive = {f["clk"]: pwl(0 if high else 1, edges, vdd), f["data"][0]: pwl(0, [(2e-9, 0.05), (4e-9, 0.05)], vdd)}
    return drive


def mpw_probe(cell, sub, corner: Corner, tag: str, high: bool, w_ns: float):
    """(job, captured(vectors) -> bool) for one CLK high/low width: 3 pulses capture
    0, 1, 0; Q checked after the last two."""
    deck = multi_deck(sub, [{"drive": _mpw_inst(cell, high, w_ns, corner.vdd_v), "load": 0.005}],
                      corner.vdd_v, 7e-9)
    q, v = f"{FLOPS[cell]['q']}_0", corner.vdd_v
    return ((deck, corner, f"lib_{tag}_{cell}_{corner.name}_mpw_{'hl'[not high]}_{w_ns:.4f}"),
            lambda vec: _high(vec, q, 4.9e-9, v) and not _high(vec, q, 6.9e-9, v))


@dataclass
class Search:
    """Bisection of one pass/fail boundary on the grid lo + i*res, i = 0..n."""
    what: str
    lo: float
    res: float
    n: int
    probe: object            # x_ns -> (job, ok(vectors))
    i_fail: int = 0          # assumed failing until probed (grid bottom)
    i_pass: int | None = None
    bottom_probed: bool = False
    result: float | None = None

    def x(self, i):
        return round(self.lo + i * self.res, 4)

    def next_points(self):
        if self.result is not None:
            return []
        if self.i_pass is None:                     # first round: the top and the middle
            return [self.n, self.n // 2]
        if self.i_pass - self.i_fail > 1:
            return [(self.i_fail + self.i_pass) // 2]
        if self.i_fail == 0 and not self.bottom_probed:
            return [0]
        return []

    def record(self, i, ok):
        if i == self.n and not ok:
            raise IrisError(f"{self.what}: fails at the top of its search range ({self.x(self.n)} ns)")
        if i == 0:
            self.bottom_probed = True
        if ok:
            self.i_pass = i if self.i_pass is None else min(self.i_pass, i)
        elif i > self.i_fail:
            self.i_fail = i

    def settle(self):
        if self.result is None and not self.next_points():
            self.result = self.x(self.i_pass)


def make_search(what, lo, hi, res, probe) -> Search:
    n = int(round((hi - lo) / res))
    if abs(lo + n * res - hi) > 1e-9 or n & (n - 1):
        raise IrisError(f"{what}: search bracket {lo}..{hi} ns is not 2**k steps of {res} ns")
    return Search(what, lo, res, n, probe)


def bisect(searches, first_jobs=(), first_handlers=()):
    """Step every search to its result, all probes of a round in one run_many batch
    (the first batch also runs ``first_jobs``, dispatched to ``first_handlers``)."""
    jobs, handlers = list(first_jobs), list(first_handlers)
    while True:
        probes = []
        for s in searches:
            for i in s.next_points():
                job, ok = s.probe(s.x(i))
                jobs.append(job)
                probes.append((s, i, ok))
        if not jobs:
            return
        results = _run(jobs)
        _dispatch(handlers, results[:len(handlers)])
        for (s, i, ok), r in zip(probes, results[len(handlers):]):
            s.record(i, ok(r.vectors()))
        for s in searches:
            s.settle()
        jobs, handlers = [], []


def flop_searches(cell, sub, corner: Corner, tag: str) -> dict:
    """{(kind, data): Search, ('mpw', 'high'/'low'): Search} of one clocked cell."""
    out = {}
    for kind, d in constraint_keys(cell):
        out[(kind, d)] = make_search(
            f"{cell} {corner.name}: {kind} of {d}", CONS_LO, CONS_HI, CONS_RES,
            lambda x, kind=kind, d=d: constraint_probe(cell, sub, corner, tag, kind, d, x))
    if FLOPS[cell]["rst"] is None:
        for label in ("high", "low"):
            out[("mpw", label)] = make_search(
                f"{cell} {corner.name}: CLK {label} pulse", MPW_LO, MPW_HI, MPW_RES,
                lambda w, high=(label == "high"): mpw_probe(cell, sub, corner, tag, high, w))
    return out


# ------------------------------------------------------------------ pin cap, leakage
def _inputs(cell):
    dirs = pin_directions(cell_cdl(cell))
    return [p for p in cell_cdl(cell).pins if dirs[p] == "INPUT"]


def pincap_job(cell, sub, corner: Corner, tag: str):
    ins = _inputs(cell)
    insts = []
    for p in ins:
        drive = {q: 0 for q in ins}
        if cell == "irb_shield_1":
            drive["RST"] = 1 if p != "RST" else drive["RST"]
        drive[p] = pwl(0, [(0.5e-9, 0.1)], corner.vdd_v)
        insts.append({"drive": drive, "load": 0.001})
    return (multi_deck(sub, insts, corner.vdd_v, 2.0e-9), corner, f"lib_{tag}_{cell}_{corner.name}_pincap"), ins


def pincaps(vec, ins, vdd):
    t = vec["time"]
    out = {}
    for k, p in enumerate(ins):
        i = _cur(vec, f"V{p}_{k}")
        w = (t > 0.3e-9) & (t < 1.5e-9)
        out[p] = float(-np.trapezoid(i[w], t[w]) / vdd * 1e12)
    return out


def leak_job(cell, sub, corner: Corner, tag: str):
    ins = _inputs(cell)
    states = list(itertools.product((0, 1), repeat=len(ins)))
    if cell == "irb_tmon_1":
        states = [s for s in states if s[ins.index("EN")] == 0]   # EN=1 is the running ring
    insts = [{"drive": dict(zip(ins, st)), "load": 0.001} for st in states]
    return (multi_deck(sub, insts, corner.vdd_v, 3e-9, tstep="20p"), corner,
            f"lib_{tag}_{cell}_{corner.name}_leak"), len(states)


def leakage_pw(vec, n, vdd):
    t = vec["time"]
    vals = [abs(float(np.interp(0.98 * t[-1], t, _cur(vec, f"VDD_{k}")))) for k in range(n)]
    return float(np.mean(vals)) * vdd * 1e12


# ------------------------------------------------------------------ one corner
def area_um2(cell) -> float:
    lef = (cell_dir(cell) / f"{cell}.lef").read_text()
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", lef)
    if not m:
        raise IrisError(f"{cell}.lef has no SIZE")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def characterise(corner: Corner, cells=CELLS, tag="lib") -> dict:
    """All measurements of one corner: {cell: {...}}."""
    subs = {c: extracted_cached(c) for c in cells}
    jobs, handlers = [], []
    data = {c: {"area": area_um2(c), "comb": {}, "ckq": None, "cons": None, "mpw": None} for c in cells}
    for c in cells:
        sub = subs[c]
        for arc in COMB_ARCS.get(c, []):
            job, pts = comb_job(sub, arc, corner, tag)
            jobs.append(job)
            handlers.append(lambda v, c=c, arc=arc, pts=pts: data[c]["comb"].__setitem__(
                arc, comb_tables(v, arc, pts, corner.vdd_v, c)))
        if c in FLOPS:
            job, pts = ckq_job(c, sub, corner, tag)
            jobs.append(job)
            handlers.append(lambda v, c=c, pts=pts: data[c].__setitem__("ckq", ckq_tables(v, c, pts, corner.vdd_v)))
        job, ins = pincap_job(c, sub, corner, tag)
        jobs.append(job)
        handlers.append(lambda v, c=c, ins=ins: data[c].__setitem__("cap", pincaps(v, ins, corner.vdd_v)))
        job, n = leak_job(c, sub, corner, tag)
        jobs.append(job)
        handlers.append(lambda v, c=c, n=n: data[c].__setitem__("leak", leakage_pw(v, n, corner.vdd_v)))
    # the tables, caps and leakage run in the batch of the first bisection round
    searches = {c: flop_searches(c, subs[c], corner, tag) for c in cells if c in FLOPS}
    bisect([s for ss in searches.values() for s in ss.values()], jobs, handlers)
    for c, ss in searches.items():
        data[c]["cons"] = {k: s.result for k, s in ss.items() if k[0] != "mpw"}
        if ("mpw", "high") in ss:
            data[c]["mpw"] = {label: ss[("mpw", label)].result for label in ("high", "low")}
    return data


def _dispatch(handlers, results):
    for h, r in zip(handlers, results, strict=True):
        h(r.vectors())


# ------------------------------------------------------------------ Liberty text
def _idx(vals):
    return '"' + ", ".join(f"{v:g}" for v in vals) + '"'


def _table(name, tmpl, arr, ind="        "):
    rows = ", \\\n".join(f'{ind}  "' + ", ".join(f"{x:.5f}" for x in row) + '"' for row in arr)
    return (f"{ind}{name} ({tmpl}) {{\n{ind}  index_1 ({_idx(SLEWS_NS)});\n{ind}  index_2 ({_idx(LOADS_PF)});\n"
            f"{ind}  values ( \\\n{rows});\n{ind}}}\n")


def _timing(related, sense, ttype, tb):
    s = "      timing () {\n"
    s += f'        related_pin : "{related}";\n'
    if sense:
        s += f"        timing_sense : {sense};\n"
    if ttype:
        s += f"        timing_type : {ttype};\n"
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        if k in tb and np.any(tb[k]):
            s += _table(k, "delay_3x3", tb[k])
    return s + "      }\n"


def _power(related, tb):
    s = f'      internal_power () {{\n        related_pin : "{related}";\n'
    for k in ("rise_power", "fall_power"):
        if k in tb and np.any(tb[k]):
            s += _table(k, "power_3x3", tb[k])
    return s + "      }\n"


def _constraint_group(related, ttype, rise, fall):
    return (f'      timing () {{\n        related_pin : "{related}";\n        timing_type : {ttype};\n'
            f"        rise_constraint (scalar) {{ values (\"{rise:.4f}\"); }}\n"
            f"        fall_constraint (scalar) {{ values (\"{fall:.4f}\"); }}\n      }}\n")


def cell_text(cell: str, d: dict) -> str:
    dirs = pin_directions(cell_cdl(cell))
    pins = [p for p in cell_cdl(cell).pins if p not in ("VDD", "VSS")]
    s = f"  cell ({cell}) {{\n    area : {d['area']:g};\n    cell_leakage_power : {d['leak']:.4f};\n"
    s += ('    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : "VDD";\n    }\n'
          '    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : "VSS";\n    }\n')
    f = FLOPS.get(cell)
    if f and f["rst"] is None:
        s += f'    ff (IQ, IQN) {{\n      next_state : "{f["data"][0]}";\n      clocked_on : "{f["clk"]}";\n    }}\n'
    for p in pins:
        s += f"    pin ({p}) {{\n      direction : {dirs[p].lower()};\n"
        s += '      related_power_pin : "VDD";\n      related_ground_pin : "VSS";\n'
        if dirs[p] == "INPUT":
            s += f"      capacitance : {d['cap'][p]:.5f};\n"
            if f and p == f["clk"]:
                s += "      clock : true;\n"
                if d.get("mpw"):
                    s += f"      min_pulse_width_high : {d['mpw']['high']:.4f};\n"
                    s += f"      min_pulse_width_low : {d['mpw']['low']:.4f};\n"
            if f and p in f["data"]:
                c = d["cons"]
                s += _constraint_group(f["clk"], "setup_rising", c[("setup_rise", p)], c[("setup_fall", p)])
                s += _constraint_group(f["clk"], "hold_rising", c[("hold_rise", p)], c[("hold_fall", p)])
        else:
            s += f"      max_capacitance : {MAX_CAPACITANCE_PF:g};\n"
            fn = FUNCTIONS.get(cell, {}).get(p)
            if fn:
                s += f'      function : "{fn}";\n'
            for arc, tb in d["comb"].items():
                if arc.out == p:
                    s += _timing(arc.inp, arc.sense, None, tb) + _power(arc.inp, tb)
            if f and p == f["q"]:
                tb = d["ckq"]
                if f["rst"] is None:
                    s += _timing(f["clk"], "non_unate", "rising_edge", tb) + _power(f["clk"], tb)
                else:
                    rise = {k: v for k, v in tb.items() if k.startswith(("cell_rise", "rise_"))}
                    fall = {k: v for k, v in tb.items() if k.startswith(("cell_fall", "fall_"))}
                    s += _timing(f["clk"], "positive_unate", "rising_edge", rise) + _power(f["clk"], rise)
                    s += _timing(f["rst"], "negative_unate", "clear", fall) + _power(f["rst"], fall)
        s += "    }\n"
    return s + "  }\n"


def library_text(corner: Corner, data: dict) -> str:
    head = f"""/* iris_entropy row cells, corner {corner.name}: MOS {corner.process}, VDD {corner.vdd_v:.2f} V, {corner.temp_c:g} degC.
   Generated by `python -m iris_entropy.rowcells.liberty` from ngspice runs on the
   Magic-extracted netlists (all parasitic C).  Setup/hold: bisection in
   {CONS_LO:g}..{CONS_HI:g} ns at {CONS_RES * 1e3:g} ps resolution; min pulse width: {MPW_LO:g}..{MPW_HI:g} ns at {MPW_RES * 1e3:g} ps.
   Do not edit. */
library (iris_entropy_{corner.name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : {corner.temp_c:g};
  nom_voltage : {corner.vdd_v:g};
  voltage_map (VDD, {corner.vdd_v:g});
  voltage_map (VSS, 0);
  operating_conditions ({corner.name}) {{
    process : 1;
    temperature : {corner.temp_c:g};
    voltage : {corner.vdd_v:g};
  }}
  default_operating_conditions : {corner.name};
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_max_transition : {MAX_TRANSITION_NS:g};
  default_max_fanout : {MAX_FANOUT:d};
  default_fanout_load : 1;
  lu_table_template (delay_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({_idx(SLEWS_NS)});
    index_2 ({_idx(LOADS_PF)});
  }}
  power_lut_template (power_3x3) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ({_idx(SLEWS_NS)});
    index_2 ({_idx(LOADS_PF)});
  }}
"""
    return head + "".join(cell_text(c, data[c]) for c in data) + "}\n"


# ------------------------------------------------------------------ reading back
def _block(text: str, start: int) -> str:
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return text[i:j + 1]
    raise IrisError("unbalanced braces in Liberty text")


def read_table(lib_text: str, cell: str, out: str, related: str, table: str) -> np.ndarray:
    """A 3x3 table (cell_rise etc.) of arc related->out of ``cell`` from Liberty text."""
    m = re.search(rf"cell \({re.escape(cell)}\)", lib_text)
    if not m:
        raise IrisError(f"cell {cell} not in the Liberty")
    cblock = _block(lib_text, m.start())
    m = re.search(rf"pin \({re.escape(out)}\)", cblock)
    if not m:
        raise IrisError(f"{cell}: pin {out} not in the Liberty")
    pblock = _block(cblock, m.start())
    for tm in re.finditer(r"timing \(\)", pblock):
        tblock = _block(pblock, tm.start())
        if f'related_pin : "{related}"' in tblock:
            mm = re.search(rf"{table} \(\w+\) \{{.*?values \((.*?)\);", tblock, re.S)
            if mm:
                nums = [float(x) for x in re.findall(r"[-+0-9.eE]+", mm.group(1).replace("\\", ""))]
                return np.array(nums).reshape(len(SLEWS_NS), len(LOADS_PF))
    raise IrisError(f"{cell}: no {table} table for {related}->{out}")


def resim_point(cell: str, corner: Corner, s_i=1, l_i=1, tag="chk") -> dict:
    """Re-simulate one table point (single copy) of the cell's first arc:
    returns {'related','out', table name: value}."""
    sub = extracted_cached(cell)
    if cell in COMB_ARCS:
        arc = COMB_ARCS[cell][0]
        job, pts = comb_job(sub, arc, corner, tag, points=[(s_i, l_i)])
        tb = comb_tables(_run([job])[0].vectors(), arc, pts, corner.vdd_v, cell)
        related, out = arc.inp, arc.out
    elif cell in FLOPS:
        job, pts = ckq_job(cell, sub, corner, tag, points=[(s_i, l_i)])
        tb = ckq_tables(_run([job])[0].vectors(), cell, pts, corner.vdd_v)
        related, out = FLOPS[cell]["clk"], FLOPS[cell]["q"]
    else:
        raise IrisError(f"{cell} has no timing arc to re-simulate")
    return {"related": related, "out": out,
            **{k: float(v[s_i, l_i]) for k, v in tb.items() if k.startswith("cell_")}}


def replace_cells(lib_text: str, corner: Corner, data: dict) -> str:
    """``lib_text`` with the cell groups of ``data``'s cells re-written (every other
    cell and the header kept as they are); each cell must already be in the text."""
    for cell, d in data.items():
        m = re.search(rf"^  cell \({re.escape(cell)}\) ", lib_text, re.M)
        if not m:
            raise IrisError(f"{lib_path(corner).name}: cell {cell} not there to replace; regenerate the whole corner")
        end = m.start() + lib_text[m.start():].index("{") + len(_block(lib_text, m.start()))
        lib_text = lib_text[:m.start()] + cell_text(cell, d).rstrip("\n") + lib_text[end:]
    return lib_text


def write_corner(corner: Corner, cells=CELLS) -> Path:
    """Characterise ``cells`` at ``corner``: the whole library file for all cells, or
    for a subset their cell groups replaced in the existing file."""
    data = characterise(corner, cells)
    LIB_DIR.mkdir(exist_ok=True)
    path = lib_path(corner)
    if tuple(cells) == CELLS:
        path.write_text(library_text(corner, data))
    else:
        if not path.is_file():
            raise IrisError(f"{path} missing: generate all cells of the corner first")
        path.write_text(replace_cells(path.read_text(), corner, data))
    return path


def main(argv=None):
    ap = parser(__name__, __doc__)
    ap.add_argument("--corner", action="append", help="corner name (default: all)")
    ap.add_argument("--cell", action="append", choices=CELLS,
                    help="re-characterise only this cell (repeatable) and replace its entry in the existing files")
    args = ap.parse_args(argv)
    corners = [corner_by_name(n) for n in args.corner] if args.corner else list(CORNERS)
    cells = tuple(c for c in CELLS if c in args.cell) if args.cell else CELLS
    import time
    for c in corners:
        t0 = time.time()
        p = write_corner(c, cells)
        print(f"{p.relative_to(REPO)}  ({time.time() - t0:.0f} s)")


if __name__ == "__main__":
    main()
