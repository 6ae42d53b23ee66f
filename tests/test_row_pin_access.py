"""Every row cell's signal pins are reachable by OpenROAD's detailed router (its
``pin_access`` stage, ORFS ihp-sg13g2 tracks, Metal2-Metal5) in every row orientation
(R0, MX, MY, R180) at a sample of the 7 x and 8 y track phases a placement can take
(iris_entropy.rowcells.pin_access.quick_sweep: 6 placements a cell; the full 224 a
cell: ``python -m iris_entropy.rowcells.pin_access``).  A pin with no access point
stops ``detailed_route`` (DRT-0073), as irb_puf_sw_1/A0 once did in flow/iris_block."""
import pytest

from iris_entropy.errors import IrisError
from iris_entropy.build import build_dir
from iris_entropy.rowcells import lef_writer
from iris_entropy.rowcells import pin_access as pa
from iris_entropy.rowcells.build_cells import ROW_CELLS, cell_layout


def test_every_row_cell_pin_accessible(ci_row):
    res = pa.check(ROW_CELLS, placements=pa.quick_sweep(), run_dir=build_dir("pinaccess", "test_quick"))
    for cell in ROW_CELLS:
        miss = [m for m in res.missing if m[0] == cell]
        ci_row(cell, "OpenROAD pin access (4 orients, 6 track phases)", not miss,
               f"{len(miss)} pins without access point" if miss else "all pins")
    assert res.instances == pa.QUICK_N * len(ROW_CELLS)
    assert res.passed, res.summary()


def test_puf_sw_pin_metal2_as_obs_caught(ci_damage):
    """The pins' own Metal2 written as OBS, as the LEF had it before the fix, leaves A0
    without access at R0 on the track origin (the phase of u_puf in the failed block)."""
    run = build_dir("pinaccess", "test_damaged")
    lef = run / "irb_puf_sw_1.lef"
    lef.write_text(lef_writer.lef_file_text(cell_layout("irb_puf_sw_1"), pin_metal2=False))
    res = pa.check(("irb_puf_sw_1",), lefs={"irb_puf_sw_1": lef}, placements=(("R0", 0, 0),), run_dir=run)
    caught = ("irb_puf_sw_1", "R0", 0, 0, "A0") in res.missing
    ci_damage("irb_puf_sw_1 pin Metal2 as OBS", "OpenROAD pin access", caught, res.summary())
    assert caught, res.summary()


def test_bad_input_named():
    with pytest.raises(IrisError, match="not a row cell: sg13g2_inv_1"):
        pa.check(("sg13g2_inv_1",))
    with pytest.raises(IrisError, match="placements"):
        pa.check(("irb_vn_1",), placements=(("R90", 0, 0),))
