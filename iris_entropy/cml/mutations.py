"""Damaged copies of the real CDL, each made by one small named mutation.

Each function takes the committed CDL text of one cell and returns damaged CDL
text; :func:`write` puts it under build/hbt/mutants/.  The tests run the normal
check on the damaged copy and expect it to fail.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..build import build_dir
from .design import CmlInputError


def _replace_once(text: str, pattern: str, repl, what: str) -> str:
    new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    if n != 1:
        raise CmlInputError(f"mutation {what}: pattern not found (the cell changed?)")
    return new


def open_keep_alive(latch_ka_cdl: str) -> str:
    """irb_cml_latch_ka with its keep-alive branch opened: both trickle
    resistors lose their tail-side connection (left on a dangling net)."""
    text = _replace_once(latch_ka_cdl, r"^(RKS\s+\S+\s+)T(\s)", r"\1KA_OPEN_S\2", "open_keep_alive RKS")
    return _replace_once(text, r"^(RKH\s+\S+\s+)T(\s)", r"\1KA_OPEN_H\2", "open_keep_alive RKH")


def swap_d_clk(latch_cdl: str) -> str:
    """irb_cml_latch with D and CLK exchanged at its pins."""
    return _replace_once(latch_cdl, r"^(\.SUBCKT\s+\S+\s+)D_P D_N CLK_P CLK_N", r"\1CLK_P CLK_N D_P D_N",
                         "swap_d_clk")


def cut_ring_feedback(ro5_cdl: str) -> str:
    """irb_cml_ro5 with the loop opened: stage 1's inputs leave OUT and go to
    two dangling nets."""
    return _replace_once(ro5_cdl, r"^(X1\s+)OUT_N OUT_P(\s)", r"\1FB_CUT_N FB_CUT_P\2", "cut_ring_feedback")


MUTATIONS = {
    "open_keep_alive": ("irb_cml_latch_ka", open_keep_alive),
    "swap_d_clk": ("irb_cml_latch", swap_d_clk),
    "cut_ring_feedback": ("irb_cml_ro5", cut_ring_feedback),
}


def mutant(name: str) -> tuple[str, str]:
    """(cell, damaged CDL text) of a named mutation; also written under build/."""
    from .netlist import cell_cdl

    if name not in MUTATIONS:
        raise CmlInputError(f"unknown mutation {name!r}; known: {', '.join(MUTATIONS)}")
    cell, fn = MUTATIONS[name]
    text = fn(cell_cdl(cell))
    write(name, text)
    return cell, text


def write(name: str, text: str) -> Path:
    path = build_dir("hbt", "mutants") / f"{name}.cdl"
    path.write_text(text)
    return path
