"""irb_glitch_1 on a quiet supply: it sets FLAG by itself some microseconds to a millisecond
after RST (leakage lifts its sense node).  The datasheet states that validity window per
corner (rowcells.analog.glitch_self_trip_s); the shared case, which expects FLAG to stay
clear up to 1 ms, is a strict xfail naming UNMET.md's row glitch-self-trip while it is listed."""
from __future__ import annotations

import re

import pytest

from iris_entropy import cases
from iris_entropy.rowcells import analog
from iris_entropy.rowcells.func_check import SUPPLY_V
from iris_entropy.rowcells.netlist import cell_dir
from iris_entropy.verify import limits

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("glitch_quiet")]   # one measurement of the case, shared


@pytest.fixture(scope="module")
def case_reads(shared_case):
    case = cases.glitch_quiet(shared_case("c-glitch-quiet"), SUPPLY_V)
    out = {}
    for corner, temp_c, reads in case.points:
        out[(corner, temp_c)] = (list(reads), analog.glitch_quiet_flag_v(
            corner, temp_c, list(reads), name=f"case_glitch_quiet_{corner}_{temp_c:g}"))
    return out


@pytest.mark.unmet("glitch-self-trip")
def test_shared_case_c_glitch_quiet(case_reads, ci_row):
    """shared/cases/c-glitch-quiet as handed over: FLAG clear at every read on a quiet supply."""
    bad = [f"{c} {t:g} C: FLAG {v:.2f} V at {r * 1e6:g} us" for (c, t), (reads, vs) in case_reads.items()
           for r, v in zip(reads, vs) if not analog.flag_clear(v, c)]
    ci_row("case c-glitch-quiet irb_glitch_1", "FLAG clear on a quiet supply up to 1 ms", not bad,
           "; ".join(bad[:4]) or "clear")
    assert not bad, bad


def test_datasheet_self_trip_time_is_measured(ci_row):
    """The datasheet's self-trip time at ff 125 C (the shortest) re-simulated within 2 %."""
    text = (cell_dir("irb_glitch_1") / "datasheet.md").read_text()
    m = re.search(r"\| ff 125 C \| after ([0-9.]+) us \|", text)
    assert m, "the datasheet states no self-trip time at ff 125 C"
    t = analog.glitch_self_trip_s("ff", 125.0, name="test_glitch_self_trip_ff_125")
    ok = t is not None and limits.within_rel(t * 1e6, float(m.group(1)), 0.02)
    ci_row("irb_glitch_1", "datasheet self-trip time (ff 125 C) re-simulated", ok,
           f"datasheet {m.group(1)} us, now {t * 1e6 if t else float('nan'):.3g} us")
    assert ok
