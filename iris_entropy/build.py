"""Build every cell and view into build/ (what `make` runs).

Builders write only under ``build/``: committed views (LEF, Liberty) are
regenerated here as copies in build/ and compared with the committed files by
the tests, so a build never hides a stale committed view.
"""
from __future__ import annotations

import contextlib
import fcntl
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"


def build_dir(*parts: str) -> Path:
    path = BUILD.joinpath(*parts)
    path.mkdir(parents=True, exist_ok=True)
    return path


@contextlib.contextmanager
def file_lock(path: Path, wait: bool = True):
    """Hold an exclusive lock on ``path`` against every process of this build (test workers,
    report commands).  Yields True while held; with ``wait`` False it yields False at once,
    holding nothing, when another process holds it."""
    with open(path, "a") as fh:
        try:
            fcntl.flock(fh, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            yield False
            return
        try:
            yield True
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def _primitives() -> None:
    from .devices import grid

    grid.build_all()


def _hbt_blocks() -> None:
    from .blocks.cells import HBT_CELLS, built
    from .blocks.views import fresh_lef_text

    for name in HBT_CELLS:
        block = built(name)
        (block.out_dir / f"{name}.lef").write_text(fresh_lef_text(name))
        print(f"  {name}: {block.width_um} x {block.height_um} um", flush=True)


def _row_cells() -> None:
    from .rowcells import build_cells, lef_writer

    for cell in build_cells.ROW_CELLS:
        rc = build_cells.write_views(cell, write_lef=False)
        out = build_dir("rowcells", cell) / f"{cell}.lef"
        out.write_text(lef_writer.lef_file_text(rc))
        print(f"  {cell}: {rc.width_um:.2f} x 3.78 um", flush=True)


BUILDERS = [("primitives", _primitives), ("HBT blocks", _hbt_blocks), ("row cells", _row_cells)]


def build_all() -> None:
    build_dir()
    for name, fn in BUILDERS:
        t0 = time.time()
        print(f"build: {name}", flush=True)
        fn()
        print(f"build: {name} done in {time.time() - t0:.1f} s", flush=True)
