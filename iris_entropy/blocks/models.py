"""The HBT blocks' Verilog models against ngspice on their extracted netlists, edge by edge.

One stimulus per block (the edges of its Liberty transient, :data:`liberty.STIMULI`, or a
case's) runs twice:

* through ngspice on the block's kpex netlist (the extraction ``lib/hbt`` is made from),
  with the Liberty's set-up: ideal differential sources at the pins (5 ps edges, VCC and
  VCC - 0.3 V), one extracted irb_bias, one extracted irb_cml_buf on each CML output pair
  (:func:`liberty.tran_deck`);
* through the cell's Verilog model in Icarus, the same edges at the same times (a pair's
  two pins change together).

Each output is read as a logic level just before every input edge starts and at the end:
a CML pair by the sign of OUT_P - OUT_N (within :data:`DIFF_X_V` of zero is 'x'), the
CMOS output of irb_cml2cmos against 20/80 % of VDD.  The two sequences must be equal.
irb_cml_div2_ka powers up in either state (its model starts at 0), so its sequence is
compared as the reads at which OUT changes, from the read after its first input edge on;
irb_cml_ro5 oscillates, so each read is '~' when its output changed at least twice in the
second half of the interval before it, and compared as running or stopped.
"""
from __future__ import annotations

import dataclasses
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import sim
from ..build import build_dir
from ..cml import benches as B
from ..cml import design
from ..errors import IrisError
from ..router.cellgen import CELLS_DIR
from . import liberty as L

DIFF_X_V = 0.05          # |OUT_P - OUT_N| below this reads as 'x'
POWER_UP_FREE = ("irb_cml_div2_ka",)   # state at power-up is either; compare where OUT changes
OSCILLATORS = ("irb_cml_ro5",)
LOGIC_CELLS = ("irb_cml_buf", "irb_cml_latch", "irb_cml_latch_ka", "irb_cml_div2_ka",
               "irb_cml_ro5", "irb_cml_arb", "irb_cml2cmos")
CHECK_CORNERS = (("hbt_typ", 27.0), ("hbt_wcs", 125.0))   # a typical and a slow corner


def read_times(stim: L.Stimulus) -> list[float]:
    """Just before each input ramp starts, and at the end."""
    edges = sorted(e for _, (_, es) in stim.inputs.items() for e in es)
    return [round(e - L.EDGE_S / 2 - L.LEVEL_GUARD_S, 15) for e in edges] + [stim.tstop_s - L.LEVEL_GUARD_S]


def outputs(cell: str) -> list[str]:
    """Output pins read: the _P pin of each CML pair, or the CMOS pin."""
    outs = [p for p, d in L.pininfo(cell).items() if d == "O"]
    return [p for p in outs if not p.endswith("_N")]


@dataclass
class Waves:
    """Output waveforms of one run: pin -> (times s, logic value per time)."""
    levels: dict[str, list[str]]
    changes: dict[str, list[float]]     # times the output changed (crossed its threshold)


def _reads(cell: str, stim: L.Stimulus, level_at, changes: dict[str, list[float]]) -> dict[str, list[str]]:
    times = read_times(stim)
    out = {}
    for p in outputs(cell):
        if cell in OSCILLATORS:
            vals, prev = [], 0.0
            for t in times:
                mid = (prev + t) / 2
                vals.append("~" if sum(mid < c <= t for c in changes[p]) >= 2 else level_at(p, t))
                prev = t
        else:
            vals = [level_at(p, t) for t in times]
        out[p] = vals
    return out


def compare_view(cell: str, reads: dict[str, list[str]]) -> dict[str, list[str]]:
    """What is compared: the levels, or for a power-up-free cell where they change."""
    if cell in OSCILLATORS:     # running or not; the level a stopped ring holds is either
        return {p: ["runs" if x == "~" else "stopped" for x in v] for p, v in reads.items()}
    if cell in POWER_UP_FREE:   # from the first edge's read on (the power-up state and its first edge are either)
        return {p: ["change" if a != b else "same" for a, b in zip(v[1:], v[2:])] for p, v in reads.items()}
    return reads


# ------------------------------------------------------------------ ngspice
LOGIC_TMAX_S = 0.5 * L.PS   # logic levels and a ring's half period need no finer step than this


def spice_job(cell: str, stim: L.Stimulus, corner: str, temp_c: float, label: str) -> sim.Job:
    stim = dataclasses.replace(stim, tmax_s=max(stim.tmax_s, LOGIC_TMAX_S))
    return sim.Job(deck=L.tran_deck(cell, stim), corner=corner, temp_c=temp_c,
                   name=f"hbt_models_{label}/{cell}_{L.corner_name(corner, temp_c)}")


def spice_reads(cell: str, stim: L.Stimulus, result: sim.Result) -> tuple[dict[str, list[str]], dict]:
    vec = result.vectors()
    t = vec["time"]
    waves, changes = {}, {}
    for p in outputs(cell):
        y = L._vector(vec, f"v({p})")
        if p.endswith("_P"):
            d = y - L._vector(vec, f"v({p[:-2]}_N)")
            lo, hi, mid = -DIFF_X_V, DIFF_X_V, 0.0
        else:
            d = y
            lo, hi, mid = 0.2 * design.VDD_V, 0.8 * design.VDD_V, design.VDD_V / 2
        waves[p] = (d, lo, hi)
        changes[p] = [float(c) for c in B.crossings(t, d, mid)]

    def level_at(p, when):
        d, lo, hi = waves[p]
        v = float(np.interp(when, t, d))
        return "1" if v > hi else "0" if v < lo else "x"

    return _reads(cell, stim, level_at, changes), changes


# ------------------------------------------------------------------ Verilog
def model_source(cell: str) -> Path:
    return CELLS_DIR / cell / f"{cell}.v"


def testbench(cell: str, stim: L.Stimulus) -> str:
    """Icarus testbench: the stimulus' edges at their centre times; every output change
    printed as 'time_fs pin value'."""
    pins = list(L.pininfo(cell))
    ins = list(stim.inputs)
    lines = ["`timescale 1ps/1fs", "module tb;"]
    lines += [f"\treg {p}_P, {p}_N;" for p in ins]
    outs = outputs(cell)
    wires = [p for p in pins if L.pininfo(cell)[p] == "O"]
    lines += [f"\twire {p};" for p in wires]
    conn = []
    for p in pins:
        if p in ("VCC", "VDD", "VSS"):
            continue
        conn.append(f".{p}(1'b1)" if p == "VBIAS" else f".{p}({p})")
    lines.append(f"\t{cell} dut ({', '.join(conn)});")
    for p in outs:
        lines.append(f'\talways @({p}) $display("%0t {p} %b", $time, {p});')
    events = sorted((e, pair) for pair, (_, es) in stim.inputs.items() for e in es)
    lines.append("\tinitial begin")
    lines.append('\t\t$timeformat(-15, 0, "", 0);   // %t in fs')
    for pair, (start, _) in stim.inputs.items():
        lines.append(f"\t\t{pair}_P = 1'b{start}; {pair}_N = 1'b{1 - start};")
    now = 0
    for e, pair in events:
        t = int(round(e * 1e12 * 1000))   # fs
        lines.append(f"\t\t#({(t - now) / 1000:.3f}) {pair}_P = ~{pair}_P; {pair}_N = ~{pair}_N;")
        now = t
    end = int(round(stim.tstop_s * 1e12 * 1000))
    lines.append(f"\t\t#({(end - now) / 1000:.3f}) $finish;")
    lines += ["\tend", "endmodule", ""]
    return "\n".join(lines)


def model_reads(cell: str, stim: L.Stimulus, run_dir: Path, source: Path | None = None) -> dict[str, list[str]]:
    """Run the model (``source``: a damaged copy, default the cell's) in Icarus and read it."""
    run_dir.mkdir(parents=True, exist_ok=True)
    tb = run_dir / "tb.v"
    tb.write_text(testbench(cell, stim))
    vvp = run_dir / "tb.vvp"
    src = source or model_source(cell)
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tb), str(src)], capture_output=True, text=True)
    if r.returncode != 0:
        raise IrisError(f"{cell}: iverilog on {src}: {r.stderr.strip().splitlines()[:1]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    if r.returncode != 0:
        raise IrisError(f"{cell}: vvp failed: {r.stderr.strip()[:200]}")
    events: dict[str, list[tuple[float, str]]] = {p: [] for p in outputs(cell)}
    for line in r.stdout.splitlines():
        m = re.fullmatch(r"(\d+) (\w+) ([01xz])", line.strip())
        if m and m.group(2) in events:
            events[m.group(2)].append((int(m.group(1)) * 1e-15, m.group(3)))

    def level_at(p, when):
        v = "x"
        for t, val in events[p]:
            if t <= when:
                v = val
        return "x" if v == "z" else v

    changes = {p: [t for (t, v), (_, u) in zip(ev[1:], ev) if v != u] for p, ev in events.items()}
    return _reads(cell, stim, level_at, changes)


# ------------------------------------------------------------------ comparison
def half_period_s(changes: list[float], stim: L.Stimulus) -> float | None:
    """An oscillator's mean half period over the second half of its enabled interval."""
    (start, edges), = stim.inputs.values()
    on = list(zip(edges, list(edges[1:]) + [stim.tstop_s]))[0 if start == 0 else 1::2]
    ts = [c for a, b in on for c in changes if (a + b) / 2 < c <= b]
    return float(np.mean(np.diff(ts))) if len(ts) >= 3 else None


def model_half_period_s(cell: str) -> float:
    m = re.search(r"parameter\s+real\s+HALF_PERIOD_NS\s*=\s*([0-9.eE+-]+)", model_source(cell).read_text())
    if m is None:
        raise IrisError(f"{model_source(cell)}: no HALF_PERIOD_NS parameter")
    return float(m.group(1)) * 1e-9


@dataclass
class Verdict:
    cell: str
    corner: str
    spice: dict[str, list[str]]
    model: dict[str, list[str]]
    spice_half_period_s: float | None = None

    @property
    def agrees(self) -> bool:
        return compare_view(self.cell, self.spice) == compare_view(self.cell, self.model)

    def text(self) -> str:
        return (f"{self.cell} {self.corner}: " + ("model = ngspice" if self.agrees else "MODEL DIFFERS") + "; "
                + "; ".join(f"{p}: ngspice {''.join(self.spice[p])} model {''.join(self.model[p])}"
                            for p in self.spice))


def check(cells=LOGIC_CELLS, corners=CHECK_CORNERS, stimuli=None, label="check",
          sources: dict[str, Path] | None = None) -> list[Verdict]:
    """ngspice and the model on every cell at every corner; one run folder per label."""
    stimuli = stimuli or L.STIMULI
    jobs, keys = [], []
    for corner, temp_c in corners:
        for c in cells:
            jobs.append(spice_job(c, stimuli[c], corner, temp_c, label))
            keys.append((c, corner, temp_c))
    res = sim.run_many(jobs)
    out = []
    for (c, corner, temp_c), r in zip(keys, res):
        sp, changes = spice_reads(c, stimuli[c], r)
        md = model_reads(c, stimuli[c], build_dir("hbt_models", label, c), (sources or {}).get(c))
        hp = half_period_s(changes[outputs(c)[0]], stimuli[c]) if c in OSCILLATORS else None
        out.append(Verdict(c, L.corner_name(corner, temp_c), sp, md, hp))
    return out
