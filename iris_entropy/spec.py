"""The library spec (spec/library.toml): supplies, corners, Liberty limits, the block's
SDC, derates and STA corner/Liberty/RC pairs, read once and checked as it is read.

Every flow and check takes these values from here (design targets of the HBT cells,
the row-cell Liberty corners and limits, the ORFS block's STA run); tests/test_spec.py
holds the files that cannot import Python (SDC, the flow config, Liberty headers, STA
Tcl) against it.
"""
from __future__ import annotations

import functools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .build import REPO
from .errors import IrisError

SPEC_PATH = REPO / "spec" / "library.toml"


class SpecError(IrisError):
    """The spec file is missing, malformed or inconsistent."""


@dataclass(frozen=True)
class RowCorner:
    name: str
    process: str       # kit MOS corner: tt / ss / ff
    vdd_v: float
    temp_c: float


@dataclass(frozen=True)
class StaCorner:
    name: str          # typ / slow / fast
    orfs_libs: str     # the flow config variable that carries our Liberty at this corner
    kit_lib: str       # sg13g2_stdcell Liberty file name
    row_lib: str       # our row corner name
    rc: str            # key of [rc.*]


@dataclass(frozen=True)
class Spec:
    vdd_v: float
    vcc_v: float
    vcc_tol: float
    hbt: dict
    row_corners: tuple[RowCorner, ...]
    row_liberty: dict
    hbt_corners: tuple[tuple[str, float], ...]
    sta_corners: tuple[StaCorner, ...]
    rc: dict
    sdc: dict
    derate: dict

    def row_corner(self, name: str) -> RowCorner:
        for c in self.row_corners:
            if c.name == name:
                return c
        raise SpecError(f"unknown row Liberty corner {name!r}; the spec has: "
                        f"{', '.join(c.name for c in self.row_corners)}")

    def sta_corner(self, name: str) -> StaCorner:
        for c in self.sta_corners:
            if c.name == name:
                return c
        raise SpecError(f"unknown STA corner {name!r}; the spec has: {', '.join(c.name for c in self.sta_corners)}")


def _get(table: dict, key: str, where: str, kind=float):
    if key not in table:
        raise SpecError(f"{SPEC_PATH.name}: [{where}] has no {key!r}")
    v = table[key]
    try:
        return kind(v) if kind is not list else list(v)
    except (TypeError, ValueError):
        raise SpecError(f"{SPEC_PATH.name}: [{where}] {key} = {v!r} is not a {kind.__name__}") from None


def parse(text: str, path: Path = SPEC_PATH) -> Spec:
    """A Spec from the TOML text, or one SpecError naming what is wrong."""
    try:
        d = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{path.name}: not TOML ({e})") from None
    for key in ("supplies", "hbt", "row_corner", "row_liberty", "hbt_corner", "sta_corner", "rc", "sdc", "derate"):
        if key not in d:
            raise SpecError(f"{path.name}: no [{key}] section")
    sup = d["supplies"]
    rows = tuple(RowCorner(_get(c, "name", "row_corner", str), _get(c, "process", "row_corner", str),
                           _get(c, "vdd_v", "row_corner"), _get(c, "temp_c", "row_corner")) for c in d["row_corner"])
    sta = tuple(StaCorner(*(_get(c, k, "sta_corner", str) for k in ("name", "orfs_libs", "kit_lib", "row_lib", "rc")))
                for c in d["sta_corner"])
    spec = Spec(vdd_v=_get(sup, "vdd_v", "supplies"), vcc_v=_get(sup, "vcc_v", "supplies"),
                vcc_tol=_get(sup, "vcc_tol", "supplies"), hbt=d["hbt"], row_corners=rows,
                row_liberty=d["row_liberty"],
                hbt_corners=tuple((_get(c, "corner", "hbt_corner", str), _get(c, "temp_c", "hbt_corner"))
                                  for c in d["hbt_corner"]),
                sta_corners=sta, rc=d["rc"], sdc=d["sdc"], derate=d["derate"])
    names = [c.name for c in rows]
    if len(names) != len(set(names)):
        raise SpecError(f"{path.name}: a row corner name repeats")
    for c in sta:
        spec.row_corner(c.row_lib)
        if c.rc not in spec.rc:
            raise SpecError(f"{path.name}: STA corner {c.name} names RC {c.rc!r}, not a [rc.*] table")
    for c in rows:
        if c.process not in ("tt", "ss", "ff"):
            raise SpecError(f"{path.name}: row corner {c.name} process {c.process!r} is not tt, ss or ff")
    return spec


@functools.cache
def load() -> Spec:
    if not SPEC_PATH.is_file():
        raise SpecError(f"{SPEC_PATH} missing: the library spec")
    return parse(SPEC_PATH.read_text())
