"""Views of the HBT blocks: LEF CLASS BLOCK (committed, regenerated bit for bit),
LEF-vs-layout pin check with a damaged copy, Verilog models compiled by iverilog
(tests/test_hbt_models.py runs them against ngspice), and the extracted
capacitance balance of the differential nets (CSV in build/)."""
from __future__ import annotations

import re
import subprocess

import pytest

from iris_entropy.blocks.balance import diff_caps, write_csv
from iris_entropy.blocks.cells import HBT_CELLS, built
from iris_entropy.blocks.lef import check_lef_pins
from iris_entropy.blocks.views import cell_lef, fresh_lef_text
from iris_entropy.build import build_dir
from iris_entropy.router.cellgen import CELLS_DIR
from iris_entropy.verify import limits


@pytest.mark.parametrize("name", HBT_CELLS)
def test_lef_regenerates_bit_for_bit(name):
    committed = cell_lef(name)
    assert committed.is_file(), f"{committed} missing: run python -m iris_entropy.blocks.views"
    assert limits.same_text(fresh_lef_text(name), committed.read_text()), \
        f"{committed} differs from a fresh build: run python -m iris_entropy.blocks.views"


@pytest.mark.parametrize("name", HBT_CELLS)
def test_lef_pins_on_layout_shapes(name):
    b = built(name)
    text = cell_lef(name).read_text()
    assert "CLASS BLOCK ;" in text
    w, h = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    assert abs(w / 0.48 - round(w / 0.48)) < 1e-6 and abs(h / 3.78 - round(h / 3.78)) < 1e-6
    assert check_lef_pins(cell_lef(name), b.gds, name) == []


def test_lef_pin_moved_off_its_shape_is_caught(test_build_dir, ci_damage):
    """Damaged copy: the first RECT of the OUT_P pin moved 2 um up."""
    name = "irb_cml_buf"
    b = built(name)
    text = cell_lef(name).read_text()
    head, _, tail = text.partition("  PIN OUT_P\n")
    m = re.search(r"RECT (\S+) (\S+) (\S+) (\S+) ;", tail)
    x0, y0, x1, y1 = map(float, m.groups())
    moved = f"RECT {x0:g} {y0 + 2:g} {x1:g} {y1 + 2:g} ;"
    bad = test_build_dir / f"{name}_moved_pin.lef"
    bad.write_text(head + "  PIN OUT_P\n" + tail.replace(m.group(0), moved, 1))
    problems = check_lef_pins(bad, b.gds, name)
    ci_damage("LEF pin OUT_P moved off its shape", "LEF-vs-layout pin check", bool(problems),
              f"{len(problems)} problem(s)")
    assert any("OUT_P" in p for p in problems), problems


def test_verilog_models_compile(test_build_dir):
    """Each model alone under -Wall; what they do, edge by edge against ngspice on the
    extracted netlists, is tests/test_hbt_models.py."""
    for n in HBT_CELLS:
        src = CELLS_DIR / n / f"{n}.v"
        r = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(test_build_dir / "one.vvp"), str(src)],
                           capture_output=True, text=True)
        assert r.returncode == 0, f"{src}:\n{r.stderr}"
        assert "specify" in src.read_text()


@pytest.mark.slow
def test_diff_net_capacitance_balance_csv(ci_row):
    """kpex (CC mode: C only, no R for HBT cells) on every block; CSV build/hbt_diff_cap.csv."""
    rows = []
    for name in HBT_CELLS:
        b = built(name)
        if not b.diff_nets:
            continue
        got, note = diff_caps(b)
        assert note, "HBT cells extract capacitances only; the note must say so"
        rows += got
    path = write_csv(rows, build_dir() / "hbt_diff_cap.csv")
    arb = [r for r in rows if r.cell == "irb_cml_arb"]
    assert arb and all(r.c_a_fF > 0 and r.c_b_fF > 0 for r in rows)
    worst = max(rows, key=lambda r: r.imbalance_pct)
    ci_row("hbt blocks", "diff-net C imbalance (kpex)", True,
           f"worst {worst.cell} {worst.net_a}/{worst.net_b} {worst.imbalance_pct}% -> {path}")
