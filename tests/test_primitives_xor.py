"""Our gdstk primitives are XOR-equal (every layer, every label) to the kit PCells.

The kit reference for the whole grid is drawn in one KLayout run (cached under
build/pcell_ref/); all tests here share one xdist group so that run happens on
one worker only.
"""
from __future__ import annotations

import os

import gdstk
import klayout.db as kdb
import pytest

from iris_entropy import tech
from iris_entropy.build import build_dir
from iris_entropy.devices import common, grid
from iris_entropy.verify import pcell_ref, xor

POINTS = grid.grid_points()
pytestmark = pytest.mark.xdist_group("pcell_ref")


@pytest.fixture(scope="module")
def reference_gds():
    return pcell_ref.reference_gds(POINTS)


@pytest.fixture(scope="module")
def ours_gds():
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    return grid.build_all(build_dir("tests", "primitives_xor", worker))


def test_grid_covers_every_device_with_at_least_six_points():
    per_device = {}
    for p in POINTS:
        per_device[p["device"]] = per_device.get(p["device"], 0) + 1
    assert set(per_device) == set(pcell_ref.KIT_PCELL)
    assert min(per_device.values()) >= 6, per_device


@pytest.mark.parametrize("point", POINTS, ids=[p["name"] for p in POINTS])
def test_primitive_equals_kit_pcell(point, reference_gds, ours_gds, ci_row):
    result = xor.xor_cells(reference_gds, point["name"], ours_gds, point["name"])
    ci_row(f"primitive {point['name']}", "XOR vs kit PCell", result.equal and bool(result.area_um2),
           "equal" if result.equal else result.summary())
    assert result.area_um2, "no layers compared"
    assert result.equal, f"{point['name']} {point['params']}: {result.summary()}"


def _shifted_copy(cell: gdstk.Cell, dx_um: float, name: str) -> gdstk.Cell:
    out = gdstk.Cell(name)
    for poly in cell.polygons:
        out.add(poly.copy().translate(dx_um, 0))
    for label in cell.labels:
        out.add(label.copy())
    return out


def test_xor_catches_a_5nm_shift(reference_gds, test_build_dir, ci_damage):
    point = next(p for p in POINTS if p["device"] == "npn13G2" and p["params"]["nx"] == 2)
    damaged = _shifted_copy(grid.build_point(point), 0.005, point["name"])
    path = test_build_dir / "damaged.gds"
    common.write_gds([damaged], path)
    result = xor.xor_cells(reference_gds, point["name"], path, point["name"])
    ci_damage("primitive npn13G2 shifted by 5 nm", "XOR vs kit PCell", not result.equal)
    assert not result.equal
    # every drawn layer moved, so every layer must show a difference
    assert set(result.differing_layers()) == set(result.area_um2)
    # each 0.07 x 0.9 um emitter window shifted 5 nm leaves 2 x 5 nm x 0.9 um of XOR
    assert result.area_um2[tech.layer("EmWind")] == pytest.approx(2 * 0.005 * 0.9 * 2, rel=1e-6)


def test_xor_catches_a_wrong_label(reference_gds, test_build_dir):
    point = next(p for p in POINTS if p["device"] == "sg13_lv_nmos")
    cell = grid.build_point(point)
    for label in cell.labels:
        if label.text == "nmos" and label.layer == tech.layer("TEXT")[0]:
            label.text = "pmos"
    path = test_build_dir / "relabelled.gds"
    common.write_gds([cell], path)
    result = xor.xor_cells(reference_gds, point["name"], path, point["name"])
    assert not result.differing_layers()
    assert not result.equal
    assert [t[2] for t in result.only_in_ours_labels] == ["pmos"]


@pytest.mark.parametrize("point", POINTS[::3], ids=[p["name"] for p in POINTS[::3]])
def test_ports_lie_on_their_layer(point):
    """Every port box is covered by shapes of its layer in the cell (a router may land there)."""
    cell = grid.build_point(point)
    found = common.ports(cell)
    assert found
    dbu = tech.DBU_UM
    for pin, (layer_name, (x0, y0, x1, y1)) in found.items():
        ln, dt = tech.layer(layer_name)
        region = kdb.Region()
        for poly in cell.get_polygons(layer=ln, datatype=dt):
            region.insert(kdb.Polygon([kdb.Point(round(x / dbu), round(y / dbu)) for x, y in poly.points]))
        box = kdb.Region(kdb.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
        assert x1 > x0 and y1 > y0, pin
        assert (box - region).is_empty(), f"{point['name']}: port {pin} not covered by {layer_name}"
