"""Layout damaged copies of the HBT blocks, each made from the real block GDS in build/.

Each mutation reads ``built(name).gds``, changes a few shapes of the top cell
and writes ``build/hbt_damage/<mutation>/<name>.gds``; the block's own GDS is
never touched.  Every mutation says what it did (:class:`Damage`):

* :func:`spacing_cut` -- a Metal2 trunk of the block is cut across by a gap
  narrower than the kit's Metal2 space (M2.b, ``Mn_b`` = 0.21 um): the kit DRC
  must report M2.b.
* :func:`only_via_removed` -- every Via1 joining one device terminal's Metal1
  island to its Metal2 route is deleted (its only contact: one cut, or the two
  of a multi-cut via), so the terminal is left on its own node: the kit LVS
  must mismatch.
* :func:`keep_alive_opened` -- in irb_cml_latch_ka, the Via1 cuts on one end of
  each keep-alive trickle resistor (the rppd of length 19.185 um, RKS/RKH) are
  deleted: the branch is open; the extracted CLK->Q table must see it.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import gdstk
import klayout.db as kdb

from .. import tech
from ..build import build_dir
from .cells import built

GAP_BELOW_RULE_UM = 0.05      # the cut is this much narrower than the rule
KA_RES_CELL_PREFIX = "rppd_w0p5_l19p185"   # RKS/RKH of the 20 % keep-alive latch


@dataclass(frozen=True)
class Damage:
    mutation: str
    cell: str
    gds: Path
    what: str                       # human-readable: which shapes, where
    rule: str = ""                  # the rule a DRC must report (spacing_cut)


def _ld(name: str) -> tuple[int, int]:
    return tech.layer(name)


def _out(mutation: str, name: str) -> Path:
    return build_dir("hbt_damage", mutation) / f"{name}.gds"


def _load(name: str):
    b = built(name)
    lib = gdstk.read_gds(str(b.gds))
    top = next(c for c in lib.cells if c.name == name)
    return b, lib, top


def _on(poly, ld) -> bool:
    return (poly.layer, poly.datatype) == ld


def _box(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return x0, y0, x1, y1


def _is_rect(poly) -> bool:
    return len(poly.points) == 4 and abs(poly.area() - _area_box(_box(poly))) < 1e-6


def _area_box(b) -> float:
    return (b[2] - b[0]) * (b[3] - b[1])


def spacing_cut(name: str = "irb_cml_buf") -> Damage:
    """Cut a Metal2 trunk across with a gap of (M2 space - 0.05 um), away from any via."""
    b, lib, top = _load(name)
    m2, v1, v2 = _ld("Metal2"), _ld("Via1"), _ld("Via2")
    space = float(tech.rule("Mn_b"))
    gap = round(space - GAP_BELOW_RULE_UM, 3)
    vias = [_box(p) for p in top.polygons if _on(p, v1) or _on(p, v2)]
    keep = 1.0   # each piece keeps at least this much length (M2 min area holds)
    cands = []
    for p in top.polygons:
        if not (_on(p, m2) and _is_rect(p)):
            continue
        x0, y0, x1, y1 = _box(p)
        if x1 - x0 < 2 * keep + gap or x1 - x0 < 3 * (y1 - y0):
            continue          # horizontal trunks only
        xs = [round(x, 3) for x in [x0 + keep + 0.005 * k for k in range(int((x1 - x0 - 2 * keep - gap) / 0.005))]]
        for xc in xs:
            if all(not (vx0 < xc + gap + 0.3 and vx1 > xc - 0.3 and vy0 < y1 and vy1 > y0)
                   for vx0, vy0, vx1, vy1 in vias):
                cands.append((-(x1 - x0), round(y0, 3), round(x0, 3), p, xc))
                break
    if not cands:
        raise ValueError(f"{name}: no Metal2 trunk long enough for a spacing cut")
    cands.sort(key=lambda c: c[:3])
    _, _, _, p, xc = cands[0]
    x0, y0, x1, y1 = _box(p)
    top.remove(p)
    for a, bb in ((x0, xc), (xc + gap, x1)):
        top.add(gdstk.rectangle((a, y0), (bb, y1), layer=m2[0], datatype=m2[1]))
    out = _out("spacing_cut", name)
    lib.write_gds(str(out))
    return Damage("spacing_cut", name, out,
                  f"Metal2 trunk ({x0:.3f},{y0:.3f})-({x1:.3f},{y1:.3f}) cut at x={xc:.3f} um by a "
                  f"{gap:g} um gap (rule M2.b: {space:g} um)", rule="M2.b")


def _flat_region(gds: Path, top: str, ld) -> kdb.Region:
    ly = kdb.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*ld)
    reg = kdb.Region()
    if li is not None:
        reg.insert(ly.cell(top).begin_shapes_rec(li))   # a flat copy (the layout dies here)
    return reg


def _um_box(bx: kdb.Box, dbu: float = 0.001):
    return bx.left * dbu, bx.bottom * dbu, bx.right * dbu, bx.top * dbu


def via_islands(name: str) -> list[list[tuple[float, float, float, float]]]:
    """The top-cell Via1 cuts (boxes, um) of each Metal1 island (top-level plus device
    Metal1, merged) that has the fewest of them: together they are the island's only
    way up, so removing them all isolates the node.  Since the router puts two cuts on
    the npn/rppd/tie pins (multi-cut vias), an island's contact can be more than one cut."""
    b = built(name)
    m1 = _flat_region(b.gds, name, _ld("Metal1")).merged()
    v1 = _flat_region(b.gds, name, _ld("Via1"))
    islands = []
    for island in m1.each():
        cuts = v1.interacting(kdb.Region(island))
        if cuts.count():
            islands.append(sorted((_um_box(c.bbox()) for c in cuts.each()),
                                  key=lambda bx: (round(bx[1], 3), round(bx[0], 3))))
    if not islands:
        return []
    fewest = min(len(c) for c in islands)
    return sorted((c for c in islands if len(c) == fewest), key=lambda c: (round(c[0][1], 3), round(c[0][0], 3)))


def only_via_removed(name: str = "irb_cml_buf") -> Damage:
    """Delete every Via1 of one device terminal's Metal1 island (the lowest-left of the
    islands with the fewest cuts): the only contact of that node."""
    islands = via_islands(name)
    if not islands:
        raise ValueError(f"{name}: no Metal1 island with a Via1")
    target = islands[0]
    b, lib, top = _load(name)
    v1 = _ld("Via1")
    for box in target:
        hit = [p for p in top.polygons if _on(p, v1) and all(abs(a - c) < 1e-3 for a, c in zip(_box(p), box))]
        if len(hit) != 1:
            raise ValueError(f"{name}: Via1 at {box} is not a single top-cell shape ({len(hit)} found)")
        top.remove(hit[0])
    out = _out("only_via_removed", name)
    lib.write_gds(str(out))
    where = ", ".join(f"({bx[0]:.3f},{bx[1]:.3f})-({bx[2]:.3f},{bx[3]:.3f})" for bx in target)
    return Damage("only_via_removed", name, out,
                  f"{len(target)} Via1 cut(s) {where} um removed: all the Via1 of one Metal1 island, "
                  f"the only contact of its node ({len(islands)} islands with {len(target)} cut(s) in the block)")


def keep_alive_opened(name: str = "irb_cml_latch_ka") -> Damage:
    """Open both keep-alive trickle resistors: delete the Via1 cuts over one end of each."""
    b, lib, top = _load(name)
    v1 = _ld("Via1")
    refs = [r for r in top.references if r.cell.name.startswith(KA_RES_CELL_PREFIX)]
    if len(refs) != 2:
        raise ValueError(f"{name}: expected 2 keep-alive resistors ({KA_RES_CELL_PREFIX}*), found {len(refs)}")
    m1 = _flat_region(b.gds, name, _ld("Metal1")).merged()
    removed = []
    for r in refs:
        (rx0, ry0), (rx1, ry1) = r.bounding_box()
        vias = [p for p in top.polygons if _on(p, v1)]
        # Via1 on the Metal1 islands that touch this resistor's head contacts
        heads = [isl for isl in m1.each()
                 if isl.bbox().overlaps(kdb.Box(int(rx0 * 1000), int(ry0 * 1000), int(rx1 * 1000), int(ry1 * 1000)))]
        ends = []
        for isl in heads:
            reg = kdb.Region(isl)
            mine = [p for p in vias if not kdb.Region(kdb.Box(*[int(round(v * 1000)) for v in _box(p)])).interacting(reg).is_empty()]
            if mine:
                ends.append((isl.bbox().bottom, mine))
        if len(ends) < 2:
            raise ValueError(f"{name}: resistor {r.cell.name} at {r.origin} has {len(ends)} via-connected ends")
        ends.sort(key=lambda e: e[0])
        for p in ends[-1][1]:      # the upper end
            top.remove(p)
            removed.append(_box(p))
    out = _out("keep_alive_opened", name)
    lib.write_gds(str(out))
    return Damage("keep_alive_opened", name, out,
                  f"{len(removed)} Via1 cut(s) removed over one end of each keep-alive resistor "
                  f"({', '.join(f'({x0:.2f},{y0:.2f})' for x0, y0, _, _ in removed)})")
