"""Via stacks: Cont and Via1..Via4 arrays from a bottom layer up to a top metal.

Geometry follows the kit PCell ``via_stack`` (centred on the origin), redrawn
in gdstk: for each cut level a ``columns`` x ``rows`` array of cuts, each
metal sized to enclose the cut arrays below and above it, grown to the
layer's minimum width.  Enclosure is the end-cap value along the array's
longer side (the kit's rule); the wider cut spacing applies along x only,
once the array exceeds the kit's count both ways (again the kit's choice).

Bottom layer: Activ, GatPoly or Metal1..Metal4; top layer Metal1..Metal5
(the TopVia levels take separate array sizes in the kit and are not offered).

Ports: one per metal layer of the stack, named after the layer (e.g. 'Metal2').
"""
from __future__ import annotations

from ..errors import ParamRangeError
from dataclasses import dataclass

import gdstk

from .common import CellDrawer, kit_value


@dataclass(frozen=True)
class CutLevel:
    """Rule keys (kit names) of one cut level between two layers."""

    bottom: str
    cut: str
    top: str
    width: str
    space: str
    space_big: str
    space_big_nr: str
    enc_bottom: str
    enc_bottom_endcap: str
    enc_top: str
    enc_top_endcap: str
    bottom_min_w: str
    top_min_w: str


CUT_LEVELS = [
    CutLevel("GatPoly", "Cont", "Metal1", "Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr",
             "Cnt_d", "Cnt_d", "M1_c", "M1_c1", "Cnt_a", "M1_a"),
    CutLevel("Activ", "Cont", "Metal1", "Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr",
             "Cnt_d", "Cnt_d", "M1_c", "M1_c1", "Cnt_a", "M1_a"),
    CutLevel("Metal1", "Via1", "Metal2", "V1_a", "V1_b", "V1_b1", "V1_b1_nr",
             "V1_c", "V1_c1", "Mn_c", "Mn_c1", "M1_a", "Mn_a"),
    CutLevel("Metal2", "Via2", "Metal3", "Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr",
             "Vn_c", "Vn_c1", "Mn_c", "Mn_c1", "Mn_a", "Mn_a"),
    CutLevel("Metal3", "Via3", "Metal4", "Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr",
             "Vn_c", "Vn_c1", "Mn_c", "Mn_c1", "Mn_a", "Mn_a"),
    CutLevel("Metal4", "Via4", "Metal5", "Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr",
             "Vn_c", "Vn_c1", "Mn_c", "Mn_c1", "Mn_a", "Mn_a"),
]

BOTTOM_LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4"]
TOP_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
_METAL_ORDER = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def cut_levels(bottom_layer: str, top_layer: str) -> list[CutLevel]:
    if bottom_layer not in BOTTOM_LAYERS:
        raise ParamRangeError(f"via_stack: bottom_layer={bottom_layer!r} not allowed; allowed: {BOTTOM_LAYERS}")
    if top_layer not in TOP_LAYERS:
        raise ParamRangeError(f"via_stack: top_layer={top_layer!r} not allowed; allowed: {TOP_LAYERS}")
    if bottom_layer in _METAL_ORDER and _METAL_ORDER.index(top_layer) <= _METAL_ORDER.index(bottom_layer):
        raise ParamRangeError(f"via_stack: top_layer={top_layer!r} must lie above bottom_layer={bottom_layer!r}")
    # walk up from the bottom layer; GatPoly and Activ share the Cont level
    levels: list[CutLevel] = []
    for level in CUT_LEVELS:
        if not levels:
            if level.bottom == bottom_layer:
                levels.append(level)
        elif level.cut not in {lv.cut for lv in levels}:
            levels.append(level)
        if levels and level.top == top_layer:
            break
    return levels


def _count(param: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or int(value) != value or value < 1:
        raise ParamRangeError(f"via_stack: {param}={value!r} must be an integer >= 1 (cuts per array side)")
    return int(value)


class _Array:
    """One cut array: sizes and boxes as the kit's ViaArrayInfo computes them."""

    def __init__(self, level: CutLevel, nx: int, ny: int):
        self.level, self.nx, self.ny = level, nx, ny
        self.width = kit_value(level.width)
        big = nx > kit_value(level.space_big_nr) and ny > kit_value(level.space_big_nr)
        self.space_x = kit_value(level.space_big) if big else kit_value(level.space)
        self.space_y = kit_value(level.space)
        self.array_w = nx * self.width + (nx - 1) * self.space_x
        self.array_h = ny * self.width + (ny - 1) * self.space_y

    def _enc(self, side: str, endcap: str) -> tuple[float, float]:
        # the end cap goes on the sides across the array's longer extent
        e, ec = kit_value(side), kit_value(endcap)
        return (e, ec) if self.nx < self.ny else (ec, e)

    def cuts(self):
        for i in range(self.nx):
            x0 = i * self.space_x + i * self.width - self.array_w / 2
            for j in range(self.ny):
                y0 = j * self.space_y + j * self.width - self.array_h / 2
                yield (x0, y0, x0 + self.width, y0 + self.width)

    @staticmethod
    def _grow_to_min(box, min_w: float) -> tuple[float, float, float, float]:
        left, bottom, right, top = box
        w, h = right - left, top - bottom
        cx, cy = left + w / 2, bottom + h / 2
        w, h = max(w, min_w), max(h, min_w)
        return (cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def bottom_box(self, below: "_Array | None"):
        ex, ey = self._enc(self.level.enc_bottom, self.level.enc_bottom_endcap)
        w, h = self.array_w + ex * 2, self.array_h + ey * 2
        box = (-w / 2, -h / 2, w / 2, h / 2)
        if below is not None:
            prev = below.top_box()
            box = (min(box[0], prev[0]), min(box[1], prev[1]), max(box[2], prev[2]), max(box[3], prev[3]))
        return self._grow_to_min(box, kit_value(self.level.bottom_min_w))

    def top_box(self):
        ex, ey = self._enc(self.level.enc_top, self.level.enc_top_endcap)
        w, h = self.array_w + ex * 2, self.array_h + ey * 2
        return self._grow_to_min((-w / 2, -h / 2, w / 2, h / 2), kit_value(self.level.top_min_w))


def via_stack(bottom_layer: str = "Metal1", top_layer: str = "Metal2", columns: int = 2, rows: int = 2,
              name: str | None = None) -> gdstk.Cell:
    """Cut stack from ``bottom_layer`` to ``top_layer``, each level ``columns`` x ``rows`` cuts,
    centred on (0, 0).  Layers by kit name; see BOTTOM_LAYERS / TOP_LAYERS."""
    levels = cut_levels(bottom_layer, top_layer)
    nx, ny = _count("columns", columns), _count("rows", rows)
    d = CellDrawer(name or f"via_stack_{bottom_layer}_{top_layer}_{nx}x{ny}")
    below = None
    for level in levels:
        array = _Array(level, nx, ny)
        for box in array.cuts():
            d.rect(level.cut, *box)
        box = array.bottom_box(below)
        d.rect(level.bottom, *box)
        if level.bottom.startswith("Metal"):
            d.pin(level.bottom, level.bottom, *box, draw=False)
        below = array
    box = below.top_box()
    d.rect(below.level.top, *box)
    d.pin(below.level.top, below.level.top, *box, draw=False)
    return d.finish()
