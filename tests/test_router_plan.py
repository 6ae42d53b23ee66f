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


def test_short_tail_path_puts_the_degeneration_beside_its_tail_with_more_cuts():
    from iris_entropy.router.plan import short_tail_path, tail_resistors
    spec = cell_spec("irb_cml_buf")
    assert tail_resistors(spec) == {"RT": "QT"}
    assert list(spec.straps)[:2] == ["VBIAS", "VSS"]      # ground strap next to row 0
    before = sorted(n for row in spec.rows for n in row)
    spec = short_tail_path(spec, cuts=5)
    assert sorted(n for row in spec.rows for n in row) == before
    row0 = spec.rows[0]
    assert abs(row0.index("RT") - row0.index("QT")) == 1
    assert spec.pin_cuts == {"RT": 5} and spec.trunk_cuts == {"ET": 5}
    assert spec.flipped == ["RT"]                         # RT ET VSS: its ground end was on top
    assert short_tail_path(cell_spec("irb_cml_buf"), turn=False).flipped == []
    res = build_block(spec)
    # the ET trunk carries five Via2 cuts per column (two columns: QT's emitter, RT's end)
    from iris_entropy import tech
    ln, dt = tech.layer("Via2")
    cuts = [p for p in res.cell.polygons if (p.layer, p.datatype) == (ln, dt)]
    ys = sorted({round(p.bounding_box()[0][1], 3) for p in cuts})
    assert len(cuts) > 0 and len(ys) >= 5


def test_cut_counts_out_of_range_or_unknown_are_clear_errors():
    spec = cell_spec("irb_cml_buf")
    spec.pin_cuts = {"RT": 0}
    with pytest.raises(IrisError, match=r"pin_cuts\[RT\] = 0"):
        build_block(spec)
    spec.pin_cuts = {"RXX": 4}
    with pytest.raises(IrisError, match="RXX"):
        build_block(spec)
    spec.pin_cuts = {}
    spec.trunk_cuts = {"NOPE": 4}
    with pytest.raises(IrisError, match="NOPE"):
        build_block(spec)


def test_many_cut_trunk_reserves_the_tracks_its_cuts_cover():
    from iris_entropy.router.channel import Channel, Trunk, pack_tracks
    from iris_entropy.router.rules import PITCH_UM, dims
    t4 = Trunk("ET", 0.0, 2.0, [0.5, 1.5], cuts=4)
    n_above = t4.tracks_above()
    assert n_above * PITCH_UM >= 3 * dims().cut_pitch_um > (n_above - 1) * PITCH_UM
    ch = Channel(0, trunks=[t4, Trunk("A", 5.0, 6.0, [5.5]), Trunk("B", 0.5, 1.0, [0.7])])
    pack_tracks(ch, [])
    # A fits beside ET on ET's track by position, but a many-cut trunk keeps its tracks alone
    assert t4.track == 0 and ch.trunks[1].track > n_above and ch.trunks[2].track > n_above
    assert ch.n_tracks == n_above + 2
