"""Kit DRC on one test point per device family, a damaged copy, and bad inputs."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from iris_entropy import tech
from iris_entropy.errors import IrisError, ToolError
from iris_entropy.verify import points
from iris_entropy.verify.drc import drc


@pytest.mark.slow
@pytest.mark.parametrize("name", sorted(points.POINTS))
def test_point_is_drc_clean(name, test_build_dir, ci_row):
    point = points.build_point(name, test_build_dir)
    result = drc(point.gds, point.top, run_dir=test_build_dir / "drc")
    ci_row(f"primitive {name}", "kit DRC", result.passed, f"{sum(result.counts.values())} items")
    assert result.lyrdbs, "DRC left no report"
    assert result.passed, result.summary()
    # one KLayout thread per run (drc.DRC_THREADS): the threaded deep-mode run segfaults now and then
    logs = "".join(p.read_text(errors="replace") for p in result.run_dir.glob("*.log"))
    assert "Klayout will use 1 thread(s)" in logs, "the kit DRC did not run on one thread"


def _metal1_space_cut(src, top, out, space_um):
    """Copy with a 0.4 x 0.4 um Metal1 square ``space_um`` right of the first Metal1 shape."""
    layout = kdb.Layout()
    layout.read(str(src))
    cell = layout.cell(top)
    li = layout.find_layer(*tech.layer("Metal1"))
    first = next(kdb.Region(cell.begin_shapes_rec(li)).merged().each()).bbox()
    x0 = first.right + round(space_um / layout.dbu)
    side = round(0.4 / layout.dbu)  # wide and large enough for M1.a and M1.d
    cell.shapes(li).insert(kdb.Box(x0, first.bottom, x0 + side, first.bottom + side))
    layout.write(str(out))
    return out


@pytest.mark.slow
def test_metal1_space_below_m1b_fails(test_build_dir, ci_damage):
    point = points.build_point("RPPD_L2", test_build_dir)
    space_um = tech.rule("M1_b") - tech.grid_um()  # one grid step below the rule
    damaged = _metal1_space_cut(point.gds, point.top, test_build_dir / "damaged.gds", space_um)
    result = drc(damaged, point.top, run_dir=test_build_dir / "drc")
    ci_damage("primitive: Metal1 space one grid below M1.b", "kit DRC (M1.b)",
              result.counts.get("M1.b", 0) >= 1, f"M1.b items: {result.counts.get('M1.b', 0)}")
    assert not result.passed
    assert result.counts.get("M1.b", 0) >= 1, result.summary()


def test_missing_gds_is_a_clear_error(tmp_path):
    with pytest.raises(IrisError, match="GDS file not found"):
        drc(tmp_path / "nothing.gds", "TOP", run_dir=tmp_path / "run")


def test_missing_top_cell_is_a_clear_error(test_build_dir):
    point = points.build_point("RPPD_L2", test_build_dir)
    with pytest.raises(IrisError, match="top cell 'NO_SUCH_CELL' not found"):
        drc(point.gds, "NO_SUCH_CELL", run_dir=test_build_dir / "run")


def test_run_without_report_is_an_error_not_a_pass(test_build_dir, monkeypatch):
    # 'true' stands in for the kit's Python: exits 0 and writes nothing
    monkeypatch.setenv("PYTHON_EXE", "true")
    point = points.build_point("RPPD_L2", test_build_dir)
    with pytest.raises(ToolError, match="left no .lyrdb"):
        drc(point.gds, point.top, run_dir=test_build_dir / "run")
