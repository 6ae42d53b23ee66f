"""HBT blocks placed edge to edge: the library's array, placed groups, and their checks.

Blocks of one row stand side by side, bottoms aligned, in R0 or MY (a flipped row, MX
or R180, aligns their tops); across an outline only the edge-lane straps join, and
only net to net (VBIAS, VSS at the bottom, VCC at the top; ``iris_entropy.router.edges``).
VCC joins only between blocks whose top lanes meet, i.e. of one height; elsewhere a
neighbour's VCC must be connected over the top (a Metal4 strap or the router).

The array (one GDS, top cell ``irb_hbt_abut``) holds, bottom-up:

* a row of all blocks side by side (bottoms aligned, outlines touching);
* above it the same row with every other block mirrored (MY), so that R0|MY, MY|R0
  and MY|MY neighbours meet too;
* above it, for each block, a 2 x 2 tile of that block (touching left/right and
  top/bottom); the tiles of different blocks stand TILE_GAP_UM apart, because
  blocks of different heights stacked in neighbouring columns meet each other's
  Metal3 straps at arbitrary heights, which no strap plan on the 3.78 um grid
  can make clean (such neighbours need a router between them).

Two checks hold an array or a group: the kit DRC (spacing; it cannot see a short,
two touching shapes being one polygon) and :func:`iris_entropy.verify.joins.joins`
(connectivity: every net that reaches into two instances must be one edge-lane net).
A placed group (``group_gds``) also carries top-level pin labels so that the kit LVS
can hold it against a schematic: instance k's signal pin P is ``<letter k>_P``
(A_IN_P, B_IN_P, ...), an edge-lane net keeps its own name.

``python -m iris_entropy.blocks.abutment CASE_DIR`` runs a case folder
(``placements.json`` with groups of placed blocks, a schematic per group): joins and
kit LVS of each group, one line each; exit 0 when every group passes, 1 when one does not,
2 with one error line for a case that places nothing (``iris_entropy.cases.placements``).
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import tech
from ..build import build_dir
from ..devices.common import PRECISION_M, UNIT_M
from ..errors import IrisError
from ..netlist.library import write_combined
from ..router.cellgen import CELLS_DIR
from ..router.edges import EDGE_NETS
from ..verify.joins import Join, joins
from .cells import HBT_CELLS, built

TOP = "irb_hbt_abut"
TILE_GAP_UM = 4 * 0.48   # between the 2 x 2 tiles of different blocks (whole sites)
ORIENTATIONS = ("R0", "MY", "MX", "R180")
PIN_TEXT_LAYERS = ("Metal2.text", "Metal3.text")


def _reference(cell: gdstk.Cell, b, x_um: float, y_um: float, orient: str) -> gdstk.Reference:
    """``cell`` placed so that its outline's lower-left corner, after ``orient``, is at (x, y)."""
    w, h = b.width_um, b.height_um
    if orient == "R0":
        return gdstk.Reference(cell, (x_um, y_um))
    if orient == "MY":     # x -> -x: reflect about y = 0, then turn by 180 deg
        return gdstk.Reference(cell, (round(x_um + w, 4), y_um), rotation=math.pi, x_reflection=True)
    if orient == "MX":     # y -> -y
        return gdstk.Reference(cell, (x_um, round(y_um + h, 4)), x_reflection=True)
    if orient == "R180":
        return gdstk.Reference(cell, (round(x_um + w, 4), round(y_um + h, 4)), rotation=math.pi)
    raise IrisError(f"orientation {orient!r}: one of {', '.join(ORIENTATIONS)}")


def _library(names: list[str]) -> tuple[gdstk.Library, dict[str, gdstk.Cell]]:
    lib = gdstk.Library(unit=UNIT_M, precision=PRECISION_M)
    seen: set[str] = set()
    tops = {}
    for n in dict.fromkeys(names):
        if n not in HBT_CELLS:
            raise IrisError(f"unknown HBT block {n!r} (blocks: {', '.join(HBT_CELLS)})")
        src = gdstk.read_gds(str(built(n).gds))
        for c in src.cells:
            if c.name not in seen:
                seen.add(c.name)
                lib.add(c)
        tops[n] = next(c for c in lib.cells if c.name == n)
    return lib, tops


def abutment_gds(out: Path, names: list[str] | None = None) -> Path:
    """Write the array into ``out`` and return it (blocks built as needed)."""
    names = names or HBT_CELLS
    lib, tops = _library(names)
    top = gdstk.Cell(TOP)
    lib.add(top)
    blocks = [(built(n), tops[n]) for n in names]
    x = 0.0
    for b, cell in blocks:                      # one row, side by side
        top.add(gdstk.Reference(cell, (x, 0.0)))
        x = round(x + b.width_um, 4)
    y0 = max(b.height_um for b, _ in blocks)
    x = 0.0
    for k, (b, cell) in enumerate(blocks):      # the row again, every other block mirrored
        top.add(_reference(cell, b, x, y0, "MY" if k % 2 == 0 else "R0"))
        if k == len(blocks) - 1:
            top.add(_reference(cell, b, round(x + b.width_um, 4), y0, "MY"))   # an MY|MY meeting
        x = round(x + b.width_um, 4)
    y0 = round(2 * y0, 4)
    x = 0.0
    for b, cell in blocks:                      # 2 x 2 tiles
        for i in range(2):
            for j in range(2):
                top.add(gdstk.Reference(cell, (round(x + i * b.width_um, 4),
                                               round(y0 + j * b.height_um, 4))))
        x = round(x + 2 * b.width_um + TILE_GAP_UM, 4)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def instance_letter(k: int) -> str:
    return chr(ord("A") + k)


def top_pin_name(k: int, pin: str) -> str:
    """Top-level name of instance k's pin: edge-lane nets keep theirs."""
    return pin if pin in EDGE_NETS else f"{instance_letter(k)}_{pin}"


def group_gds(out: Path, top_name: str, instances: list[tuple[str, float, float, str]]) -> Path:
    """A placed group: ``instances`` as (block, x_um, y_um, orientation), (x, y) the
    outline's lower-left corner after orientation; top-level pin labels by
    :func:`top_pin_name`.  Written into ``out``."""
    if not instances:
        raise IrisError(f"{top_name}: a group needs at least one instance")
    lib, tops = _library([i[0] for i in instances])
    top = gdstk.Cell(top_name)
    lib.add(top)
    text_layers = {tech.layer(t) for t in PIN_TEXT_LAYERS}
    for k, (name, x, y, orient) in enumerate(instances):
        ref = _reference(tops[name], built(name), float(x), float(y), orient)
        top.add(ref)
        for lab in tops[name].labels:
            if (lab.layer, lab.texttype) not in text_layers:
                continue
            (px, py), = _apply(ref, [lab.origin])
            top.add(gdstk.Label(top_pin_name(k, lab.text), (px, py), layer=lab.layer, texttype=lab.texttype))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def _apply(ref: gdstk.Reference, points) -> list[tuple[float, float]]:
    """Points of a referenced cell in the parent's coordinates (gdstk order: reflect, turn, move)."""
    c, s = round(math.cos(ref.rotation)), round(math.sin(ref.rotation))
    out = []
    for x, y in points:
        if ref.x_reflection:
            y = -y
        x, y = c * x - s * y, s * x + c * y
        out.append((round(x + ref.origin[0], 4), round(y + ref.origin[1], 4)))
    return out


UPRIGHT, FLIPPED = ("R0", "MY"), ("MX", "R180")


def pair_instances(a: str, b: str, orient_a: str = "R0", orient_b: str = "R0") -> list[tuple[str, float, float, str]]:
    """Block ``a`` at the origin, ``b`` touching its right side, as one row places them:
    upright (R0, MY) with bottoms aligned, or flipped (MX, R180) with tops aligned.  A row
    holds one kind; an upright block beside a flipped one is refused."""
    kinds = {o in FLIPPED for o in (orient_a, orient_b)}
    for o in (orient_a, orient_b):
        if o not in ORIENTATIONS:
            raise IrisError(f"orientation {o!r}: one of {', '.join(ORIENTATIONS)}")
    if len(kinds) != 1:
        raise IrisError(f"{a} {orient_a} beside {b} {orient_b}: a row is upright ({'/'.join(UPRIGHT)}) "
                        f"or flipped ({'/'.join(FLIPPED)}), not both")
    ha, hb = built(a).height_um, built(b).height_um
    ya, yb = (0.0, 0.0) if orient_a in UPRIGHT else (max(ha, hb) - ha, max(ha, hb) - hb)
    return [(a, 0.0, round(ya, 4), orient_a), (b, built(a).width_um, round(yb, 4), orient_b)]


# ---------------------------------------------------------------- case folders

@dataclass
class GroupVerdict:
    group: str
    joins: list[Join]
    lvs_matched: bool
    lvs_summary: str

    @property
    def shorts(self) -> list[Join]:
        return [j for j in self.joins if not j.allowed]

    @property
    def passed(self) -> bool:
        return not self.shorts and self.lvs_matched

    def line(self) -> str:
        short = "; ".join(j.text() for j in self.shorts) or "none"
        return (f"{self.group}: {'PASS' if self.passed else 'FAIL'} -- shorts across outlines: {short}; "
                f"kit LVS {'match' if self.lvs_matched else 'MISMATCH'}")


def _schematic_top(cdl: Path) -> str:
    for line in cdl.read_text(errors="replace").splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1:
            return tok[1]
    raise IrisError(f"{cdl}: no .SUBCKT line")


def run_case(case_dir: Path, out_dir: Path | None = None) -> list[GroupVerdict]:
    """Every group of ``case_dir/placements.json``: joins, and kit LVS against its schematic."""
    from ..verify.lvs import lvs

    from ..cases import placements
    from .cells import HBT_CELLS

    case_dir = Path(case_dir)
    groups = placements(case_dir, HBT_CELLS, ORIENTATIONS)   # one error line for a case that places nothing
    out_dir = Path(out_dir) if out_dir else build_dir("blocks", "abut_cases", case_dir.name)
    verdicts = []
    for g in groups:
        top = _schematic_top(g.schematic)
        gds = group_gds(out_dir / g.name / f"{top}.gds", top, list(g.instances))
        cdl = write_combined(g.schematic, top, [CELLS_DIR], out_dir / g.name / f"{top}.cdl")
        res = lvs(gds, cdl, top, run_dir=out_dir / g.name / "lvs")
        verdicts.append(GroupVerdict(g.name, joins(gds, top, EDGE_NETS), res.matched, res.summary()))
    return verdicts


def main(argv: list[str] | None = None) -> int:
    from ..command import parser

    ap = parser(__name__, __doc__, "run a case folder of placed HBT blocks: shorts across "
                "outlines and kit LVS of each group")
    ap.add_argument("case_dir", type=Path, help="folder with placements.json and the groups' schematics")
    args = ap.parse_args(argv)
    try:
        verdicts = run_case(args.case_dir)
    except IrisError as exc:
        print(f"abutment: error: {exc}", file=sys.stderr)
        return 2
    for v in verdicts:
        print(v.line())
    return 0 if all(v.passed for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
