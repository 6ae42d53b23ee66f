"""Where placed blocks join each other's nets: connectivity of the layout's own shapes.

Two touching shapes on one layer are one polygon, so the kit DRC cannot see a short
between two placed blocks; this check can.  KLayout extracts the nets of ``top``
hierarchically on the metal and via layers (Metal1 .. Metal4) with the blocks'
pin labels; every net of the top cell that reaches into two or more placed
instances is a *join*.  A join is allowed only when every instance side of it is a
net of one and the same name, and that name is in ``allowed`` (the strap nets that
may run across an outline, :data:`iris_entropy.router.edges.EDGE_NETS`); anything
else (two different pins, an unlabelled inner net) is a short.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..errors import IrisError

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4")


@dataclass(frozen=True)
class Join:
    """One net of the top cell touching several instances: (instance, its net name) each."""
    sides: tuple[tuple[str, str], ...]
    allowed: bool

    def text(self) -> str:
        what = "joins" if self.allowed else "SHORT"
        return f"{what} " + " + ".join(f"{i}.{n}" for i, n in self.sides)


def joins(gds: Path, top: str, allowed=frozenset()) -> list[Join]:
    """Every cross-instance net of cell ``top`` in ``gds`` (see module doc)."""
    import klayout.db as db

    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise IrisError(f"{gds}: no cell {top}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, ly.cell(top), []))
    regs = {n: l2n.make_layer(ly.layer(*tech.layer(n)), n) for n in STACK}
    for n in STACK:
        l2n.connect(regs[n])
    for a, b in zip(STACK, STACK[1:]):
        l2n.connect(regs[a], regs[b])
    for n in LABELLED:
        t = l2n.make_text_layer(ly.layer(*tech.layer(f"{n}.text")), f"{n}_text")
        l2n.connect(regs[n], t)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top)
    if circuit is None:
        raise IrisError(f"{gds}: no circuit extracted for {top}")
    out = []
    for net in circuit.each_net():
        sides = []
        for ref in net.each_subcircuit_pin():
            sc = ref.subcircuit()
            inner = sc.circuit_ref().net_for_pin(ref.pin().id())
            name = inner.name if inner is not None and inner.name else "(unlabelled net)"
            where = f"{sc.circuit_ref().name}@({sc.trans.disp.x:g},{sc.trans.disp.y:g})"
            sides.append((sc.name or where, name))
        if len({i for i, _ in sides}) < 2:
            continue
        names = {n for _, n in sides}
        ok = len(names) == 1 and names <= set(allowed)
        out.append(Join(tuple(sorted(sides)), ok))
    return sorted(out, key=lambda j: j.sides)


def shorts(gds: Path, top: str, allowed=frozenset()) -> list[Join]:
    """The joins that are not allowed."""
    return [j for j in joins(gds, top, allowed) if not j.allowed]
