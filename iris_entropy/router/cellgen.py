"""Build one HBT library cell (cells/<name>/) with the channel router into build/cells/<name>/."""
from __future__ import annotations

from pathlib import Path

from ..build import build_dir
from ..errors import IrisError
from ..netlist.library import write_combined
from .block import BlockResult, BlockSpec, build_block
from .plan import auto_spec, strap_roles

CELLS_DIR = Path(__file__).resolve().parents[2] / "cells"


def cell_cdl(name: str) -> Path:
    path = CELLS_DIR / name / f"{name}.cdl"
    if not path.is_file():
        raise IrisError(f"cell {name}: no hand CDL at {path}")
    return path


def cell_spec(name: str, ground=None, supply=None, bias=None, edit=None) -> BlockSpec:
    """Automatic plan of cell ``name``; strap roles by pin name unless given; ``edit(spec)``
    may adjust rows/pairs afterwards (the cell's own layout decisions)."""
    cdl = cell_cdl(name)
    dirs = [CELLS_DIR]
    g, s, b = strap_roles(name, cdl, dirs) if ground is None or supply is None else (ground, supply, bias or [])
    spec = auto_spec(name, cdl, g, s, b if bias is None else bias, dirs)
    if edit is not None:
        spec = edit(spec) or spec
    return spec


def lvs_cdl(name: str, out_dir: Path | None = None) -> Path:
    """The one CDL the kit LVS reads for cell ``name``: its hand CDL plus every subcircuit
    it calls from other cells' hand CDL, written to ``<out_dir>/<name>.lvs.cdl``."""
    out_dir = Path(out_dir) if out_dir else build_dir("cells", name)
    return write_combined(cell_cdl(name), name, [CELLS_DIR], out_dir / f"{name}.lvs.cdl")


def build_cell(spec: BlockSpec, out_dir: Path | None = None) -> tuple[BlockResult, Path]:
    """Route ``spec``; write ``<out_dir>/<name>.gds`` (default build/cells/<name>/) and,
    for a library cell, the combined LVS CDL beside it."""
    out_dir = Path(out_dir) if out_dir else build_dir("cells", spec.name)
    result = build_block(spec)
    gds = result.write(out_dir / f"{spec.name}.gds")
    if (CELLS_DIR / spec.name / f"{spec.name}.cdl").is_file():
        lvs_cdl(spec.name, out_dir)
    return result, gds
