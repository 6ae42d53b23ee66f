"""Cell placement decisions on top of the automatic plan: set_row and flipped devices."""
from __future__ import annotations

import pytest

from iris_entropy.errors import IrisError
from iris_entropy.netlist.cdl import Instance
from iris_entropy.router.access import device_for, flip_use, mirror_use
from iris_entropy.router.block import build_block
from iris_entropy.router.cellgen import cell_spec
from iris_entropy.router.plan import set_row


def _rppd():
    inst = Instance("RK", "R", ["ES", "T", "VSS"], "rppd", {"w": "0.5u", "l": "19.185u", "b": "0"},
                    where="test")
    return device_for(inst, frozenset({"VSS"}))


def test_flipped_resistor_turns_its_ends_and_their_pads():
    use = _rppd()
    flipped = flip_use(use)
    y = {p.net: (p.box[1] + p.box[3]) / 2 for p in use.pins}
    fy = {p.net: (p.box[1] + p.box[3]) / 2 for p in flipped.pins}
    assert y["ES"] < y["T"] and fy["ES"] > fy["T"]          # T end now at the bottom
    assert fy == pytest.approx({n: -v for n, v in y.items()})
    assert [p.outward for p in flipped.pins] == [-p.outward for p in use.pins]
    x0, y0, x1, y1 = use.bbox()
    assert flipped.bbox() == pytest.approx((x0, -y1, x1, -y0))
    both = mirror_use(flipped)
    assert both.mirrored and both.flipped
    assert both.bbox() == pytest.approx((-x1, -y1, -x0, -y0))


def test_set_row_moves_devices_and_names_a_bad_entry():
    spec = cell_spec("irb_cml_latch_ka")
    before = sorted(n for row in spec.rows for n in row)
    spec = set_row(spec, 1, ["TIE1_0", "RF1", "RKS", "QC1", "QC2", "RKH", "RF2", "TIE1_1"])
    assert sorted(n for row in spec.rows for n in row) == before
    assert "RKS" in spec.rows[1] and all("RKS" not in r for i, r in enumerate(spec.rows) if i != 1)
    with pytest.raises(IrisError, match="NOPE"):
        set_row(spec, 0, ["NOPE"])
    with pytest.raises(IrisError, match="rows 0"):
        set_row(spec, 9, ["QT"])


def test_flipped_name_not_in_the_cdl_is_a_clear_error():
    spec = cell_spec("irb_cml_latch_ka")
    spec.flipped = ["RXX"]
    with pytest.raises(IrisError, match="RXX"):
        build_block(spec)
