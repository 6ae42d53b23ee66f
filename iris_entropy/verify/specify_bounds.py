"""Every Verilog specify number held to the Liberty corner files, apart from its writer.

Shares no code with iris_entropy.specify_delays (nor with the Liberty reader it uses,
iris_entropy.libcheck.libfile, nor with iris_entropy.verify.specify): its own Liberty
reader, its own specify reader, its own choice of table.  What it holds, from the README
("Verilog models and their timing"):

* each number is min:typ:max with min <= typ <= max;
* typ is the typical corner's value (row cells ``iris_entropy_typ_1p20V_27C.lib``, HBT
  blocks ``iris_entropy_hbt_typ_27C.lib``), min the smallest and max the largest over every
  corner file of that Liberty folder that holds the cell;
* times in ns, whatever each file's time_unit (lib/hbt is in ps);
* the value of a row-cell delay table is the one at input transition 0.15 ns and load
  0.01 pF (a grid point of every row table); an HBT table is a scalar;
* a path ``(edge A => (B : data)) = (rise, fall)`` is pin B's timing on related pin A: rise
  from cell_rise, fall from cell_fall (an arc with only one of them gives that one to both);
  a constant data 1'b1 (1'b0) sets (clears) B, so both numbers are its cell_rise (cell_fall);
  a path from an _N input is the _P input's, to an _N output the _P output's with rise and
  fall exchanged;
* ``$setuphold(posedge C, posedge|negedge D, setup, hold)``: pin D's setup_rising and
  hold_rising timing on C, rise_constraint (D rising) or fall_constraint (D falling);
  ``$width(posedge|negedge P, w)``: pin P's min_pulse_width_high / _low.

:func:`check_model` -> one :class:`Bound` per number; ``ok`` when it holds.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..build import REPO
from ..errors import IrisError

SLEW_NS, LOAD_PF = 0.15, 0.01
ROW_DIR, HBT_DIR = REPO / "lib", REPO / "lib" / "hbt"
ROW_TYP, HBT_TYP = "iris_entropy_typ_1p20V_27C.lib", "iris_entropy_hbt_typ_27C.lib"
REL = 1e-4      # a specify number is written to 5 significant digits


class SpecifyBoundError(IrisError):
    """A model or Liberty file this check cannot read."""


# ------------------------------------------------------------------ a Liberty reader of its own
_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}():;,]|[^\s{}():;,"]+')


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict
    groups: list

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]


def _tokens(text: str) -> list[str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    return _TOKEN.findall(text)


def _parse(tok: list[str], i: int, kind: str, args: list) -> tuple[Group, int]:
    g = Group(kind, args, {}, [])
    while i < len(tok):
        t = tok[i]
        if t == "}":
            return g, i + 1
        if t == ";":
            i += 1
            continue
        name, i = t, i + 1
        if i < len(tok) and tok[i] == ":":
            j = tok.index(";", i)
            g.attrs[name] = " ".join(tok[i + 1:j]).strip('"')
            i = j + 1
        elif i < len(tok) and tok[i] == "(":
            j = tok.index(")", i)
            a = [x.strip('"') for x in tok[i + 1:j] if x != ","]
            i = j + 1
            if i < len(tok) and tok[i] == "{":
                child, i = _parse(tok, i + 1, name, a)
                g.groups.append(child)
            else:
                g.attrs[name] = a
        else:
            raise SpecifyBoundError(f"Liberty: cannot read near {' '.join(tok[i - 1:i + 5])!r}")
    return g, i


def read_liberty(path: Path) -> Group:
    tok = _tokens(path.read_text())
    if len(tok) < 4 or tok[0] != "library" or tok[1] != "(":
        raise SpecifyBoundError(f"{path}: not a Liberty library")
    j = tok.index(")")
    lib, _ = _parse(tok, j + 2, "library", tok[2:j])
    return lib


_TIME_NS = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1}


def ns_per_unit(lib: Group) -> float:
    """The library's time_unit in ns (every time this check compares is in ns)."""
    unit = lib.attrs.get("time_unit", "").replace(" ", "")
    if unit not in _TIME_NS:
        raise SpecifyBoundError(f"Liberty time_unit {unit!r}: one of {', '.join(_TIME_NS)}")
    return _TIME_NS[unit]


def _numbers(items: list[str]) -> list[float]:
    return [float(x) for s in items for x in s.replace(",", " ").split()]


def table_value(lib: Group, table: Group) -> float:
    """A scalar table's value, or the value at (SLEW_NS, LOAD_PF) of a 2-D one."""
    k = ns_per_unit(lib)
    rows = [[v * k for v in _numbers([s])] for s in table.attrs.get("values", [])]
    if len(rows) == 1 and len(rows[0]) == 1:
        return rows[0][0]
    tmpl = {t.args[0]: t for t in lib.sub("lu_table_template")}.get(table.args[0] if table.args else "")
    idx1 = table.attrs.get("index_1") or (tmpl.attrs.get("index_1") if tmpl else None)
    idx2 = table.attrs.get("index_2") or (tmpl.attrs.get("index_2") if tmpl else None)
    if not idx1 or not idx2:
        raise SpecifyBoundError(f"table {table.kind}: no index to read {SLEW_NS} ns / {LOAD_PF} pF at")
    i1, i2 = _numbers(idx1), _numbers(idx2)
    try:
        i, j = [abs(v - SLEW_NS) < 1e-9 for v in i1].index(True), [abs(v - LOAD_PF) < 1e-9 for v in i2].index(True)
    except ValueError:
        raise SpecifyBoundError(f"table {table.kind}: {SLEW_NS} ns / {LOAD_PF} pF is not a grid point") from None
    return rows[i][j]


# ------------------------------------------------------------------ the values a specify number stands for
def corner_files(cell: str, hbt: bool) -> dict[str, Group]:
    folder = HBT_DIR if hbt else ROW_DIR
    out = {}
    for p in sorted(folder.glob("*.lib")):
        lib = read_liberty(p)
        cells = {c.args[0]: c for c in lib.sub("cell")}
        if cell in cells:
            out[p.name] = (lib, cells[cell])
    typ = HBT_TYP if hbt else ROW_TYP
    if typ not in out:
        raise SpecifyBoundError(f"{cell}: not in {folder / typ}")
    return out


def _pin(cell: Group, name: str) -> Group:
    for p in cell.sub("pin"):
        if p.args and p.args[0] == name:
            return p
    raise SpecifyBoundError(f"cell {cell.args[0]}: no pin {name}")


def _timings(cell: Group, pin: str, related: str, types=None) -> list[Group]:
    return [t for t in _pin(cell, pin).sub("timing")
            if t.attrs.get("related_pin") == related and (types is None or t.attrs.get("timing_type") in types)]


def _tables(lib: Group, timings: list[Group], kind: str) -> list[float]:
    return [table_value(lib, tab) for t in timings for tab in t.sub(kind)]


def path_values(libs: dict, a: str, b: str, data: str = "") -> tuple[dict, dict]:
    """{file: value} of the path's rise and fall numbers (a: the path's input, b: its output,
    data: the path's data expression; a constant 1'b1 / 1'b0 moves the output one way only,
    so both numbers are then the rise / the fall)."""
    swap = b.endswith("_N")
    a = a[:-2] + "_P" if a.endswith("_N") else a
    b = b[:-2] + "_P" if swap else b
    const = {"1'b1": "cell_rise", "1'b0": "cell_fall"}.get(data.replace(" ", ""))
    rise, fall = {}, {}
    for name, (lib, cell) in libs.items():
        ts = _timings(cell, b, a)
        if const:
            v = _tables(lib, ts, const)
            if not v:
                raise SpecifyBoundError(f"{cell.args[0]}: no {const} of {a} -> {b} in {name}")
            rise[name] = fall[name] = max(v)
            continue
        r, f = _tables(lib, ts, "cell_rise"), _tables(lib, ts, "cell_fall")
        if not r and not f:
            raise SpecifyBoundError(f"{cell.args[0]}: no arc {a} -> {b} in {name}")
        rise[name], fall[name] = max(r or f), max(f or r)
    return (fall, rise) if swap else (rise, fall)


def setuphold_values(libs: dict, clock: str, data_edge: str, data: str) -> tuple[dict, dict]:
    kind = "rise_constraint" if data_edge == "posedge" else "fall_constraint"
    out = []
    for ttype in ("setup_rising", "hold_rising"):
        vals = {}
        for name, (lib, cell) in libs.items():
            v = _tables(lib, _timings(cell, data, clock, (ttype,)), kind)
            if len(v) != 1:
                raise SpecifyBoundError(f"{cell.args[0]}: {len(v)} {ttype} {kind} of {data} on {clock} in {name}")
            vals[name] = v[0]
        out.append(vals)
    return out[0], out[1]


def width_values(libs: dict, edge: str, pin: str) -> dict:
    attr = "min_pulse_width_high" if edge == "posedge" else "min_pulse_width_low"
    out = {}
    for name, (lib, cell) in libs.items():
        v = _pin(cell, pin).attrs.get(attr)
        if v is None:
            raise SpecifyBoundError(f"{cell.args[0]}: no {attr} on {pin} in {name}")
        out[name] = float(v) * ns_per_unit(lib)
    return out


# ------------------------------------------------------------------ the model side
@dataclass(frozen=True)
class Bound:
    cell: str
    what: str               # e.g. "posedge CLK => Q rise", "$setuphold CLK negedge D setup"
    written: tuple          # (min, typ, max) as the model states them
    liberty: tuple          # (smallest, typical, largest) over the corner files

    @property
    def ordered(self) -> bool:
        lo, typ, hi = self.written
        return lo <= typ <= hi

    @property
    def ok(self) -> bool:
        return self.ordered and all(math.isclose(w, v, rel_tol=REL, abs_tol=1e-6)
                                    for w, v in zip(self.written, self.liberty))

    def text(self) -> str:
        return (f"{self.cell} {self.what}: written {':'.join(f'{v:g}' for v in self.written)}, Liberty "
                f"{':'.join(f'{v:.5g}' for v in self.liberty)}")


def _triple(text: str, where: str) -> tuple[float, float, float]:
    parts = text.strip().split(":")
    if len(parts) != 3:
        raise SpecifyBoundError(f"{where}: {text.strip()!r} is not min:typ:max")
    try:
        return tuple(float(p) for p in parts)
    except ValueError:
        raise SpecifyBoundError(f"{where}: {text.strip()!r} is not min:typ:max") from None


def _spread(vals: dict, typ: str) -> tuple[float, float, float]:
    return min(vals.values()), vals[typ], max(vals.values())


_SPEC = re.compile(r"\bspecify\b(.*?)\bendspecify\b", re.S)
_PATH_RE = re.compile(r"\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*=>\s*(?:\(\s*(\w+)\s*:\s*([^)]*?)\s*\)|(\w+))\s*\)"
                      r"\s*=\s*\(([^;]*)\)\s*;")
_SH_RE = re.compile(r"\$setuphold\s*\(\s*posedge\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,([^,]+),([^,]+),")
_WD_RE = re.compile(r"\$width\s*\(\s*(posedge|negedge)\s+(\w+)\s*,([^,]+),")


def check_model(cell: str, text: str, hbt: bool) -> list[Bound]:
    """Every specify number of model ``text`` of ``cell`` against the Liberty corner files."""
    m = _SPEC.search(text)
    if m is None:
        raise SpecifyBoundError(f"{cell}: no specify block")
    body = m.group(1)
    libs = corner_files(cell, hbt)
    typ = HBT_TYP if hbt else ROW_TYP
    out = []
    for edge, a, b_data, data, b_plain, nums in _PATH_RE.findall(body):
        b = b_data or b_plain
        parts = nums.split(",")
        if len(parts) != 2:
            raise SpecifyBoundError(f"{cell}: path {a} => {b}: want (rise, fall), found ({nums})")
        rise, fall = path_values(libs, a, b, data)
        what = f"{edge + ' ' if edge else ''}{a} => {b}"
        out += [Bound(cell, f"{what} rise", _triple(parts[0], f"{cell} {what}"), _spread(rise, typ)),
                Bound(cell, f"{what} fall", _triple(parts[1], f"{cell} {what}"), _spread(fall, typ))]
    for clock, dedge, data, s, h in _SH_RE.findall(body):
        sv, hv = setuphold_values(libs, clock, dedge, data)
        what = f"$setuphold {clock} {dedge} {data}"
        out += [Bound(cell, f"{what} setup", _triple(s, f"{cell} {what}"), _spread(sv, typ)),
                Bound(cell, f"{what} hold", _triple(h, f"{cell} {what}"), _spread(hv, typ))]
    for edge, pin, w in _WD_RE.findall(body):
        what = f"$width {edge} {pin}"
        out.append(Bound(cell, what, _triple(w, f"{cell} {what}"), _spread(width_values(libs, edge, pin), typ)))
    numbers = len(re.findall(r"-?[\d.]+(?:e-?\d+)?:-?[\d.]+(?:e-?\d+)?:-?[\d.]+(?:e-?\d+)?", body))
    if numbers != len(out):
        raise SpecifyBoundError(f"{cell}: {numbers} min:typ:max numbers in its specify block, {len(out)} read")
    return out
