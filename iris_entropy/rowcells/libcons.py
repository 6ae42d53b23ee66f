"""Setup, hold and minimum pulse width of the clocked row cells (the constraint searches of
iris_entropy.rowcells.liberty)."""
from __future__ import annotations

from dataclasses import dataclass
from typing import TYPE_CHECKING

import numpy as np

from ..errors import IrisError
from .libdeck import _dispatch, _run, _vec, multi_deck, pwl

if TYPE_CHECKING:
    from .liberty import Corner

# clocked cells: clock, observed output, data pins with the other data pin's static
# value, and the reset pin (held 1 until after the capture edge) if any
FLOPS = {
    "irb_samp_dff_1": dict(clk="CLK", q="Q", data=("D",), rst=None, static={}),
    "irb_samp_dff_2": dict(clk="CLK", q="Q", data=("D",), rst=None, static={}),
    "irb_shield_1": dict(clk="CLK", q="ERR", data=("SIN", "P"), rst="RST", static={"SIN": 0, "P": 0}),
}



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
