"""The shapes that lift one pin from its device metal to a Metal3 column (row-local um).

Metal1 pin: a Metal1 strip from the pin to the column, a Via1 pushed to the
pin's outward edge, a Metal2 pad growing outward (long enough for the kit's
minimum area), a Via2 at the pad's far end.  Metal2 pin (HBT emitter): a
Metal2 strip to the column and a Via2 on it.
"""
from __future__ import annotations

from .place import PinSite
from .rules import dims, snap


def build_stack(site: PinSite) -> None:
    """Fill ``site.shapes_local`` and ``site.via2_y_local_um``."""
    d = dims()
    x = site.col_um
    dev = site.dev
    bx0, by0, bx1, by1 = site.acc.box
    bx0, bx1 = bx0 + dev.x_um, bx1 + dev.x_um
    by0, by1 = by0 + dev.y_local_um, by1 + dev.y_local_um
    hv = d.via_um / 2
    shapes = []
    if site.acc.layer == "Metal1":
        reach = hv + d.m1_end_um
        shapes.append(("Metal1", min(bx0, x - reach), by0, max(bx1, x + reach), by1))
        pad_len = max(d.min_len_um, d.via_um * 2 + 2 * d.mx_end_um)
        if site.acc.outward >= 0:
            v0 = by1 - d.m1_encl_um - d.via_um
            p0 = v0 - d.mx_end_um
            p1 = p0 + pad_len
            y2 = p1 - d.half_end_um
        else:
            v1 = by0 + d.m1_encl_um + d.via_um
            p1 = v1 + d.mx_end_um
            p0 = p1 - pad_len
            y2 = p0 + d.half_end_um
            v0 = v1 - d.via_um
        if v0 < by0 + d.m1_encl_um - 1e-9:
            raise ValueError(f"pin {site.label}: Metal1 too narrow for a Via1")
        shapes.append(("Via1", x - hv, v0, x + hv, v0 + d.via_um))
        shapes.append(("Metal2", x - d.wire_um / 2, p0, x + d.wire_um / 2, p1))
    else:
        reach = d.half_end_um
        shapes.append(("Metal2", min(bx0, x - reach), by0, max(bx1, x + reach), by1))
        y2 = (by0 + by1) / 2
    y2 = snap(y2)
    shapes.append(("Via2", x - hv, y2 - hv, x + hv, y2 + hv))
    site.shapes_local = [(ly, snap(a), snap(b), snap(c), snap(e)) for ly, a, b, c, e in shapes]
    site.via2_y_local_um = y2
