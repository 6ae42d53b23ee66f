"""Abutment array of the HBT blocks: prove the blocks can sit edge to edge on the grid.

The array (one GDS, top cell ``irb_hbt_abut``) holds, bottom-up:

* a row of all blocks side by side (bottoms aligned, outlines touching);
* above it, for each block, a 2 x 2 tile of that block (touching left/right and
  top/bottom); the tiles of different blocks stand TILE_GAP_UM apart, because
  blocks of different heights stacked in neighbouring columns meet each other's
  Metal3 straps at arbitrary heights, which no strap plan on the 3.78 um grid
  can make clean (such neighbours need a router between them).

The kit DRC on this cell must find nothing, like on each block alone.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from ..devices.common import PRECISION_M, UNIT_M
from .cells import HBT_CELLS, built

TOP = "irb_hbt_abut"
TILE_GAP_UM = 4 * 0.48   # between the 2 x 2 tiles of different blocks (whole sites)


def abutment_gds(out: Path, names: list[str] | None = None) -> Path:
    """Write the array into ``out`` and return it (blocks built as needed)."""
    names = names or HBT_CELLS
    lib = gdstk.Library(unit=UNIT_M, precision=PRECISION_M)
    top = gdstk.Cell(TOP)
    seen: set[str] = set()
    blocks = []
    for n in names:
        b = built(n)
        src = gdstk.read_gds(str(b.gds))
        for c in src.cells:
            if c.name not in seen:
                seen.add(c.name)
                lib.add(c)
        blocks.append((b, next(c for c in lib.cells if c.name == n)))
    lib.add(top)
    x = 0.0
    for b, cell in blocks:                      # one row, side by side
        top.add(gdstk.Reference(cell, (x, 0.0)))
        x = round(x + b.width_um, 4)
    y0 = max(b.height_um for b, _ in blocks)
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
