"""Run the independent Liberty check at one row corner: measure every entry type of
every row cell (libcheck.comb, libcheck.seq), read the committed Liberty with this
check's own reader, and judge (libcheck.compare)."""
from __future__ import annotations

import functools

from .. import spec
from ..build import REPO
from . import comb, compare, seq
from .entry import Entry
from .libfile import read

COMB_CELLS = ("irb_puf_sw_1", "irb_vn_1", "irb_shield_1")
SEQ_CELLS = ("irb_samp_dff_1", "irb_samp_dff_2", "irb_shield_1")
ARC_CELLS = ("irb_glitch_1", "irb_tmon_1", "irb_shield_1")
ALL_CELLS = ("irb_puf_sw_1", "irb_vn_1", "irb_samp_dff_1", "irb_samp_dff_2", "irb_glitch_1", "irb_tmon_1",
             "irb_shield_1")
CI_CORNERS = ("typ_1p20V_27C", "slow_1p08V_125C")


def lib_path(corner_name: str):
    return REPO / "lib" / f"iris_entropy_{corner_name}.lib"


@functools.lru_cache(maxsize=None)
def entries(corner_name: str) -> tuple[Entry, ...]:
    """Every independently measured entry at one row corner (cached per process)."""
    c = spec.load().row_corner(corner_name)
    out: list[Entry] = []
    for cell in COMB_CELLS:
        out += comb.measure(cell, c)
    for cell in SEQ_CELLS:
        out += seq.measure(cell, c)
    for cell in ARC_CELLS:
        out += seq.missing_arcs(cell, c)
    for cell in ALL_CELLS:
        out += comb.pin_caps(cell, c) + comb.leakage(cell, c)
    return tuple(out)


def verdicts(corner_name: str, lib_text: str | None = None) -> list[compare.Verdict]:
    """The verdicts of the committed Liberty (or of ``lib_text``, a damaged copy) at one corner."""
    from .libfile import parse

    lib = parse(lib_text) if lib_text is not None else read(lib_path(corner_name))
    return compare.judge(lib, list(entries(corner_name)))
