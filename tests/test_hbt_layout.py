"""HBT library blocks routed by our channel router: kit DRC 0 and kit LVS match.

One test per cell (build + DRC + LVS).  The LVS reads the combined CDL the
build writes beside the GDS (the cell's hand CDL plus every subcircuit it calls
from other cells' hand CDL).  A cell without its hand CDL fails, naming the file;
a cell the router cannot do fails with the router's error.
"""
from __future__ import annotations

import pytest

from iris_entropy.blocks.cells import HBT_CELLS, built
from iris_entropy.router.cellgen import CELLS_DIR
from iris_entropy.verify.drc import drc
from iris_entropy.verify.lvs import lvs


@pytest.mark.slow
@pytest.mark.parametrize("name", HBT_CELLS)
def test_hbt_block_drc_lvs(name, ci_row):
    cdl = CELLS_DIR / name / f"{name}.cdl"
    assert cdl.is_file(), f"{cdl} missing: every HBT block has a hand CDL"
    b = built(name)
    assert abs(b.width_um / 0.48 - round(b.width_um / 0.48)) < 1e-6
    assert abs(b.height_um / 3.78 - round(b.height_um / 3.78)) < 1e-6
    d = drc(b.gds, name, run_dir=b.out_dir / "drc")
    v = lvs(b.gds, b.lvs_cdl, name, run_dir=b.out_dir / "lvs")
    ci_row(name, "kit DRC (router block)", d.passed, f"{d.total} violations")
    ci_row(name, "kit LVS (router block)", v.matched, f"{b.area_um2} um2")
    assert d.passed and v.matched, f"{d.summary()}\n{v.summary()}"
