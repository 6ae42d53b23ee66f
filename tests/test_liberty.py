"""Committed Liberty (lib/iris_entropy_<corner>.lib, `python -m iris_entropy.rowcells.liberty`):
OpenSTA reads every corner; every cell's Verilog specify block names the arcs, setup/hold
checks and pulse widths its Liberty has (a damaged copy of each side is caught); the
constraint searches.  Every entry's value is held against an independent re-simulation in
tests/test_liberty_check.py."""
import re
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from iris_entropy.verify.specify import liberty_view, specify_view
from iris_entropy.rowcells import libcons as LC
from iris_entropy.rowcells import liberty as L
from iris_entropy.rowcells.netlist import cell_cdl, cell_dir

CHECK_CORNER = L.corner_by_name("typ_1p20V_27C")


def test_opensta_reads_every_corner(test_build_dir, ci_row):
    tcl = test_build_dir / "read.tcl"
    lines = []
    for c in L.CORNERS:
        p = L.lib_path(c)
        assert p.is_file(), f"{p} missing: run python -m iris_entropy.rowcells.liberty"
        lines += [f"read_liberty {p}"]
        lines += [f'puts "IRIS_CELL {c.name} [get_full_name [get_lib_cells iris_entropy_{c.name}/{cell}]]"'
                  for cell in L.CELLS]
    tcl.write_text("\n".join(lines + ["exit", ""]))
    proc = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    found = out.count("IRIS_CELL ")
    ok = proc.returncode == 0 and "Error" not in out and found == len(L.CORNERS) * len(L.CELLS)
    ci_row("Liberty", "OpenSTA reads 5 corners", ok, f"{found} cells read")
    assert ok, out[-2000:]


# ------------------------------------------------------------------ Verilog specify vs Liberty
@pytest.mark.parametrize("cell", L.CELLS)
def test_verilog_specify_agrees_with_liberty(cell, ci_row):
    v = specify_view((cell_dir(cell) / f"{cell}.v").read_text())
    lib = liberty_view(L.lib_path(CHECK_CORNER).read_text(), cell)
    ok = v == lib
    ci_row(cell, "Verilog specify = Liberty arcs, setup/hold, pulse widths", ok,
           f"{len(v['paths'])} arcs, {len(v['checks'])} checks, {len(v['widths'])} widths")
    assert ok, f"{cell}: specify {v} vs Liberty {lib}"


def test_specify_check_catches_a_missing_arc_and_an_extra_width(ci_damage):
    cell = "irb_shield_1"
    text = (cell_dir(cell) / f"{cell}.v").read_text()
    lib = liberty_view(L.lib_path(CHECK_CORNER).read_text(), cell)
    no_arc = re.sub(r"\n\s*\(negedge RST => \(ERR : 1'b1\)\) = \([^;]*\);", "", text)
    extra = text.replace("endspecify", "$width (posedge RST, 0.0, 0, notifier);\n\tendspecify")
    assert no_arc != text and extra != text
    caught = specify_view(no_arc) != lib and specify_view(extra) != lib
    ci_damage(f"{cell}.v: RST fall -> ERR path removed; RST pulse width added", "specify vs Liberty", caught)
    assert caught


def _bisect_offline(search, captured):
    """Step a Search with a predicate captured(state index, x) instead of ngspice; returns
    the probes made [(state index, x)]."""
    probed = []
    while search.result is None:
        for j, i in search.next_points():
            probed.append((j, search.x(i)))
            search.record(j, i, captured(j, search.x(i)))
        search.settle()
    return probed


def _search(states=1, lo=LC.CONS_LO, hi=LC.CONS_HI, res=LC.CONS_RES):
    return LC.make_search("irb_x", "setup_rise", "D", "typ_x", lo, hi, res,
                          [((("P", v),), None) for v in range(states)])


@pytest.mark.parametrize("boundary", [round(LC.CONS_LO + LC.CONS_RES, 4), -0.2925, -0.03, 0.0375, 0.285,
                                      round(LC.CONS_HI - LC.CONS_RES, 4), LC.CONS_HI])
def test_bisection_finds_the_grid_boundary(boundary):
    s = _search()
    probed = _bisect_offline(s, lambda j, x: x >= boundary - 1e-9)
    assert s.result == boundary
    # 2**9 steps: 9 probes, one more when the boundary sits next to an end of the range
    assert len(probed) == len(set(probed)) <= 10


@pytest.mark.parametrize("bounds", [(-0.1, 0.2), (0.2, -0.1), (0.05, 0.0525), (-0.3, -0.3)])
def test_bisection_keeps_the_worst_state(bounds):
    s = _search(states=2)
    probed = _bisect_offline(s, lambda j, x: x >= bounds[j] - 1e-9)
    assert s.result == max(bounds)
    # a state seen to capture at or below a midpoint is not probed there again
    assert len(probed) <= 2 * 9 and len(probed) == len(set(probed))
    if abs(bounds[0] - bounds[1]) > 0.1:
        assert len(probed) < 2 * 9


def test_bisection_fails_at_the_range_ends():
    # capturing at the bottom in every state: the value is below the range, never a clamp
    with pytest.raises(LC.IrisError, match="irb_x typ_x: setup_rise of D: captures at the bottom"):
        _bisect_offline(_search(states=2), lambda j, x: True)
    # one state capturing at the bottom is fine when another is measured inside the range
    s = _search(states=2)
    _bisect_offline(s, lambda j, x: j == 0 or x >= 0.1 - 1e-9)
    assert s.result == 0.1
    # failing at the top in any state: the value is above the range
    with pytest.raises(LC.IrisError, match="irb_x typ_x: setup_rise of D: fails at the top .*P=1"):
        _bisect_offline(_search(states=2), lambda j, x: j == 0)
    with pytest.raises(LC.IrisError, match="not 2\\*\\*k steps"):
        LC.make_search("irb_x", "hold_rise", "D", "typ_x", 0.0, 0.1, 0.0075)


def test_capture_criterion():
    """Captured: past 50 % towards the new value by t_cap + 1.1 d_nom, staying there, within
    10 % of the rail at the window's end (rising output, d_nom 0.2 ns, VDD 1.2 V)."""
    vdd, d_nom = 1.2, 0.2
    pr = LC.Probe({}, 0, 1, t_cap=1.0, t_last=1.0)
    t = np.linspace(0, 2.0e-9, 2001)

    def ramp(t50_ns, fall_back_ns=None, top=vdd):
        y = np.clip((t - (t50_ns - 0.02) * 1e-9) / 0.04e-9, 0, 1) * top
        if fall_back_ns is not None:
            y = np.where(t > fall_back_ns * 1e-9, 0.0, y)
        return y

    assert LC.captured(t, ramp(1.0 + 1.05 * d_nom), pr, d_nom, vdd)
    assert not LC.captured(t, ramp(1.0 + 1.15 * d_nom), pr, d_nom, vdd)        # pushed out > 10 %
    assert not LC.captured(t, ramp(1.2, fall_back_ns=1.4), pr, d_nom, vdd)      # does not stay
    assert not LC.captured(t, ramp(1.2, top=0.8 * vdd), pr, d_nom, vdd)         # not settled
    assert LC.captured(t, vdd - ramp(1.2), LC.Probe({}, 1, 0, 1.0, 1.0), d_nom, vdd)


def test_shield_watches_its_slave_node():
    """s2 (and s1 for the initial condition) found by topology; the hand-written CDL names them."""
    sub = cell_cdl("irb_shield_1")
    assert LC.watched_node("irb_shield_1", sub) == "s2" and LC.slave_node("irb_shield_1", sub) == "s1"
    assert LC.watched_node("irb_samp_dff_1", cell_cdl("irb_samp_dff_1")) == "Q"
    broken = replace(sub, devices=[m for m in sub.devices if m.name != "MNL1"])   # ERR's pull-down from EB
    with pytest.raises(LC.IrisError, match="irb_shield_1: expected one NMOS pull-down of ERR besides RST"):
        LC.watched_node("irb_shield_1", broken)
