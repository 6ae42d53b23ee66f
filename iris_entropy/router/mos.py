"""A routable lv MOS: the kit-equivalent primitive with its fingers joined and a body tie.

The primitive (:mod:`iris_entropy.devices.mos`) has one vertical Metal1 column per
source/drain (S, D, S, D ... left to right) and bare GatPoly gates.  The router
needs each terminal as one horizontal Metal1 bar, so this wrapper adds, bottom-up::

    body tie (B)  |  gate pad (G)  |  source bar (S)  |  the device  |  drain bar (D)

* D: drain columns extended up to a Metal1 bar (Metal1 space M1_b above the Activ);
* S: source columns extended down to a Metal1 bar (M1_b below the drain columns);
* G: gates extended down to a GatPoly bar with one Cont per finger and a Metal1 pad;
* B: a plain tie (no ptap1/ntap1 recognition) -- P+ in the p-well for nmos, N+ in an
  NWell drawn over the pmos and its tie for pmos -- so the body is whatever net the
  router connects B to (stdcell convention).

Every dimension is a kit rule read through :mod:`iris_entropy.tech`.
"""
from __future__ import annotations

import gdstk

from .. import tech
from ..devices import make_device
from ..devices.common import CellDrawer, kit_value, um_name
from ..errors import IrisError
from .ties import plain_ntap, plain_ptap

BAR_UM = round(kit_value("V1_a") + 2 * kit_value("V1_c1") + 0.01, 3)   # Metal1 bar height (um)


def _boxes(cell: gdstk.Cell, layer: str) -> list[tuple[float, float, float, float]]:
    ln, dt = tech.layer(layer)
    out = set()
    for p in cell.get_polygons():
        if p.layer == ln and p.datatype == dt:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.add(tuple(round(v, 4) for v in (x0, y0, x1, y1)))
    return sorted(out)


def routable_mos(model: str, w_um: float, l_um: float, ng: int):
    """(cell, pins) for ``sg13_lv_nmos``/``sg13_lv_pmos``; pins: name -> Metal1 box (um)."""
    pmos = model == "sg13_lv_pmos"
    if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
        raise IrisError(f"routable_mos: unknown model {model!r}")
    prim = make_device(model, w_um=w_um, l_um=l_um, ng=ng)
    # space between bars: the router keeps pins this far apart on any metal (M1_b, Mn_b), + margin
    m1_space = max(kit_value("M1_b"), kit_value("Mn_b")) + 0.02
    cnt, poly_cnt = kit_value("Cnt_a"), kit_value("Cnt_d")
    m1_end = kit_value("M1_c1")
    cols = [b for b in _boxes(prim, "Metal1")]
    if len(cols) != ng + 1:
        raise IrisError(f"{model} ng={ng}: expected {ng + 1} Metal1 columns, found {len(cols)}")
    gates = _boxes(prim, "GatPoly")
    s_cols, d_cols = cols[0::2], cols[1::2]
    top = max(c[3] for c in cols)
    bot = min(c[1] for c in cols)
    gate_bot = min(g[1] for g in gates)

    d = CellDrawer(f"iris_{model}_w{um_name(w_um)}_l{um_name(l_um)}_ng{ng}")
    d.cell.add(gdstk.Reference(prim))
    # drain bar
    dy0 = top + m1_space
    for c in d_cols:
        d.rect("Metal1", c[0], c[3], c[2], dy0 + BAR_UM)
    dbar = (d_cols[0][0], dy0, d_cols[-1][2], dy0 + BAR_UM)
    d.rect("Metal1", *dbar)
    # source bar
    sy1 = bot - m1_space
    for c in s_cols:
        d.rect("Metal1", c[0], sy1 - BAR_UM, c[2], c[1])
    sbar = (s_cols[0][0], sy1 - BAR_UM, s_cols[-1][2], sy1)
    d.rect("Metal1", *sbar)
    # gate pad: Cont per finger on a GatPoly bar, Metal1 over them
    gy1 = sbar[1] - m1_space
    gy0 = gy1 - BAR_UM
    cy0 = gy0 + (BAR_UM - cnt) / 2
    py0, py1 = cy0 - poly_cnt, cy0 + cnt + poly_cnt
    gx0, gx1 = None, None
    for g in gates:
        gc = (g[0] + g[2]) / 2
        d.rect("GatPoly", g[0], py1, g[2], gate_bot)
        d.rect("Cont", gc - cnt / 2, cy0, gc + cnt / 2, cy0 + cnt)
        lo, hi = gc - cnt / 2 - poly_cnt, gc + cnt / 2 + poly_cnt
        gx0 = lo if gx0 is None else min(gx0, lo)
        gx1 = hi if gx1 is None else max(gx1, hi)
    d.rect("GatPoly", gx0, py0, gx1, py1)
    gpad = (gx0 + poly_cnt - m1_end, gy0, gx1 - poly_cnt + m1_end, gy1)
    d.rect("Metal1", *gpad)
    # body tie below the gate pad
    tie = plain_ntap() if pmos else plain_ptap()
    (tx0, ty0), (tx1, ty1) = tie.bounding_box()
    from ..devices import ports
    tie_m1 = ports(tie)["TIE"][1]
    (ax0, _), (ax1, _) = prim.bounding_box()
    ox = round((ax0 + ax1) / 2 - (tie_m1[0] + tie_m1[2]) / 2, 3)
    oy = round(min(gy0 - m1_space - tie_m1[3], py0 - kit_value("Gat_d") - kit_value("pSD_c") - ty1), 3)
    d.cell.add(gdstk.Reference(tie, (ox, oy)))
    bbox = (tie_m1[0] + ox, tie_m1[1] + oy, tie_m1[2] + ox, tie_m1[3] + oy)
    if pmos:
        (nx0, ny0), (nx1, ny1) = tie.bounding_box()
        wells = _boxes(prim, "NWell")
        d.rect("NWell", min(nx0 + ox, *(w[0] for w in wells)), ny0 + oy,
               max(nx1 + ox, *(w[2] for w in wells)), max(w[3] for w in wells))
    for name, box in (("D", dbar), ("S", sbar), ("G", gpad), ("B", bbox)):
        d.pin(name, "Metal1", *box, draw=False)
    cell = d.finish()
    return cell, tie, prim, {"D": dbar, "S": sbar, "G": gpad, "B": bbox}
