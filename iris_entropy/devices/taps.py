"""ptap1 / ntap1: substrate and well ties (needed beside MOS for the latch-up rules).

Geometry follows the kit PCells ``ptap1``/``ntap1``, redrawn in gdstk: an Activ
rectangle ``w_um`` x ``l_um`` filled with a centred contact array (wider cut
spacing Cnt_b1 once the array reaches Cnt_b1_nr cuts both ways), Metal1 over
the array with end caps, and pSD (ptap1) or NWell + nBuLay (ntap1) around.

Ports: TIE (Metal1 over the contacts) and SUB (Substrate, ptap1) or WELL (NWell, ntap1).
"""
from __future__ import annotations

import math

import gdstk

from .. import tech
from .common import CellDrawer, grid_fix, kit_value, pcell_um, um_name


def ptap1(w_um: float = 0.78, l_um: float = 0.78, name: str | None = None) -> gdstk.Cell:
    """Substrate tie, Activ ``w_um`` x ``l_um`` (um, kit range ptap1_minLW..maxLW)."""
    return _tap("ptap1", w_um, l_um, name)


def ntap1(w_um: float = 0.78, l_um: float = 0.78, name: str | None = None) -> gdstk.Cell:
    """N-well tie, Activ ``w_um`` x ``l_um`` (um, kit range ntap1_minLW..maxLW)."""
    return _tap("ntap1", w_um, l_um, name)


def contact_array(d: CellDrawer, x1: float, y1: float, x2: float, y2: float,
                  size: float, space: float, over: float) -> tuple[float, float, float, float]:
    """Centred Cont array inside a box (the kit's DrawContArray); returns the array's bbox."""
    eps = kit_value("epsilon1")
    xanz = math.floor((x2 - x1 - 2 * over + space + eps) / (size + space))
    yanz = math.floor((y2 - y1 - 2 * over + space + eps) / (size + space))
    if xanz >= kit_value("Cnt_b1_nr") and yanz >= kit_value("Cnt_b1_nr"):
        # large arrays need the wider cut spacing
        space = kit_value("Cnt_b1")
        xanz = math.floor((x2 - x1 - 2 * over + space + eps) / (size + space))
        yanz = math.floor((y2 - y1 - 2 * over + space + eps) / (size + space))
    xoff = grid_fix((x2 - x1 - (xanz * (size + space) - space + 2 * over)) / 2)
    yoff = grid_fix((y2 - y1 - (yanz * (size + space) - space + 2 * over)) / 2)
    for j in range(yanz):
        for i in range(xanz):
            d.rect("Cont", x1 + xoff + over + (size + space) * i, y1 + yoff + over + (size + space) * j,
                   x1 + xoff + over + (size + space) * i + size, y1 + yoff + over + (size + space) * j + size)
    return (x1 + xoff + over, y1 + yoff + over,
            x1 + xoff + over + xanz * size + (xanz - 1) * space,
            y1 + yoff + over + yanz * size + (yanz - 1) * space)


def _tap(device: str, w_um: float, l_um: float, name: str | None) -> gdstk.Cell:
    tech.check_range(device, "w_um", w_um, f"{device}_minLW", f"{device}_maxLW", scale=1e6)
    tech.check_range(device, "l_um", l_um, f"{device}_minLW", f"{device}_maxLW", scale=1e6)
    w, l = pcell_um(w_um), pcell_um(l_um)
    d = CellDrawer(name or f"{device}_w{um_name(w_um)}_l{um_name(l_um)}")
    endcap = kit_value("M1_c1")
    metal_over = kit_value("M1_c")
    bl, bb, br, bt = contact_array(d, 0, 0, w, l, kit_value("Cnt_a"), kit_value("Cnt_b"), kit_value("Cnt_c"))
    bl, bb, br, bt = bl - metal_over, bb - metal_over, br + metal_over, bt + metal_over
    d.rect("Metal1", bl, bb - endcap, br, bt + endcap)
    d.rect("Activ", 0, 0, w, l)
    if device == "ptap1":
        d.rect("Metal1.pin", bl, bb, br, bt)
        d.pin("TIE", "Metal1", bl, bb, br, bt)
        over = kit_value("pSD_c1")
        d.rect("pSD", -over, -over, w + over, l + over)
        d.pin("SUB", "Substrate", 0, 0, w, l)
        well_name, well_layer = "sub!", "Substrate"
    else:
        d.rect("Metal1.pin", bl, bb - endcap, br, bt + endcap)
        d.pin("TIE", "Metal1.pin", bl, bb, br, bt)
        d.rect("NWell.pin", 0, 0, w, l)
        over = kit_value("NW_e")
        d.rect("NWell", -over, -over, w + over, l + over)
        d.rect("nBuLay", -over, -over, w + over, l + over)
        d.pin("WELL", "NWell", 0, 0, w, l)
        well_name, well_layer = "well", "NWell"
    d.label("TEXT", well_name, w / 2, 0.01, 0.15)
    d.label(well_layer, well_name, w / 2, 0.01, 0.15)
    return d.finish()
