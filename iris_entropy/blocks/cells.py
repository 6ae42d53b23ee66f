"""The eight HBT blocks: build each once per process into build/cells/<name>/.

``built(name)`` runs the cell's own layout source (``cells/<name>/layout.py``,
which calls the channel router) and returns the GDS, the combined LVS CDL and the
outline.  Cached per process, so a test session builds each block once.
"""
from __future__ import annotations

import functools
import importlib.util
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from ..build import build_dir
from ..errors import IrisError
from ..router.cellgen import CELLS_DIR

HBT_CELLS = ["irb_bias", "irb_cml_buf", "irb_cml_latch", "irb_cml_latch_ka", "irb_cml_div2_ka",
             "irb_cml_ro5", "irb_cml_arb", "irb_cml2cmos"]


@dataclass(frozen=True)
class BuiltBlock:
    name: str
    gds: Path
    lvs_cdl: Path
    out_dir: Path
    width_um: float
    height_um: float
    diff_nets: tuple[tuple[str, str], ...]
    trunk_point_um: tuple[tuple[str, tuple[float, float]], ...] = ()   # net -> a point on its Metal2 trunk

    @property
    def area_um2(self) -> float:
        return round(self.width_um * self.height_um, 4)


def layout_module(name: str):
    """The cell's layout source as a module (``spec()``, ``build(out_dir)``)."""
    path = CELLS_DIR / name / "layout.py"
    spec = importlib.util.spec_from_file_location(f"layout_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@functools.lru_cache(maxsize=None)
def built(name: str) -> BuiltBlock:
    """Build block ``name`` into build/cells/<name>/ (once per process)."""
    mod = layout_module(name)
    out = build_dir("cells", name)
    spec = mod.spec()
    # parallel test workers may build the same block: write aside, then rename atomically
    tmp = build_dir("cells", name, f".tmp-{os.getpid()}")
    try:
        result, _ = mod.build(tmp)
    except IrisError as exc:
        raise IrisError(f"{name}: {exc}" if not str(exc).startswith(name) else str(exc)) from None
    finally:
        if sys.exc_info()[0] is not None:   # nothing half-written: the aside folder goes
            shutil.rmtree(tmp, ignore_errors=True)
    for f in tmp.iterdir():
        os.replace(f, out / f.name)
    tmp.rmdir()
    gds = out / f"{name}.gds"
    return BuiltBlock(name, gds, out / f"{name}.lvs.cdl", out, result.width_um, result.height_um,
                      tuple(tuple(p) for p in spec.diff_nets),
                      tuple(sorted(result.trunk_point_um.items())))
