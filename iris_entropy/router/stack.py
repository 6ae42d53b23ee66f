"""The shapes that lift one pin from its device metal to a Metal3 column (row-local um).

Metal1 pin: a Metal1 strip from the pin to the column; in the column a line of
``acc.cuts`` Via1 cuts starting at the pin's outward edge (the Metal1 grows
outward to hold them), a Metal2 pad over them (long enough for the kit's
minimum area) and a Via2 stacked on every Via1.  A single-cut pin (MOS) keeps
its Via1 at the pin's outward edge and the Via2 at the pad's far end.  Metal2
pin (HBT emitter): a Metal2 strip to the column and as many Via2 cuts in a
line along the column as the pin's height holds.  Cuts in a line are spaced by
V1.b/V2.b (a 1 x n array; V1.b1/V2.b1 need more than three both ways).
"""
from __future__ import annotations

from .place import PinSite
from .rules import dims, snap


def _line(first: float, n: int, step: float) -> list[float]:
    return [snap(first + k * step) for k in range(n)]


def build_stack(site: PinSite) -> None:
    """Fill ``site.shapes_local``, ``site.via2_y_local_um`` and ``site.via2_span_local_um``."""
    d = dims()
    x = site.col_um
    dev = site.dev
    bx0, by0, bx1, by1 = site.acc.box
    bx0, bx1 = bx0 + dev.x_um, bx1 + dev.x_um
    by0, by1 = by0 + dev.y_local_um, by1 + dev.y_local_um
    hv = d.via_um / 2
    pitch = d.cut_pitch_um
    shapes = []
    if site.acc.layer == "Metal1":
        reach = hv + d.m1_end_um
        shapes.append(("Metal1", min(bx0, x - reach), by0, max(bx1, x + reach), by1))
        if by1 - by0 < d.via_um + 2 * d.m1_encl_um - 1e-9:
            raise ValueError(f"pin {site.label}: Metal1 too narrow for a Via1")
        s = 1 if site.acc.outward >= 0 else -1
        n = site.acc.cuts
        first = by1 - d.m1_encl_um - hv if s > 0 else by0 + d.m1_encl_um + hv
        if n == 1:
            pad_len = max(d.min_len_um, d.via_um * 2 + 2 * d.mx_end_um)
            p_in = first - s * (hv + d.mx_end_um)
            p_out = p_in + s * pad_len
            v1 = [snap(first)]
            v2 = [snap(p_out - s * d.half_end_um)]
        else:
            v1 = v2 = _line(first, n, s * pitch)
            outer = v1[-1]
            edge = by1 if s > 0 else by0
            m1_out = outer + s * (hv + d.m1_end_um)
            shapes.append(("Metal1", x - reach, min(edge, m1_out), x + reach, max(edge, m1_out)))
            p_in = first - s * (hv + d.mx_end_um)
            p_out = outer + s * d.half_end_um
            if abs(p_out - p_in) < d.min_len_um:
                p_out = p_in + s * d.min_len_um
        for y in v1:
            shapes.append(("Via1", x - hv, y - hv, x + hv, y + hv))
        shapes.append(("Metal2", x - d.wire_um / 2, min(p_in, p_out), x + d.wire_um / 2, max(p_in, p_out)))
    else:
        reach = d.half_end_um
        shapes.append(("Metal2", min(bx0, x - reach), by0, max(bx1, x + reach), by1))
        n = max(1, int((by1 - by0 - 2 * d.mx_end_um - d.via_um) / pitch + 1e-9) + 1)
        mid = (by0 + by1) / 2
        v2 = _line(mid - (n - 1) * pitch / 2, n, pitch)
    for y in v2:
        shapes.append(("Via2", x - hv, y - hv, x + hv, y + hv))
    site.shapes_local = [(ly, snap(a), snap(b), snap(c), snap(e)) for ly, a, b, c, e in shapes]
    site.via2_span_local_um = (min(v2), max(v2))
    site.via2_y_local_um = snap(sum(v2) / len(v2))
