"""The primitive test grid: parameter points per device, and our GDS for each.

The grid lives in ``tests/cases/primitive_grid.json`` as
``{device: [params, ...]}``; point ``i`` of a device is named ``<device>__<i>``
both in our GDS and in the kit reference, so the two can be XOR-compared.
"""
from __future__ import annotations

import json
from pathlib import Path

from ..build import REPO, build_dir
from . import make_device, write_gds

GRID_FILE = REPO / "tests" / "cases" / "primitive_grid.json"


def grid_points(path: Path = GRID_FILE) -> list[dict]:
    """``[{"name", "device", "params"}]`` for every point of the grid file."""
    data = json.loads(Path(path).read_text())
    return [{"name": f"{device}__{i}", "device": device, "params": params}
            for device, points in data.items() for i, params in enumerate(points)]


def build_point(point: dict):
    return make_device(point["device"], name=point["name"], **point["params"])


def build_all(out_dir: Path | None = None, path: Path = GRID_FILE) -> Path:
    """Write every grid point: one GDS per point plus ``primitives.gds`` with all cells."""
    out = Path(out_dir) if out_dir else build_dir("primitives")
    out.mkdir(parents=True, exist_ok=True)
    cells = [build_point(p) for p in grid_points(path)]
    for cell in cells:
        write_gds([cell], out / f"{cell.name}.gds")
    combined = out / "primitives.gds"
    write_gds(cells, combined)
    return combined
