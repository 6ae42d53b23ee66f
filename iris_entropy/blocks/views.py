"""Write the committed views of the HBT blocks: ``cells/<name>/<name>.lef``.

``python -m iris_entropy.blocks.views`` rebuilds every block (build/cells/<name>/)
and rewrites its LEF; a test regenerates them and compares byte for byte.
"""
from __future__ import annotations

from pathlib import Path

from ..router.cellgen import CELLS_DIR
from .cells import HBT_CELLS, built
from .lef import lef_text


def cell_lef(name: str) -> Path:
    return CELLS_DIR / name / f"{name}.lef"


def fresh_lef_text(name: str) -> str:
    """The LEF text of block ``name`` from a fresh build."""
    b = built(name)
    return lef_text(b.gds, name, CELLS_DIR / name / f"{name}.cdl")


def write_all() -> list[Path]:
    out = []
    for name in HBT_CELLS:
        path = cell_lef(name)
        path.write_text(fresh_lef_text(name))
        out.append(path)
    return out


def main(argv=None) -> int:
    from ..command import parser

    parser(__name__, __doc__).parse_args(argv)
    for p in write_all():
        print(p)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
