"""Verilog specify delays written from the Liberty, so a gate-level simulation runs at the
library's own timing.

``python -m iris_entropy.specify_delays`` rewrites the numbers of every specify block in
``cells/*/*.v`` (paths, ``$setuphold`` and ``$width`` limits; the paths and checks
themselves are held to the Liberty by iris_entropy.verify.specify).  Each number is a
min:typ:max triple in ns (the models' timescale is 1 ns):

* typ: the typical corner (row cells ``typ_1p20V_27C``, HBT blocks ``hbt_typ`` 27 C);
  min and max: the smallest and largest over every corner of that Liberty (lib/*.lib,
  lib/hbt/*.lib);
* a row-cell delay is the table value at input transition :data:`SLEW_NS` and load
  :data:`LOAD_PF` (grid points of every row table); HBT tables are scalars;
* a path's (rise, fall) are the output's cell_rise and cell_fall of the Liberty arc with
  the path's input, output and edge; an arc that only moves its output one way (a clear,
  a preset, a clock edge that only sets) gives both numbers that one value;
* a differential HBT path to an _N output is the _P output's arc with rise and fall
  exchanged; from an _N input, the _P input's arc (verify.specify.canonical);
* ``$setuphold (posedge CLK, posedge|negedge D, setup, hold)``: setup_rising / hold_rising
  rise_constraint (D rising) or fall_constraint (D falling); ``$width (posedge|negedge P,
  w)``: min_pulse_width_high / _low.
"""
from __future__ import annotations

import functools
import re
import sys
from pathlib import Path

from .build import REPO
from .command import parser
from .errors import IrisError
from .libcheck.libfile import Library, parse
from .verify.specify import EDGE, _FLIP

SLEW_NS, LOAD_PF = 0.15, 0.01
CELLS_DIR = REPO / "cells"
ROW_TYP, HBT_TYP = "iris_entropy_typ_1p20V_27C.lib", "iris_entropy_hbt_typ_27C.lib"
COMMAND = "python -m iris_entropy.specify_delays"

_PATH = re.compile(r"^(\s*)(\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*=>\s*\(?\s*(\w+)[^=]*\))\s*=\s*\(([^;]*)\);", re.M)
_SETUPHOLD = re.compile(r"^(\s*\$setuphold\s*\(\s*posedge\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,)"
                        r"\s*([^,]+),\s*([^,]+),", re.M)
_WIDTH = re.compile(r"^(\s*\$width\s*\(\s*(posedge|negedge)\s+(\w+)\s*,)\s*([^,]+),", re.M)


@functools.lru_cache(maxsize=None)
def _parsed(folder: Path) -> dict[str, Library]:
    return {p.name: parse(p.read_text()) for p in sorted(folder.glob("*.lib"))}


def libraries(cell: str) -> tuple[dict[str, Library], str]:
    """Every Liberty corner holding ``cell`` (file name -> parsed) and the typical one's name."""
    from .blocks.cells import HBT_CELLS

    folder, typ = (REPO / "lib" / "hbt", HBT_TYP) if cell in HBT_CELLS else (REPO / "lib", ROW_TYP)
    libs = {n: lib for n, lib in _parsed(folder).items() if cell in lib.cells}
    if typ not in libs:
        raise IrisError(f"{cell}: not in {folder / typ}")
    return libs, typ


def _triple(values: dict[str, float], typ: str) -> tuple[float, float, float]:
    return min(values.values()), values[typ], max(values.values())


def _arc_value(lib: Library, cell: str, edge, rel: str, pin: str, entry: str) -> float | None:
    got = []
    for t in lib.cells[cell].pins[pin].timings:
        if t.related_pin != rel or entry not in t.tables:
            continue
        if (EDGE.get((t.timing_type, t.timing_sense)) or EDGE.get((t.timing_type, None))) != edge:
            continue
        tab = t.tables[entry]
        got.append(tab.at(SLEW_NS if tab.index_1 else None, LOAD_PF if tab.index_2 else None))
    return max(got) if got else None


def path_delays(cell: str, edge, a: str, b: str) -> tuple[tuple, tuple]:
    """(rise, fall) min:typ:max triples (ns) of specify path (edge a => b)."""
    libs, typ = libraries(cell)
    swap = b.endswith("_N")
    if a.endswith("_N"):
        a, edge = a[:-2] + "_P", _FLIP[edge]
    if swap:
        b = b[:-2] + "_P"
    per = {}
    for name, lib in libs.items():
        r = _arc_value(lib, cell, edge, a, b, "cell_rise")
        f = _arc_value(lib, cell, edge, a, b, "cell_fall")
        if r is None and f is None:
            raise IrisError(f"{cell}: no Liberty arc ({edge or 'any edge'} {a} -> {b}) in {name}")
        per[name] = (r if r is not None else f, f if f is not None else r)
    rise = _triple({n: v[0] for n, v in per.items()}, typ)
    fall = _triple({n: v[1] for n, v in per.items()}, typ)
    return (fall, rise) if swap else (rise, fall)


def setuphold(cell: str, clock: str, data_edge: str, data: str) -> tuple[tuple, tuple]:
    libs, typ = libraries(cell)
    entry = "rise_constraint" if data_edge == "posedge" else "fall_constraint"
    out = []
    for kind in ("setup_rising", "hold_rising"):
        vals = {}
        for name, lib in libs.items():
            ts = [t for t in lib.cells[cell].pins[data].timings
                  if t.related_pin == clock and t.timing_type == kind and entry in t.tables]
            if not ts:
                raise IrisError(f"{cell}: no {kind} {entry} of {data} on {clock} in {name}")
            vals[name] = ts[0].tables[entry].at(None, None)
        out.append(_triple(vals, typ))
    return out[0], out[1]


def width(cell: str, edge: str, pin: str) -> tuple:
    libs, typ = libraries(cell)
    attr = "min_pulse_width_high" if edge == "posedge" else "min_pulse_width_low"
    vals = {n: getattr(lib.cells[cell].pins[pin], attr) for n, lib in libs.items()}
    if any(v is None for v in vals.values()):
        raise IrisError(f"{cell}: no {attr} on {pin} in every corner")
    return _triple(vals, typ)


def fmt(t: tuple) -> str:
    return ":".join(f"{v:.5g}" for v in t)


def parse_triple(text: str) -> tuple[float, ...]:
    return tuple(float(v) for v in text.strip().split(":"))


def written(cell: str, text: str) -> str:
    """The model's text with every specify number taken from the Liberty."""
    m = re.search(r"\bspecify\b.*?\bendspecify\b", text, re.S)
    if m is None:
        raise IrisError(f"{cell}: no specify block")
    body = m.group(0)

    def path(mm):
        r, f = path_delays(cell, mm.group(3), mm.group(4), mm.group(5))
        return f"{mm.group(1)}{mm.group(2)} = ({fmt(r)}, {fmt(f)});"

    def sh(mm):
        s, h = setuphold(cell, mm.group(2), mm.group(3), mm.group(4))
        return f"{mm.group(1)} {fmt(s)}, {fmt(h)},"

    def wd(mm):
        return f"{mm.group(1)} {fmt(width(cell, mm.group(2), mm.group(3)))},"

    body = _WIDTH.sub(wd, _SETUPHOLD.sub(sh, _PATH.sub(path, body)))
    return text[:m.start()] + body + text[m.end():]


def model_cells() -> list[str]:
    return sorted(p.parent.name for p in CELLS_DIR.glob("*/*.v") if p.stem == p.parent.name)


def main(argv=None) -> int:
    ap = parser(__name__, __doc__, "write every cell model's specify numbers from the Liberty")
    ap.parse_args(argv)
    try:
        new = {c: written(c, (CELLS_DIR / c / f"{c}.v").read_text()) for c in model_cells()}
    except IrisError as exc:
        print(f"specify_delays: {exc}", file=sys.stderr)
        return 2
    for c, text in new.items():
        (CELLS_DIR / c / f"{c}.v").write_text(text)
    print(f"wrote the specify numbers of {len(new)} models")
    return 0


if __name__ == "__main__":
    sys.exit(main())
