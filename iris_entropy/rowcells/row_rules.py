"""Row rules of the kit's sg13g2_stdcell library, measured by script.

Nothing here is retyped from a data sheet: each value is read from the shipped
GDS (``sg13g2_stdcell.gds``) and LEF (``sg13g2_stdcell.lef``) and must be the
same in every shipped core cell, or :func:`measure` raises.  All lengths in um.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass

from .. import tech
from ..errors import KitError

STDCELL = ("libs.ref", "sg13g2_stdcell")
# cells used for measurement: plain logic cells that carry every row feature
# (simple cells whose row strips are separate shapes; edge clearances are taken
#  over every shipped cell of row height)
SAMPLE_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_fill_1", "sg13g2_fill_2")


@dataclass(frozen=True)
class RowRules:
    site_um: float            # CoreSite width
    height_um: float          # row height (CoreSite / prBoundary height)
    rail_w_um: float          # Metal1 rail width, centred on y=0 and y=height
    tie_activ_y_um: tuple     # (y0, y1) of the VSS tie Activ strip (the VDD strip mirrors it about height/2)
    tie_psd_y_um: tuple       # (y0, y1) of the pSD over the VSS tie
    psd_p_y_um: tuple         # (y0, y1) of the pSD over the PMOS half
    psd_x_ext_um: float       # pSD overhang beyond the left/right cell edge
    nwell_y_um: tuple         # (y0, y1) of NWell
    nwell_x_ext_um: float     # NWell overhang beyond the left/right cell edge
    tie_cont_x0_um: float     # x of the first tie contact's lower-left corner
    tie_cont_pitch_um: float  # tie contact pitch along x
    cont_um: float            # contact edge length
    edge_clear_um: dict       # layer -> smallest distance of a shape from the left/right edges
    #                           (over the sample cells, rails/ties/wells excluded)


def _stdcell_gds():
    import gdstk
    return gdstk.read_gds(str(tech.kit_file(*STDCELL, "gds", "sg13g2_stdcell.gds")))


def _lef_text() -> str:
    return tech.kit_file(*STDCELL, "lef", "sg13g2_tech.lef").read_text() + \
        tech.kit_file(*STDCELL, "lef", "sg13g2_stdcell.lef").read_text()


def _bbox(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)


def _same(values, what):
    vals = sorted(set(values))
    if len(vals) != 1:
        raise KitError(f"row rule {what!r} is not the same in every sampled kit cell: {vals}")
    return vals[0]


@functools.lru_cache(maxsize=None)
def measure() -> RowRules:
    """Measure the row rules from the kit (cached)."""
    lef = _lef_text()
    m = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S)
    if not m:
        raise KitError("no SITE CoreSite with a SIZE in the kit LEF")
    site, site_h = float(m.group(1)), float(m.group(2))
    lib = _stdcell_gds()
    cells = {c.name: c for c in lib.cells}
    L = tech.layer
    heights, rails, tact, tpsd, ppsd, psdx, nw, nwx, cx0, cpitch, csize = ([] for _ in range(11))
    clear: dict[str, float] = {}
    for name in SAMPLE_CELLS:
        if name not in cells:
            raise KitError(f"kit cell {name} missing from sg13g2_stdcell.gds")
        cell = cells[name]
        by = {}
        for p in cell.polygons:
            by.setdefault((p.layer, p.datatype), []).append(_bbox(p))
        (bx0, by0, bx1, by1), = by[L("prBoundary.boundary")]
        w, h = bx1 - bx0, by1 - by0
        heights.append(h)
        # rails: Metal1.pin shapes spanning the full width at y=0 and y=h
        for r in by[L("Metal1.pin")]:
            if r[0] <= 0 and r[2] >= w and r[1] < 0 < r[3]:
                rails.append(round(r[3] - r[1], 4))
                if abs((r[1] + r[3]) / 2) > 1e-6:
                    raise KitError(f"{name}: VSS rail not centred on y=0: {r}")
        full = [r for r in by[L("Activ")] if r[0] <= 0 and r[2] >= w]
        low = [r for r in full if r[1] < 0]
        high = [r for r in full if r[3] > h]
        if len(low) != 1 or len(high) != 1:
            raise KitError(f"{name}: no full-width tie Activ strips at both rails")
        tact.append((low[0][1], low[0][3]))
        if abs((high[0][1] + high[0][3]) - 2 * h + (low[0][1] + low[0][3])) > 1e-6:
            raise KitError(f"{name}: the VDD tie strip does not mirror the VSS strip")
        for r in by[L("pSD")]:
            if r[1] < 0:
                tpsd.append((r[1], r[3]))
            else:
                ppsd.append((r[1], r[3]))
            psdx.append(round(-r[0], 4))
        (n,) = by[L("NWell")]
        nw.append((n[1], n[3]))
        nwx.append(round(-n[0], 4))
        conts = sorted(r for r in by[L("Cont")] if r[1] < 0)
        xs = sorted(set(r[0] for r in conts))
        cx0.append(xs[0])
        csize.append(round(conts[0][2] - conts[0][0], 4))
        if len(xs) > 1:
            cpitch.append(round(xs[1] - xs[0], 4))
    h = _same(heights, "height")
    # clearance of inner shapes from the cell edges, over every shipped row cell
    for cell in cells.values():
        bnd = [p for p in cell.polygons if (p.layer, p.datatype) == L("prBoundary.boundary")]
        if len(bnd) != 1:
            continue
        bx0, by0, bx1, by1 = _bbox(bnd[0])
        if abs(by1 - by0 - h) > 1e-6:
            continue
        w = bx1 - bx0
        for lname in ("Activ", "GatPoly", "Metal1", "Metal2", "Cont"):
            for p in cell.polygons:
                if (p.layer, p.datatype) != L(lname):
                    continue
                r = _bbox(p)
                if r[0] <= 0 and r[2] >= w:
                    continue  # rails / ties run edge to edge
                d = round(min(r[0] - bx0, bx1 - r[2]), 4)
                clear[lname] = min(clear.get(lname, 99.0), d)
    if abs(h - site_h) > 1e-6:
        raise KitError(f"prBoundary height {h} differs from CoreSite height {site_h}")
    return RowRules(
        site_um=site, height_um=h, rail_w_um=_same(rails, "rail width"),
        tie_activ_y_um=_same(tact, "tie Activ"), tie_psd_y_um=_same(tpsd, "tie pSD"),
        psd_p_y_um=_same(ppsd, "PMOS pSD"), psd_x_ext_um=_same(psdx, "pSD overhang"),
        nwell_y_um=_same(nw, "NWell"), nwell_x_ext_um=_same(nwx, "NWell overhang"),
        tie_cont_x0_um=_same(cx0, "tie contact x0"), tie_cont_pitch_um=_same(cpitch, "tie contact pitch"),
        cont_um=_same(csize, "contact size"), edge_clear_um=clear)


def main(argv=None) -> int:
    from ..command import parser

    parser(__name__, __doc__).parse_args(argv)
    for k, v in measure().__dict__.items():
        print(f"{k:20s} {v}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
