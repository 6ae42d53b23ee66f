"""Damaged copies of the HBT CML cells, each caught by the normal checks.

Each mutation is a small named function of iris_entropy.cml.mutations applied
to the committed CDL (written to build/hbt/mutants/); the same check passes on
the real cell in the same batch, so the test cannot pass by accident.
"""
from __future__ import annotations

from iris_entropy import sim

import pytest

from iris_entropy.cml import benches as B
from iris_entropy.cml import mutations

pytestmark = pytest.mark.xdist_group("hbt_mutations")

CONDITIONS = [("hbt_typ", 27.0), ("hbt_wcs", 125.0)]


@pytest.fixture(scope="module")
def runs():
    specs = []
    for corner, temp in CONDITIONS:
        # the reference runs get a variant of their own: the same specs without it share their
        # run folders (build/sim/<name>) with tests/test_hbt_cells.py, and two workers running
        # them at once overwrote each other's raw files (2 failures in a 6-worker CI run)
        for cell in ("irb_cml_latch", "irb_cml_latch_ka", "irb_cml_ro5"):
            specs.append(B.std_spec(cell, corner, temp, variant=f"mutref_{cell}"))
        for name in mutations.MUTATIONS:
            cell, text = mutations.mutant(name)
            specs.append(B.std_spec(cell, corner, temp, overrides={cell: text}, variant=f"mut_{name}"))
    done = B.run_specs(specs, workers=sim.cores())
    return {(r.spec.cell if r.spec.variant.startswith("mutref_") else r.spec.variant, r.spec.corner,
             r.spec.temp_c): r for r in done}


@pytest.mark.parametrize("corner, temp", CONDITIONS)
def test_open_keep_alive_is_caught_by_the_delay_table(runs, corner, temp, ci_damage):
    ref = B.measure_latch(runs[("irb_cml_latch", corner, temp)])["clk_q_ps"]
    good = B.measure_latch(runs[("irb_cml_latch_ka", corner, temp)])["clk_q_ps"]
    bad = B.measure_latch(runs[("mut_open_keep_alive", corner, temp)])["clk_q_ps"]
    ci_damage(f"irb_cml_latch_ka keep-alive opened ({corner} {temp:g}C)", "CLK->Q speed-up over irb_cml_latch",
              not B.ka_speedup_ok(ref, bad), f"ref {ref:.2f} ps, ka {good:.2f} ps, damaged {bad:.2f} ps")
    assert B.ka_speedup_ok(ref, good)
    assert not B.ka_speedup_ok(ref, bad)


def _caught(runs, cell, mutation, symptom, corner, temp) -> bool:
    """The real cell passes its bench; the damaged copy fails it with ``symptom``."""
    assert B.failures(runs[(cell, corner, temp)]) == []
    return any(symptom in f for f in B.failures(runs[(f"mut_{mutation}", corner, temp)]))


@pytest.mark.parametrize("corner, temp", CONDITIONS)
def test_swapped_d_and_clk_is_caught(runs, corner, temp, ci_damage):
    caught = _caught(runs, "irb_cml_latch", "swap_d_clk", "does not take D", corner, temp)
    ci_damage(f"irb_cml_latch D and CLK exchanged ({corner} {temp:g}C)", "latch takes D at the clock edge", caught)
    assert caught


@pytest.mark.parametrize("corner, temp", CONDITIONS)
def test_cut_ring_feedback_is_caught(runs, corner, temp, ci_damage):
    caught = _caught(runs, "irb_cml_ro5", "cut_ring_feedback", "does not oscillate", corner, temp)
    ci_damage(f"irb_cml_ro5 feedback cut ({corner} {temp:g}C)", "ring oscillates with EN high", caught)
    assert caught
