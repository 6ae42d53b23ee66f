"""Abutment array: our row cells beside themselves and shipped cells, in a normal row,
a flipped row stacked on it (shared VDD) and a normal row on that (shared VSS).

Each row reads: inv_1 | X | X | nand2_1 | X | dfrbpq_1 | X | fill_1 (X = our cell);
the kit cells are referenced from the kit GDS, never copied into a cell of ours.
Written to build/ only.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from .. import tech
from ..build import build_dir
from .build_cells import ROW_CELLS, cell_layout
from .row_rules import STDCELL, measure

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1", "sg13g2_fill_1")


def _width(cell: gdstk.Cell) -> float:
    for p in cell.polygons:
        if (p.layer, p.datatype) == tech.layer("prBoundary.boundary"):
            (x0, _), (x1, _) = p.bounding_box()
            return round(x1 - x0, 4)
    raise ValueError(f"cell {cell.name} has no prBoundary")


def build_array(cells=ROW_CELLS, top: str = "irb_row_abut") -> Path:
    h = measure().height_um
    kit = gdstk.read_gds(str(tech.kit_file(*STDCELL, "gds", "sg13g2_stdcell.gds")))
    kit_cells = {c.name: c for c in kit.cells}
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in KIT_NEIGHBOURS:
        for c in [kit_cells[name]] + kit_cells[name].dependencies(True):
            if c not in lib.cells:
                lib.add(c)
    topc = gdstk.Cell(top)
    lib.add(topc)
    y_band = 0.0
    for name in cells:
        ours = cell_layout(name).cell
        lib.add(ours)
        inv, nand, dff, fill = (kit_cells[n] for n in KIT_NEIGHBOURS)
        sequence = [inv, ours, ours, nand, ours, dff, ours, fill]
        for row, flipped in enumerate((False, True, False)):
            x = 0.0
            for c in sequence:
                if flipped:
                    origin = (x, y_band + (row + 1) * h)
                else:
                    origin = (x, y_band + row * h)
                topc.add(gdstk.Reference(c, origin, x_reflection=flipped))
                x += _width(c)
        y_band += 4 * h  # a spare row between bands keeps bands independent
    path = build_dir("rowcells", "abutment") / f"{top}.gds"
    lib.write_gds(str(path))
    return path


def main(argv=None) -> int:
    from ..command import parser

    parser(__name__, __doc__).parse_args(argv)
    print(build_array())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
