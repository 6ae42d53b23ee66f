"""Function check of a row cell: ngspice on a netlist against its Verilog model.

The same vector set drives both: iverilog runs the cell's ``.v`` (the reference),
ngspice runs the netlist (hand CDL or extracted) with the kit models.  Each vector
is held for ``step_ns``; outputs are sampled at the end of the step.  Verilog
samples that are X (flop state not yet defined) are not compared.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import sim, spec
from ..build import build_dir
from ..errors import IrisError, ToolError
from .netlist import Subckt, cell_dir, to_ngspice

# VDD per kit MOS corner, from the library spec's row corners (tt 1.2, ss 1.08, ff 1.32 V)
SUPPLY_V = {c.process: c.vdd_v for c in spec.load().row_corners}
MOS_SECTION = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
EDGE_PS = 50.0      # input rise/fall time
LOAD_FF = 5.0       # capacitive load on every output


@dataclass
class VectorSet:
    inputs: list       # input pin names, in column order of the vectors
    outputs: list
    vectors: list      # list of tuples of 0/1 per input
    step_ns: float = 1.0


def verilog_outputs(cell: str, vs: VectorSet, run_dir: Path) -> list[dict]:
    """Outputs of the cell's Verilog model at the end of each step (0/1/None for X)."""
    vfile = cell_dir(cell) / f"{cell}.v"
    tb = run_dir / "tb.v"
    lines = ["`timescale 1ps/1ps", "module tb;"]
    lines += [f"  reg {p};" for p in vs.inputs] + [f"  wire {p};" for p in vs.outputs]
    conns = ", ".join(f".{p}({p})" for p in vs.inputs + vs.outputs)
    lines.append(f"  {cell} dut ({conns});")
    step = int(round(vs.step_ns * 1000))
    lines.append("  initial begin")
    for vec in vs.vectors:
        lines.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in zip(vs.inputs, vec)))
        lines.append(f"    #{step - 1};")
        lines.append('    $display("%b' + "%b" * (len(vs.outputs) - 1) + '", '
                     + ", ".join(vs.outputs) + ");")
        lines.append("    #1;")
    lines += ["    $finish;", "  end", "endmodule"]
    tb.write_text("\n".join(lines) + "\n")
    vvp = run_dir / "tb.vvp"
    for argv in (["iverilog", "-o", str(vvp), str(tb), str(vfile)], ["vvp", "-n", str(vvp)]):
        proc = subprocess.run(argv, capture_output=True, text=True, cwd=run_dir)
        if proc.returncode != 0:
            raise ToolError(f"{argv[0]} failed on {cell}: {proc.stderr[-800:]}")
    rows = [ln.strip() for ln in proc.stdout.splitlines() if ln.strip() and set(ln.strip()) <= set("01xz")]
    if len(rows) != len(vs.vectors):
        raise ToolError(f"{cell}: Verilog run gave {len(rows)} samples for {len(vs.vectors)} vectors")
    return [{p: (int(c) if c in "01" else None) for p, c in zip(vs.outputs, row)} for row in rows]


def spice_deck(sub: Subckt, vs: VectorSet, vdd_v: float) -> str:
    step_s = vs.step_ns * 1e-9
    edge = EDGE_PS * 1e-12
    out = [to_ngspice(sub), f"VDD VDD 0 {vdd_v}", "VSS VSS 0 0"]
    for k, pin in enumerate(vs.inputs):
        pts = []
        prev = vs.vectors[0][k]
        pts.append(f"0 {prev * vdd_v:g}")
        for i, vec in enumerate(vs.vectors[1:], start=1):
            if vec[k] != prev:
                t0 = i * step_s
                pts.append(f"{t0:.6e} {prev * vdd_v:g} {t0 + edge:.6e} {vec[k] * vdd_v:g}")
                prev = vec[k]
        out.append(f"V{pin} {pin} 0 PWL({' '.join(pts)})")
    for pin in vs.outputs:
        out.append(f"C{pin} {pin} 0 {LOAD_FF}f")
    order = [p if p in vs.inputs + vs.outputs else p for p in sub.pins]
    out.append(f"XDUT {' '.join(order)} {sub.name}")
    # 20 ps print/max step: outputs are sampled as logic levels at the end of 1 ns steps
    out.append(f".tran 20p {len(vs.vectors) * step_s:.6e}")
    return "\n".join(out) + "\n"


def spice_outputs(sub: Subckt, vs: VectorSet, corner: str, temp_c: float, name: str) -> list[dict]:
    if corner not in SUPPLY_V:
        raise IrisError(f"unknown corner {corner!r} (use one of {sorted(SUPPLY_V)})")
    vdd = SUPPLY_V[corner]
    res = sim.run(spice_deck(sub, vs, vdd), corner={"mos": MOS_SECTION[corner]}, temp_c=temp_c, name=name)
    vec = res.vectors()
    t = vec["time"]
    samples = []
    for i in range(len(vs.vectors)):
        ts = (i + 1) * vs.step_ns * 1e-9 * 0.995
        row = {}
        for p in vs.outputs:
            key = next(k for k in vec if k.lower() in (f"v({p.lower()})", p.lower()))
            v = float(np.interp(ts, t, vec[key]))
            row[p] = 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None
        samples.append(row)
    return samples


def compare(cell: str, sub: Subckt, vs: VectorSet, corner: str = "tt", temp_c: float = 27.0,
            tag: str = "cdl") -> list[str]:
    """Mismatches (text lines) between ngspice on ``sub`` and the Verilog model; [] = match."""
    run_dir = build_dir("rowcells", "func", f"{cell}_{tag}_{corner}")
    ref = verilog_outputs(cell, vs, run_dir)
    got = spice_outputs(sub, vs, corner, temp_c, name=f"rowfunc_{cell}_{tag}_{corner}")
    bad = []
    compared = 0
    for i, (r, g) in enumerate(zip(ref, got)):
        for p in vs.outputs:
            if r[p] is None:
                continue
            compared += 1
            if g[p] != r[p]:
                bad.append(f"{cell} step {i} inputs {dict(zip(vs.inputs, vs.vectors[i]))}: "
                           f"{p} verilog={r[p]} spice={g[p]}")
    if compared == 0:
        bad.append(f"{cell}: no defined Verilog output to compare")
    return bad
