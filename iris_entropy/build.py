"""Build every cell and view into build/.

Each builder is registered here; a builder writes only under ``build/``.
"""
from __future__ import annotations

from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"


def build_dir(*parts: str) -> Path:
    path = BUILD.joinpath(*parts)
    path.mkdir(parents=True, exist_ok=True)
    return path


def build_all() -> None:
    build_dir()
    builders = []
    try:
        from .devices import grid as device_grid  # primitives over the test grid

        builders.append(("primitives", device_grid.build_all))
    except ImportError:
        pass
    for name, fn in builders:
        print(f"build: {name}", flush=True)
        fn()
    print("build: done", flush=True)
