"""Build every row cell: GDS into build/rowcells/<cell>/, LEF into cells/<cell>/.

Each cell's own ``cells/<cell>/layout.py`` calls :func:`build` for its netlist.
"""
from __future__ import annotations

import importlib.util
from pathlib import Path

from ..build import build_dir
from . import lef_writer, row_layout
from .netlist import cell_cdl, cell_dir

ROW_CELLS = ("irb_puf_sw_1", "irb_vn_1", "irb_samp_dff_1", "irb_samp_dff_2",
             "irb_glitch_1", "irb_tmon_1", "irb_shield_1")


def build(cell: str) -> row_layout.RowCell:
    """Devices from the hand CDL -> placement -> routing -> drawn cell with pins."""
    return row_layout.build_cell(cell_cdl(cell))


def cell_layout(cell: str) -> row_layout.RowCell:
    """Run the cell's own layout source (cells/<cell>/layout.py)."""
    path = cell_dir(cell) / "layout.py"
    spec = importlib.util.spec_from_file_location(f"irb_layout_{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.layout()


def gds_path(cell: str) -> Path:
    return build_dir("rowcells", cell) / f"{cell}.gds"


def write_views(cell: str, write_lef: bool = True) -> row_layout.RowCell:
    rc = cell_layout(cell)
    row_layout.write_gds(rc.cell, gds_path(cell))
    if write_lef:
        (cell_dir(cell) / f"{cell}.lef").write_text(lef_writer.lef_file_text(rc))
    return rc


def build_all() -> None:
    for cell in ROW_CELLS:
        rc = write_views(cell)
        print(f"  {cell}: {rc.width_um:.2f} x 3.78 um")


def main(argv=None) -> int:
    from ..command import parser

    parser(__name__, __doc__).parse_args(argv)
    build_all()
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
