"""Kit LVS (and the Magic + Netgen second opinion) on the test points.

Every check here must be able to fail: damaged copies (a node's only contact
removed, a CDL with the wrong Nx, a layout without pin labels) are run through
the same code and must be reported as mismatches.
"""
from __future__ import annotations

import klayout.db as kdb
import pytest

from iris_entropy import tech
from iris_entropy.errors import IrisError
from iris_entropy.verify import points
from iris_entropy.verify.lvs import check_cdl, lvs
from iris_entropy.verify.magic import magic_lvs


@pytest.mark.slow
@pytest.mark.parametrize("name", sorted(points.POINTS))
def test_point_matches_hand_cdl(name, test_build_dir, ci_row):
    point = points.build_point(name, test_build_dir)
    result = lvs(point.gds, point.cdl, point.top, run_dir=test_build_dir / "lvs")
    ci_row(f"primitive {name}", "kit LVS", result.matched, "match" if result.matched else "mismatch")
    assert result.matched, result.summary()
    assert result.extracted is not None and result.extracted.is_file()


@pytest.mark.slow
def test_npn_cdl_with_wrong_nx_fails(test_build_dir, ci_damage):
    point = points.build_point("NPN_NX2", test_build_dir)
    text = point.cdl.read_text()
    assert "Nx=2" in text
    bad = test_build_dir / "NPN_NX2_nx1.cdl"
    bad.write_text(text.replace("Nx=2", "Nx=1"))
    result = lvs(point.gds, bad, point.top, run_dir=test_build_dir / "lvs")
    ci_damage("primitive: CDL with wrong Nx", "kit LVS", not result.matched)
    assert not result.matched, result.summary()
    assert any("device" in p for p in result.problems), result.summary()


def _without_contacts_under(src, top, out, box_um):
    """Flattened copy of ``top`` with every Cont shape inside ``box_um`` removed; returns count."""
    layout = kdb.Layout()
    layout.read(str(src))
    cell = layout.cell(top)
    cell.flatten(True)
    li = layout.find_layer(*tech.layer("Cont"))
    x0, y0, x1, y1 = (round(v / layout.dbu) for v in box_um)
    area = kdb.Box(x0, y0, x1, y1)
    doomed = [s for s in cell.shapes(li).each() if s.bbox().inside(area)]
    for shape in doomed:
        cell.shapes(li).erase(shape)
    layout.write(str(out))
    return len(doomed)


@pytest.mark.slow
def test_removing_the_only_contact_of_a_node_fails(test_build_dir, ci_damage):
    point = points.build_point("RPPD_L2", test_build_dir)
    from iris_entropy.devices import make_device, ports

    plus = ports(make_device("rppd", **point.devices["rppd"]))["PLUS"][1]
    damaged = test_build_dir / "no_contact.gds"
    removed = _without_contacts_under(point.gds, point.top, damaged, plus)
    assert removed == 1, "the rppd PLUS terminal should have exactly one contact bar"
    result = lvs(damaged, point.cdl, point.top, run_dir=test_build_dir / "lvs")
    ci_damage("primitive: only contact of rppd PLUS removed", "kit LVS", not result.matched)
    assert not result.matched, result.summary()


@pytest.mark.slow
def test_layout_without_pin_labels_fails(test_build_dir):
    """The deck's own exit code says 'match' here; our lvsdb reading must not."""
    point = points.build_point("NPN_NX2", test_build_dir)
    layout = kdb.Layout()
    layout.read(str(point.gds))
    for li in layout.layer_indexes():
        if layout.get_info(li).datatype == tech.layer("Metal1.text")[1]:
            layout.cell(point.top).shapes(li).clear()
    bare = test_build_dir / "bare.gds"
    layout.write(str(bare))
    result = lvs(bare, point.cdl, point.top, run_dir=test_build_dir / "lvs")
    assert not result.matched, result.summary()
    assert result.port_problems, result.summary()


@pytest.mark.slow
@pytest.mark.parametrize("name", ["NMOS_PTAP", "PMOS_NTAP", "RPPD_L2"])
def test_magic_netgen_second_opinion_matches(name, test_build_dir):
    point = points.build_point(name, test_build_dir)
    result = magic_lvs(point.gds, point.cdl, point.top, run_dir=test_build_dir / "magic")
    assert result.matched, result.summary()


@pytest.mark.slow
def test_magic_netgen_catches_a_wrong_width(test_build_dir):
    point = points.build_point("NMOS_PTAP", test_build_dir)
    text = point.cdl.read_text()
    assert "w=1u" in text
    bad = test_build_dir / "NMOS_PTAP_w2.cdl"
    bad.write_text(text.replace("w=1u", "w=2u"))
    result = magic_lvs(point.gds, bad, point.top, run_dir=test_build_dir / "magic")
    assert not result.matched, result.summary()


# ---------------------------------------------------------------- bad inputs
def test_missing_cdl_is_a_clear_error(tmp_path):
    with pytest.raises(IrisError, match="CDL netlist not found"):
        check_cdl(tmp_path / "none.cdl", "TOP")


@pytest.mark.parametrize("text, message", [
    (".subckt TOP A B\nR1 A B sub! rppd w=1u l=1u\n", "has no .ends"),
    (".subckt TOP A B\nR1 A rppd\n.ends\n", "too few nets"),
    (".subckt TOP A B\nM1 D G S B sg13_lv_nmos w= l=1u\n.ends\n", "without a value"),
    (".ends\n", ".ends without .subckt"),
    (".subckt OTHER A\nR1 A B sub! rppd w=1u l=1u\n.ends\n", "has no .subckt TOP"),
    ("hello world\n", "cannot read line"),
])
def test_malformed_cdl_is_a_clear_error(tmp_path, text, message):
    path = tmp_path / "bad.cdl"
    path.write_text(text)
    with pytest.raises(IrisError, match=message):
        check_cdl(path, "TOP")


def test_hand_cdls_are_well_formed():
    for name in points.POINTS:
        check_cdl(points.CDL_DIR / f"{name}.cdl", name)


def test_lvs_missing_gds_is_a_clear_error(tmp_path):
    with pytest.raises(IrisError, match="GDS file not found"):
        lvs(tmp_path / "none.gds", tmp_path / "none.cdl", "TOP", run_dir=tmp_path / "run")


def test_lvs_missing_top_cell_is_a_clear_error(test_build_dir):
    point = points.build_point("RPPD_L2", test_build_dir)
    with pytest.raises(IrisError, match="top cell 'NOPE' not found"):
        lvs(point.gds, point.cdl, "NOPE", run_dir=test_build_dir / "run")


def test_pin_label_wrapper_writes_text_purpose_labels(test_build_dir):
    from iris_entropy.verify.pins import PinLabel, with_pin_labels

    point = points.build_point("RPPD_L2", test_build_dir)
    out = with_pin_labels(point.gds, point.top, [PinLabel("X1", "Metal1", 0.25, -0.28)],
                          test_build_dir / "labelled.gds")
    layout = kdb.Layout()
    layout.read(str(out))
    li = layout.find_layer(*tech.layer("Metal1.text"))
    texts = [(s.text.string, s.text.x, s.text.y) for s in layout.cell(point.top).shapes(li).each()
             if s.is_text()]
    assert ("X1", 250, -280) in texts
    with pytest.raises(IrisError, match="no .text purpose"):
        with_pin_labels(point.gds, point.top, [PinLabel("G", "GatPoly", 0.0, 0.0)],
                        test_build_dir / "bad.gds")
