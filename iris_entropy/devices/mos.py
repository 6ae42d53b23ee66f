"""sg13_lv_nmos / sg13_lv_pmos: low-voltage MOS transistors with ``ng`` gate fingers.

Geometry follows the kit PCells ``nmos``/``pmos``, redrawn in gdstk:
alternating source/drain contact columns and GatPoly fingers over one Activ
strip; pmos adds pSD and an NWell.  ``w_um`` is the TOTAL width (the kit
divides it over the fingers and snaps each finger to the 5 nm grid).

The two kit PCells differ in small ways that are kept on purpose:
nmos draws its pins on Metal1.pin / GatPoly.pin; pmos draws them on the
drawing layers and adds a bulk pin box on the Substrate layer; pmos counts
contacts per column leaving room for the Metal1 end caps.

Ports: S, D (Metal1 columns of the first finger), G (first gate finger); pmos also B.
"""
from __future__ import annotations

from ..errors import ParamRangeError
import math

import gdstk

from .. import tech
from .common import CellDrawer, check_positive_int, grid_fix, kit_value, pcell_um, um_name

KIT_NAME = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def sg13_lv_nmos(w_um: float = 0.15, l_um: float = 0.13, ng: int = 1, name: str | None = None) -> gdstk.Cell:
    """LV nmos: total width ``w_um`` and gate length ``l_um`` in um, ``ng`` fingers (kit ranges)."""
    return _mos("sg13_lv_nmos", w_um, l_um, ng, name)


def sg13_lv_pmos(w_um: float = 0.15, l_um: float = 0.13, ng: int = 1, name: str | None = None) -> gdstk.Cell:
    """LV pmos: total width ``w_um`` and gate length ``l_um`` in um, ``ng`` fingers (kit ranges)."""
    return _mos("sg13_lv_pmos", w_um, l_um, ng, name)


def _check(device: str, w_um: float, l_um: float, ng) -> int:
    kit = KIT_NAME[device]
    tech.check_range(device, "w_um", w_um, f"{kit}_minW", f"{kit}_maxW", scale=1e6)
    tech.check_range(device, "l_um", l_um, f"{kit}_minL", f"{kit}_maxL", scale=1e6)
    ng = check_positive_int(device, "ng", ng, f"{kit}_maxNG")
    w_min = tech.pcell_param(f"{kit}_minW") * 1e6
    if w_um / ng < w_min - 1e-9:
        # the kit would draw fingers narrower than its own minimum width
        raise ParamRangeError(f"{device}: w_um/ng = {w_um:g}/{ng} = {w_um / ng:g} um per finger is below "
                         f"the kit minimum width {w_min:g} um ({kit}_minW); allowed ng <= "
                         f"{math.floor(w_um / w_min + 1e-9)}")
    return ng


def _contact_column(d: CellDrawer, xl: float, yl: float, xh: float, yh: float,
                    ox: float, oy: float, size: float, space: float) -> None:
    """Contacts spread evenly over a box, each edge snapped down to grid (the kit's contactArray)."""
    eps = kit_value("epsilon1")
    w, h = xh - xl, yh - yl
    nx = math.floor((w - ox * 2 + space) / (size + space) + eps)
    ny = math.floor((h - oy * 2 + space) / (size + space) + eps)
    if nx <= 0 or ny <= 0:
        return
    dsx = 0 if nx == 1 else (w - ox * 2 - size * nx) / (nx - 1)
    dsy = 0 if ny == 1 else (h - oy * 2 - size * ny) / (ny - 1)
    x = (w - size) / 2 if nx == 1 else ox
    for _ in range(nx):
        y = (h - size) / 2 if ny == 1 else oy
        for _ in range(ny):
            d.rect("Cont", xl + grid_fix(x), yl + grid_fix(y), xl + grid_fix(x + size), yl + grid_fix(y + size))
            y = y + size + dsy
        x = x + size + dsx


def _mos(device: str, w_um: float, l_um: float, ng, name: str | None) -> gdstk.Cell:
    ng = _check(device, w_um, l_um, ng)
    pmos = device == "sg13_lv_pmos"
    kit = KIT_NAME[device]
    eps = kit_value("epsilon1")
    endcap = kit_value("M1_c1")
    cont_size = kit_value("Cnt_a")
    cont_dist = kit_value("Cnt_b")
    cont_over = kit_value("Cnt_c")
    metal_over = kit_value("M1_c")
    poly_ext = kit_value("Gat_c")
    poly_cont_dist = kit_value("Cnt_f")
    small_w_poly_cont_dist = cont_over + kit_value("Gat_d")
    cont_act_min = 2 * cont_over + cont_size

    d = CellDrawer(name or f"{device}_w{um_name(w_um)}_l{um_name(l_um)}_ng{ng}")
    w = grid_fix(pcell_um(w_um) / ng)  # width of one finger
    l = grid_fix(pcell_um(l_um))
    if endcap < metal_over:
        endcap = metal_over
    if w < cont_act_min - eps:
        # a narrow finger: its Activ widens at the contacts, so the gate keeps off the corner
        poly_cont_dist = small_w_poly_cont_dist
    diffoffset = 0
    if w < cont_act_min:
        diffoffset = grid_fix((cont_act_min - w) / 2)

    distc = cont_size + cont_dist
    if pmos:
        ncont = math.floor((w - 2 * cont_over + cont_dist - 2 * endcap) / distc + eps)
    else:
        ncont = math.floor((w - 2 * cont_over + cont_dist) / (cont_size + cont_dist) + eps)
    if ncont == 0:
        ncont = 1
    diff_cont_offset = grid_fix((w - 2 * cont_over - ncont * cont_size - (ncont - 1) * cont_dist) / 2)

    metal_pin = "Metal1" if pmos else "Metal1.pin"
    gate_pin = "GatPoly" if pmos else "GatPoly.pin"
    xcont_beg = 0 + cont_over
    ycont_beg = 0 + cont_over
    ycont_cnt = ycont_beg + diffoffset + diff_cont_offset
    xcont_end = xcont_beg + cont_size
    y_met1 = min(ycont_cnt - endcap, 0 + diffoffset)
    y_met2 = max(ycont_cnt + cont_size + (ncont - 1) * distc + endcap, w + diffoffset)

    def sd_column(port: str | None) -> None:
        box = (xcont_beg - metal_over, y_met1, xcont_end + metal_over, y_met2)
        d.rect("Metal1", *box)
        _contact_column(d, xcont_beg, 0, xcont_end, w + diffoffset * 2, 0, cont_over, cont_size, cont_dist)
        if port:
            d.pin(port, metal_pin, *box)
        d.rect("Activ", xcont_beg - cont_over, ycont_beg - cont_over,
               xcont_end + cont_over, ycont_beg + cont_size + cont_over)

    sd_column("S")
    ypoly_beg = ypoly_end = 0.0
    for i in range(1, ng + 1):
        xpoly_beg = xcont_end + poly_cont_dist
        ypoly_beg = 0 - poly_ext
        xpoly_end = xpoly_beg + l
        ypoly_end = w + poly_ext
        gate = (xpoly_beg, ypoly_beg + diffoffset, xpoly_end, ypoly_end + diffoffset)
        d.rect("GatPoly", *gate)
        d.rect("HeatTrans", *gate)
        d.label("HeatTrans", kit, (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2, 0.001)
        if i == 1:
            d.label("TEXT", kit, (xpoly_beg + xpoly_end) / 2, (ypoly_beg + ypoly_end) / 2 + diffoffset,
                    0.1, rot90=True)
            d.pin("G", gate_pin, *gate)
        xcont_beg = xpoly_end + poly_cont_dist
        xcont_end = xcont_beg + cont_size
        sd_column("D" if i == 1 else None)

    xdiff_end = xcont_end + cont_over
    d.rect("Activ", 0, 0 + diffoffset, xdiff_end, w + diffoffset)
    if pmos:
        psd_over = kit_value("pSD_c")
        psd_gate_over = kit_value("pSD_i")
        nwell_over = kit_value("NW_c")
        d.rect("pSD", 0 - psd_over, ypoly_beg - psd_gate_over + poly_ext + diffoffset,
               xdiff_end + psd_over, ypoly_end + psd_gate_over - poly_ext + diffoffset)
        nwell_offset = max(0, grid_fix((cont_act_min - w) / 2 + 0.5 * kit_value("grid")))
        d.rect("NWell", 0 - nwell_over, 0 - nwell_over + diffoffset - nwell_offset,
               xdiff_end + nwell_over, w + nwell_over + diffoffset + nwell_offset)
        d.pin("B", "Substrate", xcont_beg - cont_over, ycont_beg - cont_over,
              xcont_end + cont_over, ycont_beg + cont_size + cont_over)
    return d.finish()
