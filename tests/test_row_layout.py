"""Row cells: kit DRC on every cell and on the abutment array, kit LVS and
Magic+Netgen LVS against the hand CDL, LEF regenerated bit-for-bit (the kit-copy
XOR is tests/test_not_a_kit_copy.py, for every cell)."""

import gdstk
import pytest

from iris_entropy import tech
from iris_entropy.rowcells import lef_writer, row_layout
from iris_entropy.rowcells.abutment import build_array
from iris_entropy.rowcells.build_cells import ROW_CELLS, cell_layout
from iris_entropy.rowcells.netlist import cell_dir
from iris_entropy.rowcells.row_rules import measure
from iris_entropy.verify import limits
from iris_entropy.verify.drc import drc
from iris_entropy.verify.lvs import lvs
from iris_entropy.verify.magic import magic_lvs


def test_every_cell_drc_clean(test_build_dir, ci_row):
    """All seven cells in one GDS, each alone in its own row band."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell("irb_row_gallery")
    for i, name in enumerate(ROW_CELLS):
        rc = cell_layout(name)
        lib.add(rc.cell)
        top.add(gdstk.Reference(rc.cell, (0, i * 3 * measure().height_um)))
    lib.add(top)
    gds = test_build_dir / "gallery.gds"
    lib.write_gds(str(gds))
    res = drc(gds, "irb_row_gallery", run_dir=test_build_dir / "drc")
    for name in ROW_CELLS:
        ci_row(name, "kit DRC (gallery)", res.passed, f"{res.total} violations in the gallery")
    assert res.passed, res.summary()


def test_abutment_array_drc_clean(test_build_dir, ci_row):
    res = drc(build_array(), "irb_row_abut", run_dir=test_build_dir / "drc")
    ci_row("row array", "kit DRC abutment", res.passed, f"{res.total} violations")
    assert res.passed, res.summary()


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_lvs_kit_and_magic(cell, test_build_dir, ci_row):
    gds = test_build_dir / f"{cell}.gds"
    row_layout.write_gds(cell_layout(cell).cell, gds)
    cdl = cell_dir(cell) / f"{cell}.cdl"
    res = lvs(gds, cdl, cell, run_dir=test_build_dir / "lvs")
    ci_row(cell, "kit LVS", res.matched, "match" if res.matched else "mismatch")
    assert res.matched, res.summary()
    mres = magic_lvs(gds, cdl, cell, run_dir=test_build_dir / "magic")
    ci_row(cell, "Magic+Netgen LVS", mres.matched, "match" if mres.matched else "mismatch")
    assert mres.matched, mres


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_lef_regenerates_bit_for_bit(cell, ci_row):
    committed = (cell_dir(cell) / f"{cell}.lef").read_text()
    same = limits.same_text(lef_writer.lef_file_text(cell_layout(cell)), committed)
    ci_row(cell, "LEF regenerated", same, "bit-for-bit" if same else "differs")
    assert same


def test_lvs_catches_a_cut_inner_node(test_build_dir, ci_damage):
    """A layout whose Metal2 is dropped no longer matches its CDL."""
    rc = cell_layout("irb_puf_sw_1")
    m2 = tech.layer("Metal2")
    rc.cell.filter([m2], remove=True)
    gds = test_build_dir / "cut.gds"
    row_layout.write_gds(rc.cell, gds)
    res = lvs(gds, cell_dir("irb_puf_sw_1") / "irb_puf_sw_1.cdl", "irb_puf_sw_1", run_dir=test_build_dir / "lvs")
    ci_damage("irb_puf_sw_1 Metal2 removed", "kit LVS", not res.matched, "mismatch" if not res.matched else "matched")
    assert not res.matched


def _beside_isolated(owner, net):
    """Metal2 grid nodes of other signals on the Metal2 rows right beside ``net``'s Metal2."""
    return sorted({(c, r + dr, owner[(2, c, r + dr)]) for (layer, c, r), n in owner.items()
                   if layer == 2 and n == net for dr in (-1, 1)
                   if owner.get((2, c, r + dr)) not in (None, net, *row_layout.RAILS)})


def test_router_isolate_keeps_signals_off_the_sense_node(ci_row):
    """irb_glitch_1 routes its sense node A with ``isolate``: no other signal's Metal2 beside A's.
    The same placement routed without the option does put XB beside A (the check can fail)."""
    rc = cell_layout("irb_glitch_1")
    beside = _beside_isolated(rc.routing.owner, "A")
    plain = _beside_isolated(row_layout.route(rc.placement).owner, "A")
    ci_row("irb_glitch_1", "router: no signal Metal2 beside A", not beside and bool(plain),
           f"{len(beside)} nodes (without isolate: {len(plain)})")
    assert not beside, beside
    assert plain, "without isolate the router no longer puts a signal beside A: the check proves nothing"
