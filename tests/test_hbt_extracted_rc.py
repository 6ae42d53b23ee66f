"""R+C extraction of the HBT blocks (kpex RC mode with EmWind as a device-recognition
layer, iris_entropy.verify.kpex_emwind): it runs, it holds resistors, its devices are
exactly those of the C-only (LVS-extracted) netlist, its C between nets is the C-only
netlist's, it is byte-stable, and the extracted benches pass on it.
The full comparison with C-only: reports/hbt_extracted_rc.md
(python -m iris_entropy.blocks.extracted_rc)."""
from __future__ import annotations

import pytest

from iris_entropy.blocks import extracted as E
from iris_entropy.blocks.balance import labelled_copy
from iris_entropy.blocks.cells import built
from iris_entropy.blocks.extracted_rc import device_nets, measures, split_caps
from iris_entropy.cml import design
from iris_entropy.verify.pex import pex_run

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("hbt_extracted_rc")]
CELLS = ("irb_bias", "irb_cml_buf", "irb_cml_arb")


@pytest.mark.parametrize("name", CELLS)
def test_rc_netlist_has_wire_r_and_the_lvs_devices(name, ci_row):
    c, r = E.extracted(name), E.extracted(name, rc=True)
    inter, intra, n_r = split_caps(r)
    same = device_nets(c) == device_nets(r)
    ci_row(name, "kpex R+C extraction (EmWind as recognition layer)", same and n_r > 0,
           f"{n_r} R, devices = C-only: {same}, C between nets {inter:.3f} fF vs C-only {c.c_total_fF:.3f} fF")
    assert "R+C" in r.note and n_r > 0 and n_r == r.n_res
    assert same, f"{name}: R+C devices differ from the C-only netlist's"
    # the capacitance between nets is the C-only extraction's (kpex only distributes it over the nodes)
    assert inter == pytest.approx(c.c_total_fF, abs=2e-3), (inter, c.c_total_fF)


def test_rc_extraction_is_byte_identical_on_every_run(test_build_dir):
    name = "irb_cml_buf"
    gds = labelled_copy(built(name), E.internal_nets(name), test_build_dir / f"{name}_labelled.gds")
    texts = [pex_run(gds, name, run_dir=test_build_dir / f"run{i}", mode="RC").netlist.read_bytes()
             for i in range(2)]
    assert texts[0] == texts[1], f"{name}: two kpex R+C runs on the same GDS gave different netlists"
    assert b"\nR0 " in texts[0]


def test_rc_benches_pass_at_typ(ci_row):
    runs = E.std_batch(corners=("hbt_typ",), temps=(27.0,), cells=("irb_cml_buf", "irb_cml_arb"),
                       label="test_rc", rc=True)
    for (cell, _, _), (run, x) in runs.items():
        assert "R+C" in x.note
        m = measures(run)
        ok = not m.get("error") and not m["fails"]
        ci_row(cell, "extracted R+C bench, hbt_typ 27 C", ok,
               f"swing {m['swing_v']:.3f} V" if "swing_v" in m else
               f"Q {m.get('q_bfirst_v', float('nan')):.3f}/{m.get('q_afirst_v', float('nan')):.3f} V "
               f"at -/+{design.ARB_SKEW_MIN_PS:g} ps")
        assert ok, (cell, m)
