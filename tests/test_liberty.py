"""Committed Liberty (lib/iris_entropy_<corner>.lib, `python -m iris_entropy.rowcells.liberty`):
OpenSTA reads every corner; one re-simulated arc per cell (single cell copy, middle
slew and load, typ 27 C, extracted netlist) lands within 10 % of its table entry; a
copy with one delay halved is caught by the same comparison."""
import subprocess

import pytest

from iris_entropy.rowcells import liberty as L
from iris_entropy.verify import limits

# the re-simulations are cached per worker and share run folders: keep them on one worker
pytestmark = pytest.mark.xdist_group("row_liberty")
TOL = L.RESIM_TOL
ARC_CELLS = ("irb_puf_sw_1", "irb_vn_1", "irb_samp_dff_1", "irb_samp_dff_2", "irb_shield_1")
CHECK_CORNER = L.corner_by_name("typ_1p20V_27C")
_RESIM = {}


def _resim(cell):
    if cell not in _RESIM:
        _RESIM[cell] = L.resim_point(cell, CHECK_CORNER, 1, 1, tag="chk")
    return _RESIM[cell]


def _disagreement(lib_text, cell):
    """(worst relative difference, every table within TOL, the re-simulation)."""
    r = _resim(cell)
    worst, ok = 0.0, True
    for table in ("cell_rise", "cell_fall"):
        committed = float(L.read_table(lib_text, cell, r["out"], r["related"], table)[1, 1])
        worst = max(worst, limits.rel_off(committed, r[table]))
        ok &= limits.within_rel(committed, r[table], TOL)
    return worst, ok, r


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


@pytest.mark.parametrize("cell", ARC_CELLS)
def test_resimulated_arc_within_10_percent(cell, ci_row):
    text = L.lib_path(CHECK_CORNER).read_text()
    worst, ok, r = _disagreement(text, cell)
    ci_row(cell, f"Liberty {r['related']}->{r['out']} re-simulated", ok, f"worst {100 * worst:.1f} %")
    assert ok, f"{cell}: re-simulated arc differs by {100 * worst:.1f} % from the Liberty"


def test_halved_delay_is_caught(ci_damage):
    cell = "irb_vn_1"
    text = L.lib_path(CHECK_CORNER).read_text()
    r = _resim(cell)
    table = L.read_table(text, cell, r["out"], r["related"], "cell_rise")
    old = f"{table[1, 0]:.5f}, {table[1, 1]:.5f}, {table[1, 2]:.5f}"
    new = f"{table[1, 0]:.5f}, {table[1, 1] / 2:.5f}, {table[1, 2]:.5f}"
    assert text.count(old) >= 1
    damaged = text.replace(old, new, 1)
    assert L.read_table(damaged, cell, r["out"], r["related"], "cell_rise")[1, 1] != table[1, 1], \
        "the damage did not land in the checked table"
    worst, ok, _ = _disagreement(damaged, cell)
    ci_damage(f"{cell} Liberty cell_rise halved", "re-simulated arc", not ok, f"{100 * worst:.0f} % off")
    assert not ok


def _bisect_offline(search, captured):
    """Step a Search with a predicate instead of ngspice; returns the probed offsets."""
    probed = []
    while search.result is None:
        for i in search.next_points():
            probed.append(search.x(i))
            search.record(i, captured(search.x(i)))
        search.settle()
    return probed


@pytest.mark.parametrize("boundary", [-0.2925, -0.03, 0.0375, 0.285, 0.66])
def test_bisection_finds_the_grid_boundary(boundary):
    s = L.make_search("test", L.CONS_LO, L.CONS_HI, L.CONS_RES, probe=None)
    probed = _bisect_offline(s, lambda x: x >= boundary - 1e-9)
    assert s.result == boundary
    assert len(probed) == len(set(probed)) <= 9


def test_bisection_bottom_and_top():
    s = L.make_search("test", L.CONS_LO, L.CONS_HI, L.CONS_RES, probe=None)
    _bisect_offline(s, lambda x: True)
    assert s.result == L.CONS_LO          # captures everywhere: the bracket's bottom, stated as such
    s = L.make_search("irb_x setup_rise", L.CONS_LO, L.CONS_HI, L.CONS_RES, probe=None)
    with pytest.raises(L.IrisError, match="irb_x setup_rise: fails at the top"):
        _bisect_offline(s, lambda x: False)
    with pytest.raises(L.IrisError, match="not 2\\*\\*k steps"):
        L.make_search("test", 0.0, 0.1, 0.0075, probe=None)
