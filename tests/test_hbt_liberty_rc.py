"""lib/hbt is C-only; reports/hbt_liberty_rc.md (python -m iris_entropy.blocks.liberty_rc)
states how much slower its arcs are on the R+C extraction, and the README and
reports/hbt_extracted_rc.md say so instead of calling lib/hbt R+C; irb_cml_buf's arc is
re-simulated on R+C against the committed comparison."""
from __future__ import annotations

import re

import pytest

from iris_entropy.blocks import liberty as HL
from iris_entropy.blocks import liberty_rc as R
from iris_entropy.build import REPO

pytestmark = [pytest.mark.slow]


def test_committed_comparison_holds_the_committed_liberty():
    """The C-only column is the committed lib/hbt typ 27 C, entry for entry."""
    rows = R.read_csv()
    lib = R.lib_arcs(HL.lib_path(*R.CORNER).read_text())
    assert {(r.cell, r.arc, r.entry): r.conly_ps for r in rows} == lib
    assert all(r.rc_ps > 0 for r in rows)


def test_readme_states_the_largest_slowdown():
    w = R.slowest(R.read_csv())
    text = (REPO / "README.md").read_text()
    m = re.search(r"up to ([0-9.]+) % slower on the R\+C", text)
    assert m, "README must say how much slower R+C is than lib/hbt"
    assert float(m.group(1)) == round(w.slower_pct, 1)


def test_no_report_calls_lib_hbt_r_plus_c():
    text = (REPO / "reports" / "hbt_extracted_rc.md").read_text()
    assert "(the checks of tests/test_hbt_extracted.py, lib/hbt/, the datasheets)" not in text
    assert "C-ONLY" in HL.lib_path(*R.CORNER).read_text()


def test_buffer_arc_on_r_plus_c_re_simulates_to_the_report(test_build_dir, ci_row):
    """irb_cml_buf's arc re-simulated on the R+C netlists agrees with the committed comparison."""
    from iris_entropy import sim

    cell = "irb_cml_buf"
    stim = HL.STIMULI[cell]
    res = sim.run(HL.tran_deck(cell, stim, rc=True), corner=R.CORNER[0], temp_c=R.CORNER[1],
                  name=f"test_liberty_rc/{cell}")
    _, arcs = HL.measure_tran(cell, stim, res.vectors())
    (rise, fall, tr, tf), = arcs.values()
    got = dict(zip(("cell_rise", "cell_fall", "rise_transition", "fall_transition"), (rise, fall, tr, tf)))
    want = {r.entry: r.rc_ps for r in R.read_csv() if r.cell == cell}
    worst = max(abs(got[e] * 1e12 / want[e] - 1) for e in want)
    ci_row(cell, "R+C arc re-simulated vs reports/hbt_liberty_rc.md", worst <= HL.RECHAR_TOL, f"worst {worst:.2%}")
    assert worst <= HL.RECHAR_TOL, (got, want)
