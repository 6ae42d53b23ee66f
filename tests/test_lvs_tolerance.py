"""Damaged CDL copies just past each LVS path's W/L tolerance, and a port swap in a
subcircuit line of a hierarchical cell: each must fail LVS alone.

* the kit deck (run_lvs.py, KLayout) compares a device's W and L exactly: a copy 1 nm off
  in W or in L fails, as do the wider copies of the issue (w 740n -> 745n, l 130n -> 135n);
* Magic + Netgen (the kit's netgen setup: ``tolerance {l 0.01} {w 0.01}`` on the MOS
  devices) lets 1 % through: 1.1 % off fails, 0.9 % off passes;
* irb_cml_arb's combined CDL with irb_cml_buf's ``.SUBCKT`` line reading IN_N IN_P for IN_P IN_N
  fails the kit deck (the layout is untouched)."""
from __future__ import annotations

import re

import pytest

from iris_entropy.blocks.cells import built
from iris_entropy.rowcells import row_layout
from iris_entropy.rowcells.build_cells import cell_layout
from iris_entropy.rowcells.netlist import cell_dir
from iris_entropy.verify.lvs import lvs
from iris_entropy.verify.magic import magic_lvs

pytestmark = [pytest.mark.slow]
CELL = "irb_vn_1"
DEVICE = "MN0"


def _gds(test_build_dir):
    gds = test_build_dir / f"{CELL}.gds"
    row_layout.write_gds(cell_layout(CELL).cell, gds)
    return gds


def _with_param(test_build_dir, param: str, factor: float | None = None, new: str | None = None):
    """The cell's CDL with DEVICE's ``param`` scaled by ``factor`` (or set to ``new``)."""
    text = (cell_dir(CELL) / f"{CELL}.cdl").read_text()
    line = next(ln for ln in text.splitlines() if ln.split() and ln.split()[0] == DEVICE)
    m = re.search(rf"\b{param}=([0-9.]+)n\b", line)
    assert m, line
    value = new or f"{float(m.group(1)) * factor:.3f}n"
    bad = line.replace(m.group(0), f"{param}={value}")
    out = test_build_dir / f"{CELL}_{param}_{value}.cdl"
    out.write_text(text.replace(line, bad))
    return out, f"{DEVICE} {param}={m.group(1)}n -> {value}"


@pytest.mark.parametrize("param,new", [("w", "741.00n"), ("l", "131.00n"), ("w", "745.00n"), ("l", "135.00n")])
def test_kit_lvs_fails_a_device_just_off(param, new, test_build_dir, ci_damage):
    cdl, what = _with_param(test_build_dir, param, new=new)
    res = lvs(_gds(test_build_dir), cdl, CELL, run_dir=test_build_dir / "lvs")
    ci_damage(f"{CELL} CDL {what}", "kit LVS (exact W/L)", not res.matched)
    assert not res.matched, res.summary()


@pytest.mark.parametrize("param", ["w", "l"])
@pytest.mark.parametrize("factor,caught", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
def test_magic_netgen_tolerance_just_inside_and_past(param, factor, caught, test_build_dir, ci_damage):
    cdl, what = _with_param(test_build_dir, param, factor=factor)
    res = magic_lvs(_gds(test_build_dir), cdl, CELL, run_dir=test_build_dir / "magic")
    if caught:
        ci_damage(f"{CELL} CDL {what} ({(factor - 1) * 100:+.1f} %, past Netgen's 1 %)", "Magic+Netgen LVS",
                  not res.matched)
    assert res.matched != caught, res


def test_kit_lvs_fails_two_ports_swapped_in_a_subcircuit_line(test_build_dir, ci_damage):
    b = built("irb_cml_arb")
    text = b.lvs_cdl.read_text()
    good = ".SUBCKT irb_cml_buf IN_P IN_N OUT_P OUT_N"
    assert text.count(good) == 1
    bad = test_build_dir / "irb_cml_arb_swapped.lvs.cdl"
    bad.write_text(text.replace(good, ".SUBCKT irb_cml_buf IN_N IN_P OUT_P OUT_N"))
    ok = lvs(b.gds, b.lvs_cdl, "irb_cml_arb", run_dir=test_build_dir / "lvs_good")
    res = lvs(b.gds, bad, "irb_cml_arb", run_dir=test_build_dir / "lvs_bad")
    ci_damage("irb_cml_arb CDL: irb_cml_buf .SUBCKT line IN_P/IN_N swapped", "kit LVS", not res.matched)
    assert ok.matched, ok.summary()
    assert not res.matched, res.summary()
