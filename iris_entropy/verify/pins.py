"""Pin labels for LVS.

The kit LVS deck names a net only from a text on a layer's ``.text`` purpose
(datatype 25, e.g. Metal1 8/25); the primitives (like the kit PCells) carry
pin *shapes* (datatype 2) and a TEXT (63/0) note, but no such label.  This
module writes a copy of a layout whose top cell gains those labels, so a lone
primitive can be compared with a hand CDL.  The device geometry is untouched.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..errors import IrisError


@dataclass(frozen=True)
class PinLabel:
    """A net name placed at (``x_um``, ``y_um``) on layer ``layer`` (``'Metal1'``, ``'Substrate'`` ...)."""

    net: str
    layer: str
    x_um: float
    y_um: float


def text_layer(layer: str) -> tuple[int, int]:
    """(layer, datatype) the LVS deck reads net names from for ``layer`` (its ``.text`` purpose)."""
    try:
        return tech.layer(f"{layer}.text")
    except KeyError as exc:
        raise IrisError(f"layer {layer!r} has no .text purpose in the kit: LVS cannot name "
                        f"a net on it") from exc


def pin_shapes_um(gds: Path, top: str) -> list[tuple[str, tuple[float, float, float, float]]]:
    """Every pin shape (datatype 2) under ``top`` as (layer name, (x1, y1, x2, y2) in um)."""
    import klayout.db as kdb

    from .drc import check_gds_top

    gds = check_gds_top(gds, top)
    layout = kdb.Layout()
    layout.read(str(gds))
    names = {v: k.split(".")[0] for k, v in tech.layers().items() if k.endswith(".pin")}
    cell = layout.cell(top)
    out = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        name = names.get((info.layer, info.datatype))
        if name is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            if not it.shape().is_text():
                box = it.shape().bbox().transformed(it.trans())
                out.append((name, (box.left * layout.dbu, box.bottom * layout.dbu,
                                   box.right * layout.dbu, box.top * layout.dbu)))
            it.next()
    return out


def with_pin_labels(gds: Path, top: str, labels: list[PinLabel], out_gds: Path) -> Path:
    """Write ``out_gds``: ``gds`` with ``labels`` added to cell ``top``.  Returns ``out_gds``."""
    import klayout.db as kdb

    from .drc import check_gds_top

    gds = check_gds_top(gds, top)
    if not labels:
        raise IrisError(f"no pin labels given for {top}: LVS would see no named net")
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    for lab in labels:
        ln, dt = text_layer(lab.layer)
        li = layout.layer(ln, dt)
        pos = kdb.DTrans(kdb.DVector(lab.x_um, lab.y_um))
        cell.shapes(li).insert(kdb.DText(lab.net, pos))
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_gds))
    return out_gds
