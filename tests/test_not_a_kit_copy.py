"""No cell of ours is a kit cell copied or renamed: a KLayout XOR of Activ,
GatPoly and Metal1 against every cell of the kit's sg13g2_stdcell.gds finds no
twin, for every row cell and every HBT block built by `make`.  A kit cell put
into a file under one of our names is the damaged copy that must be caught."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from iris_entropy import tech
from iris_entropy.blocks.cells import HBT_CELLS
from iris_entropy.build import BUILD
from iris_entropy.rowcells.build_cells import ROW_CELLS
from iris_entropy.verify.xor import KIT_STDCELL_GDS, kit_twins


def _built_gds(cell: str):
    for p in (BUILD / "rowcells" / cell / f"{cell}.gds", BUILD / "cells" / cell / f"{cell}.gds"):
        if p.is_file():
            return p
    pytest.fail(f"{cell}: no GDS in build/ (run `make` first)")


@pytest.mark.parametrize("cell", tuple(ROW_CELLS) + tuple(HBT_CELLS))
def test_cell_has_no_kit_twin(cell, ci_row):
    twins = kit_twins(_built_gds(cell), cell)
    ci_row(cell, "XOR Activ/GatPoly/Metal1 vs every kit cell", not twins, ", ".join(twins) or "no twin")
    assert not twins, f"{cell} is XOR-equal to kit cell(s) {twins}"


def test_renamed_kit_cell_is_caught(test_build_dir, ci_damage):
    kit = kdb.Layout()
    kit.read(str(tech.kit_file(*KIT_STDCELL_GDS)))
    src = kit.cell("sg13g2_nand2_1")
    out = kdb.Layout()
    out.dbu = kit.dbu
    fake = out.create_cell("irb_fake_nand2")
    fake.copy_tree(src)
    gds = test_build_dir / "irb_fake_nand2.gds"
    out.write(str(gds))
    twins = kit_twins(gds, "irb_fake_nand2")
    ci_damage("kit sg13g2_nand2_1 renamed irb_fake_nand2", "XOR vs every kit cell", bool(twins), ", ".join(twins))
    assert "sg13g2_nand2_1" in twins
