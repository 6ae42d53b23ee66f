"""Deck helpers of the row-cell characteriser (iris_entropy.rowcells.liberty): PWL sources,
one deck holding many copies of a cell, vector look-ups, edge and energy readings, and the
ngspice batch runner."""
from __future__ import annotations

import numpy as np

from .. import sim, spec
from ..cml.benches import crossings
from ..errors import IrisError
from .func_check import MOS_SECTION
from .netlist import Subckt, cell_cdl, to_ngspice
from .row_layout import pin_directions

_LIB = spec.load().row_liberty          # spec/library.toml [row_liberty]
SLEWS_NS = tuple(_LIB["slew_index_ns"])  # input transition 20..80 %
LOADS_PF = tuple(_LIB["load_index_pf"])
TSTEP = "5p"
FAST_NS = 0.02       # 20-80 % of input edges that only set a state (not a table point)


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


def multi_deck(sub: Subckt, instances: list, vdd: float, t_end_s: float, tstep: str = TSTEP,
               extra: tuple[str, ...] = ()) -> str:
    """One deck, one copy of the cell per instance.  An instance is a dict with
    ``drive`` {input pin: 0/1 or PWL text}, ``load`` (pF on every output) and, optionally,
    ``supply`` (PWL text of its VDD: a supply event).  Copy k's nodes are <pin>_k; its
    supply is VDD_k (source VDD_k).  ``extra``: deck lines before the .tran (options)."""
    dirs = pin_directions(cell_cdl(sub.name))
    lines = [to_ngspice(sub), "VSS VSS 0 0", *extra]
    for k, inst in enumerate(instances):
        lines.append(f"VDD_{k} VDD_{k} 0 {inst.get('supply', vdd)}")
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


def _run(jobs):
    return sim.run_many([sim.Job(deck=d, corner={"mos": MOS_SECTION[c.process]}, temp_c=c.temp_c, name=n) for d, c, n in jobs])


def _grid():
    return [(s_i, l_i) for s_i in range(len(SLEWS_NS)) for l_i in range(len(LOADS_PF))]


def _zeros():
    return np.zeros((len(SLEWS_NS), len(LOADS_PF)))



def _dispatch(handlers, results):
    for h, r in zip(handlers, results, strict=True):
        h(r.vectors())
