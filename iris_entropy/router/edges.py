"""What a block may put at its left and right outline.

Blocks of one row stand side by side with their bottoms aligned (R0 or MY; a flipped
row, MX or R180, aligns their tops, which is the same thing upside down).  Two
touching shapes on one layer are one conductor, so the outline is where the nets of
two neighbours would join.  The rule that keeps them apart:

* a Metal3 strap runs to the outline only on an *edge lane* and only with that lane's
  net: the bottom channel's first strap lane carries VBIAS and its second VSS, at the
  same height from the bottom in every block; the top channel's topmost lane carries
  VCC (:data:`BOTTOM_LANES`, :data:`TOP_LANES`).  A neighbour of another height meets
  a VCC lane with its own VCC lane or with nothing (its bottom lanes lie lower than
  any block's top channel);
* every other shape on a conducting layer keeps :func:`keepout_um` from the outline:
  half its layer's spacing, so two neighbours' shapes stand a full space apart, and on
  Metal3 the wide-line space, so it stands clear of a neighbour's edge lane.

Signal pins therefore sit just inside the outline (a router reaches them there), and
straps of other nets (irb_cml2cmos's VDD, a VSS strap on the VBIAS lane) stop short of it.
"""
from __future__ import annotations

import math

from .. import tech

BOTTOM_LANES = ("VBIAS", "VSS")   # channel 0's strap lanes, bottom-up
TOP_LANES = ("VCC",)              # the top channel's strap lanes, top-down
EDGE_NETS = frozenset(BOTTOM_LANES + TOP_LANES)   # the only nets that may join across an outline

# conducting drawing layers held off the outline, with the kit rule of their spacing
_SPACE_RULE = {"Activ": "Act_b", "GatPoly": "Gat_b", "Metal1": "M1_b", "Metal2": "Mn_b"}
GRID_UM = 0.005


def keepout_um(layer: str) -> float:
    """Distance a non-lane shape on ``layer`` keeps from the left/right outline."""
    if layer == "Metal3":
        need = float(tech.rule("Mn_e"))        # next to a neighbour's strap reaching the outline
    else:
        need = float(tech.rule(_SPACE_RULE[layer])) / 2
    return round(math.ceil(need / GRID_UM - 1e-9) * GRID_UM, 4)


def checked_layers() -> tuple[str, ...]:
    return tuple(_SPACE_RULE) + ("Metal3",)


def edge_straps(straps: dict[str, int], top_channel: int) -> set[str]:
    """The strap nets of a block that run to the outline: those on their edge lane.

    ``straps``: net -> channel, in lane order (a channel's straps stack in this order:
    bottom-up); ``top_channel``: the index of the channel above the top row."""
    bottom = [n for n, k in straps.items() if k == 0]
    top = [n for n, k in straps.items() if k == top_channel][::-1]
    out = {n for n, lane in zip(bottom, BOTTOM_LANES) if n == lane}
    out |= {n for n, lane in zip(top, TOP_LANES) if n == lane}
    return out


def outline_intruders(cell, width_um: float, allowed: list[tuple[str, tuple]]) -> list[str]:
    """Shapes of the flattened ``cell`` nearer the left/right outline than their keep-out.

    ``allowed``: (layer, (x0, y0, x1, y1)) of the edge-lane straps, which may reach it."""
    flat = cell.copy(cell.name + "__edges").flatten()
    keys = {tech.layer(ly): ly for ly in checked_layers()}
    out = []
    for p in flat.polygons:
        ly = keys.get((p.layer, p.datatype))
        if ly is None:
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        box = tuple(round(v, 3) for v in (x0, y0, x1, y1))
        if (ly, box) in allowed:
            continue
        k = keepout_um(ly)
        if x0 < k - 1e-6 or x1 > width_um - k + 1e-6:
            out.append(f"{ly} ({box[0]:g}, {box[1]:g}; {box[2]:g}, {box[3]:g}) within {k:g} um of the "
                       f"outline (x 0 / {width_um:g})")
    return out
