"""Extracted capacitance balance of each block's differential nets (klayout-pex).

For every differential net pair the router drew (:attr:`BlockSpec.diff_nets`:
the collectors and bases of each mirror pair), the total extracted capacitance
of each net -- the sum of every capacitor touching it, to ground and to every
other net -- and the imbalance between the two.  The arbiter's fairness
depends on these numbers.

Internal nets carry no label in the block, so the extraction runs on a copy of
the GDS (``<out>/pex/<name>_labelled.gds``) with a Metal2 text label on each
differential net's trunk; the block's own GDS is left as it is.  HBT cells
extract in kpex CC mode: capacitances only, no resistance (klayout-pex 0.6.12's
IHP tech has no resistance model for the emitter window EmWind), see
:mod:`iris_entropy.verify.pex`.
"""
from __future__ import annotations

import csv
import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import tech
from ..verify.pex import pex_run
from .cells import BuiltBlock


@dataclass
class DiffCap:
    cell: str
    net_a: str
    net_b: str
    c_a_fF: float
    c_b_fF: float

    @property
    def delta_fF(self) -> float:
        return round(self.c_a_fF - self.c_b_fF, 4)

    @property
    def imbalance_pct(self) -> float:
        """|C_a - C_b| over their mean, in percent."""
        mean = (self.c_a_fF + self.c_b_fF) / 2
        return round(100 * abs(self.c_a_fF - self.c_b_fF) / mean, 3) if mean else 0.0


def label_name(net: str) -> str:
    """A net name usable as a layout text (hierarchical ``X1/ES`` -> ``X1_ES``)."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def labelled_copy(block: BuiltBlock, nets: list[str], out: Path) -> Path:
    """The block GDS with a Metal2 text label on each of ``nets``' trunks."""
    lib = gdstk.read_gds(str(block.gds))
    top = next(c for c in lib.cells if c.name == block.name)
    have = {lb.text for lb in top.labels}
    points = dict(block.trunk_point_um)
    ln, dt = tech.layer("Metal2.text")
    for net in nets:
        if label_name(net) in have or net not in points:
            continue   # a pin (already labelled) or a net without a trunk
        top.add(gdstk.Label(label_name(net), points[net], layer=ln, texttype=dt))
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def net_caps_fF(netlist: Path, top: str) -> dict[str, float]:
    """Net -> summed capacitance (fF) of every capacitor touching it in ``.SUBCKT top``."""
    text = netlist.read_text(errors="replace")
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(top)}\b(.*?)^\.ends", text)
    if m is None:
        raise ValueError(f"{netlist}: no .SUBCKT {top}")
    caps: dict[str, float] = {}
    for line in m.group(1).splitlines()[1:]:   # [0]: the rest of the .SUBCKT line (ports)
        w = line.split()
        if len(w) >= 4 and w[0][0] in "Cc":
            val = tech.parse_si(w[3]) * 1e15
            for n in {w[1], w[2]}:
                caps[n] = caps.get(n, 0.0) + val
    return caps


def diff_caps(block: BuiltBlock) -> tuple[list[DiffCap], str]:
    """Capacitance of each differential net pair of ``block``; and the extraction note."""
    nets = [n for pair in block.diff_nets for n in pair]
    gds = labelled_copy(block, nets, block.out_dir / "pex" / f"{block.name}_labelled.gds")
    res = pex_run(gds, block.name, run_dir=block.out_dir / "pex" / "run")
    caps = net_caps_fF(res.netlist, block.name)
    out = []
    for a, b in block.diff_nets:
        ca, cb = caps.get(label_name(a)), caps.get(label_name(b))
        if ca is None or cb is None:
            raise ValueError(f"{block.name}: extracted netlist {res.netlist} names no net "
                             f"{label_name(a) if ca is None else label_name(b)}")
        out.append(DiffCap(block.name, a, b, round(ca, 4), round(cb, 4)))
    return out, res.note


def write_csv(rows: list[DiffCap], path: Path) -> Path:
    """CSV: cell, net_a, net_b, C_a (fF), C_b (fF), delta (fF), imbalance (%)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["cell", "net_a", "net_b", "c_a_fF", "c_b_fF", "delta_fF", "imbalance_pct"])
        for r in rows:
            w.writerow([r.cell, r.net_a, r.net_b, r.c_a_fF, r.c_b_fF, r.delta_fF, r.imbalance_pct])
    return path
