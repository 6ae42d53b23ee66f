"""Readers of the case folders handed over in ``../shared/cases`` (and of any folder written
the same way): one function per kind of case, each returning what its check runs on.

A case that can't be read is an input error, never the verdict of a clean case: a missing
file, text that is not JSON, a missing or empty field, a value of the wrong kind or out of
range, or prose the reader does not understand raises one :class:`CaseError` line naming
the folder and the field.  tests/test_case_readers.py removes or garbles each input.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import IrisError


class CaseError(IrisError):
    """A case folder that can't be read as its kind of case."""


# ------------------------------------------------------------------ fields
def read_json(case_dir: Path, name: str = "case.json") -> dict:
    """``case_dir/name`` as a JSON object."""
    path = Path(case_dir) / name
    if not path.is_file():
        raise CaseError(f"{case_dir}: no {name}")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as exc:
        raise CaseError(f"{path}: not JSON ({exc})") from None
    if not isinstance(data, dict):
        raise CaseError(f"{path}: want a JSON object, found {type(data).__name__}")
    return data


def _field(d: dict, key: str, where: str):
    if key not in d:
        raise CaseError(f"{where}: no field {key!r}")
    return d[key]


def _number(d: dict, key: str, where: str, lo: float = -math.inf, hi: float = math.inf) -> float:
    v = _field(d, key, where)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or not lo <= v <= hi:
        raise CaseError(f"{where}: {key} {v!r} is not a number in [{lo:g}, {hi:g}]")
    return float(v)


def _text(d: dict, key: str, where: str) -> str:
    v = _field(d, key, where)
    if not isinstance(v, str) or not v.strip():
        raise CaseError(f"{where}: {key} {v!r} is not a text")
    return v


def _list(d: dict, key: str, where: str) -> list:
    v = _field(d, key, where)
    if not isinstance(v, list) or not v:
        raise CaseError(f"{where}: {key} must be a list of one or more entries, found {v!r}")
    return v


def _one_of(v, allowed, what: str, where: str):
    if v not in allowed:
        raise CaseError(f"{where}: {what} {v!r}: one of {', '.join(map(str, allowed))}")
    return v


def _cell(d: dict, want: str, where: str) -> str:
    cell = _text(d, "cell", where)
    if cell != want:
        raise CaseError(f"{where}: cell {cell!r}, this reader runs {want}")
    return cell


def _hbt_point(d: dict, where: str) -> tuple[str, float]:
    from .cml import design

    corner = _one_of(_text(d, "corner", where), design.CORNERS, "corner", where)
    temp_c = _number(d, "temp_c", where)
    _one_of(temp_c, design.TEMPS_C, "temp_c", where)
    return corner, temp_c


def _hbt_vcc(d: dict, where: str) -> float:
    from .cml import design

    vcc = _number(d, "vcc_v", where)
    if vcc != design.VCC_V:
        raise CaseError(f"{where}: vcc_v {vcc:g}: the benches run at the stated {design.VCC_V:g} V")
    return vcc


# ------------------------------------------------------------------ irb_cml_arb races
@dataclass(frozen=True)
class ArbCase:
    corner: str
    temp_c: float
    races_ps: tuple[float, ...]


def arb_races(case_dir: Path) -> ArbCase:
    """c-arb-pins, c-arb-idle: races (skew in ps, non-zero) at one corner/temperature."""
    d, where = read_json(case_dir), f"{case_dir}/case.json"
    _cell(d, "irb_cml_arb", where)
    _hbt_vcc(d, where)
    corner, temp_c = _hbt_point(d, where)
    races = []
    for s in _list(d, "races_ps", where):
        if isinstance(s, bool) or not isinstance(s, (int, float)) or not math.isfinite(s) or s == 0:
            raise CaseError(f"{where}: race {s!r} ps: want a non-zero skew in ps")
        races.append(float(s))
    return ArbCase(corner, temp_c, tuple(races))


# ------------------------------------------------------------------ irb_cml_div2_ka supplies
@dataclass(frozen=True)
class Div2SupplyCase:
    corner: str
    temp_c: float
    supplies_v: tuple[float, ...]


def div2_supplies(case_dir: Path, clock_period_s: float) -> Div2SupplyCase:
    """c-div2-vcc: supply points of the divider clocked at the standard bench's clock."""
    d, where = read_json(case_dir), f"{case_dir}/case.json"
    _cell(d, "irb_cml_div2_ka", where)
    corner, temp_c = _hbt_point(d, where)
    supplies = set()
    for k, p in enumerate(_list(d, "points", where)):
        at = f"{where}: points[{k}]"
        if not isinstance(p, dict):
            raise CaseError(f"{at}: want an object, found {p!r}")
        supplies.add(_number(p, "vcc_v", at, 2.0, 3.0))
        ghz = _number(p, "clock_ghz", at, 0.0)
        if abs(ghz * 1e9 * clock_period_s - 1) > 1e-9:
            raise CaseError(f"{at}: clock {ghz:g} GHz: the bench clocks at {1e-9 / clock_period_s:g} GHz")
    return Div2SupplyCase(corner, temp_c, tuple(sorted(supplies)))


# ------------------------------------------------------------------ irb_glitch_1 on a quiet supply
@dataclass(frozen=True)
class GlitchQuietCase:
    points: tuple[tuple[str, float, tuple[float, ...]], ...]   # (corner, temp_c, read times s)


def glitch_quiet(case_dir: Path, supply_v: dict, rst_ns: float = 5.0, flag_ff: float = 10.0) -> GlitchQuietCase:
    """c-glitch-quiet: read times after one RST pulse on a constant supply.  The prose stimulus
    must name the bench's supply per corner, its RST pulse and its FLAG load."""
    d, where = read_json(case_dir), f"{case_dir}/case.json"
    _cell(d, "irb_glitch_1", where)
    stim = _text(d, "stimulus", where)
    stated = {c: float(v) for v, c in re.findall(r"([0-9.]+) V (tt|ff|ss)", stim)}
    if not stated or any(supply_v.get(c) != v for c, v in stated.items()):
        raise CaseError(f"{where}: stimulus supplies {stated or 'none'}; the bench runs {supply_v}")
    if f"RST = VDD from 0 to {rst_ns:g} ns" not in stim or f"{flag_ff:g} fF" not in stim:
        raise CaseError(f"{where}: stimulus does not name the bench's RST 0-{rst_ns:g} ns and FLAG {flag_ff:g} fF")
    pts = []
    for k, p in enumerate(_list(d, "points", where)):
        at = f"{where}: points[{k}]"
        if not isinstance(p, dict):
            raise CaseError(f"{at}: want an object, found {p!r}")
        corner = _one_of(_text(p, "corner", at), tuple(supply_v), "corner", at)
        temp_c = _number(p, "temp_c", at, -55.0, 150.0)
        reads = _list(p, "read_us", at)
        if any(isinstance(r, bool) or not isinstance(r, (int, float)) or not 0 < r <= 1e4 for r in reads):
            raise CaseError(f"{at}: read_us {reads!r}: want times in (0, 10000] us")
        pts.append((corner, temp_c, tuple(float(r) * 1e-6 for r in reads)))
    return GlitchQuietCase(tuple(pts))


# ------------------------------------------------------------------ an HBT block's clock edges in prose
@dataclass(frozen=True)
class EdgeCase:
    cell: str
    corner: str
    temp_c: float
    pair: str
    start_high: bool
    edges_s: tuple[float, ...]


_EDGE = re.compile(r"(rises|falls) at (\d+(?:\.\d+)?) ps")


def hbt_edges(case_dir: Path, cells) -> EdgeCase:
    """c-div2-edge: '<PAIR>_P low|high until ..., rises at T ps, falls at T ps, ...': edges that
    alternate, starting away from the stated level, at rising times."""
    d, where = read_json(case_dir), f"{case_dir}/case.json"
    cell = _one_of(_text(d, "cell", where), tuple(cells), "cell", where)
    _hbt_vcc(d, where)
    corner, temp_c = _hbt_point(d, where)
    stim = _text(d, "stimulus", where)
    m = re.search(r"(\w+)_P (low|high) until", stim)
    edges = _EDGE.findall(stim)
    if not m or not edges:
        raise CaseError(f"{where}: stimulus {stim!r}: want '<PAIR>_P low|high until ..., rises at T ps, ...'")
    high = m.group(2) == "high"
    times = [float(t) for _, t in edges]
    for k, (kind, _) in enumerate(edges):
        if (kind == "rises") != ((k % 2 == 0) != high):
            raise CaseError(f"{where}: stimulus edge {k + 1} '{kind}' does not alternate from {m.group(2)}")
    if any(b <= a for a, b in zip(times, times[1:])) or times[0] <= 0:
        raise CaseError(f"{where}: stimulus edge times {times} ps must rise from above 0")
    return EdgeCase(cell, corner, temp_c, m.group(1), high, tuple(t * 1e-12 for t in times))


# ------------------------------------------------------------------ placed HBT blocks
@dataclass(frozen=True)
class Group:
    name: str
    instances: tuple[tuple[str, float, float, str], ...]
    schematic: Path


def placements(case_dir: Path, blocks, orientations) -> tuple[Group, ...]:
    """c-hbt-abut: ``placements.json`` with one or more groups, each of two or more placed
    blocks (name, x um, y um, orientation) and a schematic file in the folder."""
    d, where = read_json(case_dir, "placements.json"), f"{case_dir}/placements.json"
    groups = _field(d, "groups", where)
    if not isinstance(groups, dict) or not groups:
        raise CaseError(f"{where}: groups must name one or more groups, found {groups!r}")
    out = []
    for name, g in sorted(groups.items()):
        at = f"{where}: group {name}"
        if not isinstance(g, dict):
            raise CaseError(f"{at}: want an object, found {g!r}")
        insts = _list(g, "instances", at)
        if len(insts) < 2:
            raise CaseError(f"{at}: {len(insts)} instance; a group places two or more blocks edge to edge")
        parsed = []
        for k, inst in enumerate(insts):
            if not (isinstance(inst, list) and len(inst) == 4):
                raise CaseError(f"{at}: instance {k} {inst!r}: want [block, x_um, y_um, orientation]")
            block, x, y, o = inst
            _one_of(block, tuple(blocks), "block", f"{at}: instance {k}")
            if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in (x, y)):
                raise CaseError(f"{at}: instance {k}: x, y {x!r}, {y!r} are not numbers (um)")
            if o not in orientations:
                raise CaseError(f"{at}: instance {k}: orientation {o!r}: one of {', '.join(orientations)}")
            parsed.append((block, float(x), float(y), o))
        schematic = Path(case_dir) / _text(g, "schematic", at)
        if not schematic.is_file():
            raise CaseError(f"{at}: schematic {schematic} not found")
        out.append(Group(name, tuple(parsed), schematic))
    return tuple(out)
