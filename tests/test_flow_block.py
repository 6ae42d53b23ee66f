"""flow/iris_block through ORFS: every row cell placed and routed among kit cells;
the merged GDS passes the kit DRC (no density) and kit LVS (deep) against the
OpenROAD-written CDL; OpenSTA with our Liberty reports no violation at every STA
corner of spec/library.toml.
(`python -m iris_entropy.rowcells.flow_block` does the same steps by hand.)"""
import fcntl
import os

import pytest

from iris_entropy import spec
from iris_entropy.rowcells import flow_block as fb
from iris_entropy.rowcells.build_cells import ROW_CELLS
from iris_entropy.verify.drc import drc
from iris_entropy.verify.lvs import lvs

# one flow per test run: with --dist loadgroup the module stays on one worker; with plain
# -n N its tests may land on several workers, which then share the run under a lock
pytestmark = pytest.mark.xdist_group("flow_block")


@pytest.fixture(scope="module")
def block_gds():
    run_id = os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"pid{os.getpid()}"
    lock_path = fb.work_home().parent / f"{fb.DESIGN}.lock"
    stamp = fb.work_home().parent / f"{fb.DESIGN}.run"
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        gds = fb.results_dir() / "6_final.gds"
        if not (stamp.is_file() and stamp.read_text() == run_id and gds.is_file()):
            stamp.unlink(missing_ok=True)
            gds = fb.run_orfs(num_cores=int(os.environ.get("NUM_CORES", "1")))
            stamp.write_text(run_id)
    return gds


def test_block_places_every_row_cell(block_gds, ci_row):
    counts = fb.instance_counts()
    missing = [c for c in ROW_CELLS if counts.get(c, 0) < 1]
    ci_row("iris_block", "every row cell placed", not missing,
           f"{sum(counts.values())} instances, missing {missing or 'none'}")
    assert not missing


def test_block_kit_drc_clean(block_gds, ci_row):
    res = drc(block_gds, fb.DESIGN, run_dir=fb.work_home() / "drc")
    ci_row("iris_block", "kit DRC (no density)", res.passed, f"{res.total} violations")
    assert res.passed, res.summary()


def test_block_kit_lvs_matches(block_gds, ci_row):
    cdl = fb.write_block_cdl()
    res = lvs(block_gds, cdl, fb.DESIGN, run_dir=fb.work_home() / "lvs")
    ci_row("iris_block", "kit LVS vs write_cdl", res.matched, "match" if res.matched else "mismatch")
    assert res.matched, res.summary()


@pytest.mark.parametrize("corner", [c.name for c in spec.load().sta_corners])
def test_block_sta_with_our_liberty(block_gds, corner, ci_row):
    rep = fb.run_sta(corner)
    ci_row("iris_block", f"OpenSTA {corner} (our Liberty, spec corner)", rep.passed,
           f"WNS {rep.wns_ns} ns, TNS {rep.tns_ns} ns")
    ours = rep.text.split("IRIS_OURS_BEGIN", 1)[1].split("IRIS_OURS_END", 1)[0]
    # timed paths through our cells' arcs (Liberty CLK->Q of irb_samp_dff_1, A->V of irb_vn_1, CLK->ERR)
    assert "u_vn/V" in ours and "u_samp/Q" in ours and "u_shld/ERR" in ours, ours[:2000]
    assert rep.passed, rep.violators
