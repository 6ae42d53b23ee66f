"""HBT blocks placed edge to edge (iris_entropy.blocks.abutment, iris_entropy.router.edges).

Two touching shapes on one layer merge into one polygon, so the kit DRC of an array
cannot see a short between neighbours: every placement here is also held by the
connectivity of its own shapes and labels (iris_entropy.verify.joins), and the case
groups by the kit LVS against their schematics.  Shorts are caught on damaged copies:
two pins bridged across an outline, and a shape one grid step inside the keep-out."""
from __future__ import annotations

import itertools

import gdstk
import pytest

from iris_entropy import tech
from iris_entropy.blocks.abutment import (FLIPPED, TOP, UPRIGHT, abutment_gds, group_gds,
                                          pair_instances, run_case)
from iris_entropy.blocks.cells import HBT_CELLS, built
from iris_entropy.build import build_dir
from iris_entropy.errors import IrisError
from iris_entropy.router.edges import EDGE_NETS, keepout_um, outline_intruders
from iris_entropy.verify import limits
from iris_entropy.verify.drc import drc
from iris_entropy.verify.joins import joins
from iris_entropy.verify.lvs import lvs
from iris_entropy.netlist.library import write_combined
from iris_entropy.router.cellgen import CELLS_DIR

pytestmark = pytest.mark.xdist_group("hbt_abutment")   # one array_gds fixture, shared


@pytest.fixture(scope="module")
def array_gds():
    return abutment_gds(build_dir("blocks", "abut") / f"{TOP}.gds")


@pytest.mark.slow
def test_abutment_array_drc_clean(array_gds, ci_row):
    res = drc(array_gds, TOP, run_dir=build_dir("blocks", "abut", "drc"))
    ci_row(TOP, "kit DRC (abutment array)", res.passed, f"{res.total} violations")
    assert res.passed, res.summary()


def test_abutment_array_joins_only_edge_lane_nets(array_gds, ci_row):
    js = joins(array_gds, TOP, EDGE_NETS)
    bad = [j.text() for j in js if not j.allowed]
    ci_row(TOP, "shorts across outlines (connectivity)", not bad, f"{len(bad)} of {len(js)} joins")
    assert not bad, bad
    # the bias and ground lanes run through a row: neighbours do join them
    joined = {n for j in js for _, n in j.sides}
    assert {"VBIAS", "VSS", "VCC"} <= joined, joined


def test_every_pair_side_by_side_joins_only_edge_lane_nets(test_build_dir, ci_row):
    """Every ordered pair of blocks in every orientation of one row (upright R0/MY, bottoms
    aligned; flipped MX/R180, tops aligned): 2 x 4 x 64 placements."""
    n = bad = n_joins = 0
    found = []
    for kind in (UPRIGHT, FLIPPED):
        for oa, ob in itertools.product(kind, kind):
            for a, b in itertools.product(HBT_CELLS, HBT_CELLS):
                g = group_gds(test_build_dir / f"{a}_{oa}_{b}_{ob}.gds", "pair", pair_instances(a, b, oa, ob))
                js = joins(g, "pair", EDGE_NETS)
                n, n_joins = n + 1, n_joins + len(js)
                s = [j.text() for j in js if not j.allowed]
                if s:
                    bad += 1
                    found.append(f"{a} {oa} | {b} {ob}: {s}")
    ci_row("hbt blocks", "pairs side by side: shorts", bad == 0, f"{bad} of {n} pairs ({n_joins} joins)")
    assert n == 512 and bad == 0, found[:10]


def test_upright_beside_flipped_is_refused():
    with pytest.raises(IrisError, match="upright .* or flipped"):
        pair_instances("irb_cml_buf", "irb_cml_latch", "R0", "MX")


def _bridge(gds_in, gds_out, top, y_um, x_um):
    """A damaged copy: one Metal2 wire across the outline at x, y (0.2 um tall, 0.4 um long)."""
    lib = gdstk.read_gds(str(gds_in))
    cell = next(c for c in lib.cells if c.name == top)
    ln, dt = tech.layer("Metal2")
    cell.add(gdstk.rectangle((x_um - 0.2, y_um - 0.1), (x_um + 0.2, y_um + 0.1), layer=ln, datatype=dt))
    lib.write_gds(str(gds_out))
    return gds_out


def test_pins_bridged_across_an_outline_are_caught(test_build_dir, ci_damage):
    """Damaged copy: the old fault, A's OUT_P trunk run on to B's OUT_N at the shared outline
    of two irb_cml_buf; connectivity and the kit LVS must both fail it."""
    b = built("irb_cml_buf")
    top = "pair_buf_buf"
    good = group_gds(test_build_dir / "good.gds", top, pair_instances("irb_cml_buf", "irb_cml_buf"))
    y = dict(b.trunk_point_um)["OUT_P"][1]
    bad = _bridge(good, test_build_dir / "bridged.gds", top, y, b.width_um)
    shorts = [j for j in joins(bad, top, EDGE_NETS) if not j.allowed]
    sch = test_build_dir / "pair.cdl"
    sch.write_text(f".SUBCKT {top} VCC VSS VBIAS A_IN_P A_IN_N A_OUT_P A_OUT_N B_IN_P B_IN_N B_OUT_P B_OUT_N\n"
                   "XA A_IN_P A_IN_N A_OUT_P A_OUT_N VBIAS VCC VSS irb_cml_buf\n"
                   "XB B_IN_P B_IN_N B_OUT_P B_OUT_N VBIAS VCC VSS irb_cml_buf\n"
                   f".ENDS {top}\n")
    cdl = write_combined(sch, top, [CELLS_DIR], test_build_dir / "pair.lvs.cdl")
    ok_lvs = lvs(good, cdl, top, run_dir=test_build_dir / "lvs_good")
    bad_lvs = lvs(bad, cdl, top, run_dir=test_build_dir / "lvs_bad")
    ci_damage("two irb_cml_buf: OUT_P bridged to the neighbour's OUT_N", "connectivity + kit LVS",
              bool(shorts) and not bad_lvs.matched, f"{len(shorts)} short(s); LVS {'match' if bad_lvs.matched else 'mismatch'}")
    assert ok_lvs.matched, ok_lvs.summary()
    assert [s.text() for s in shorts] == ["SHORT irb_cml_buf@(0,0).OUT_P + irb_cml_buf@(28.8,0).OUT_N"]
    assert not bad_lvs.matched


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal1", "GatPoly"])
def test_outline_keepout_just_inside_and_past(layer, ci_damage):
    """A shape exactly at its keep-out passes the router's outline check; one 5 nm nearer fails."""
    k = keepout_um(layer)
    assert k > 0
    ln, dt = tech.layer(layer)
    found = {}
    for name, x0 in (("at", k), ("past", round(k - 0.005, 4))):
        cell = gdstk.Cell(f"edge_{layer}_{name}")
        cell.add(gdstk.rectangle((x0, 1.0), (2.0, 1.2), layer=ln, datatype=dt))
        found[name] = outline_intruders(cell, 10.0, [])
    ci_damage(f"{layer} shape 5 nm inside its {k:g} um outline keep-out", "router outline check",
              bool(found["past"]), found["past"][0] if found["past"] else "not caught")
    assert found["at"] == [] and len(found["past"]) == 1


def test_metal3_keepout_is_the_wide_line_space():
    """A neighbour's edge-lane strap reaches the outline: a non-lane Metal3 shape keeps the wide-line space."""
    assert limits.at_least(keepout_um("Metal3"), tech.rule("Mn_e"))
    assert limits.at_least(2 * keepout_um("Metal2"), tech.rule("Mn_b"))


def test_shared_case_c_hbt_abut(shared_case, ci_row):
    """shared/cases/c-hbt-abut as handed over: every group free of shorts and kit-LVS matched."""
    verdicts = run_case(shared_case("c-hbt-abut"))
    for v in verdicts:
        ci_row(f"case c-hbt-abut {v.group}", "shorts + kit LVS", v.passed, v.line())
    assert verdicts and all(v.passed for v in verdicts), [v.line() for v in verdicts] + [v.lvs_summary for v in verdicts]
