"""Channel router acceptance: the test case tests/cases/router/diffpair passes kit DRC
(0 violations, main + maximal decks, no density) and kit LVS (deep mode), its
differential nets are equal in length per layer, and damaged copies fail.

The kit runs share one xdist group so the block is built once per worker.
"""
from __future__ import annotations

import importlib.util
from pathlib import Path

import gdstk
import pytest

from iris_entropy import tech
from iris_entropy.build import build_dir
from iris_entropy.router import build_block
from iris_entropy.router.rules import dims
from iris_entropy.verify.drc import drc
from iris_entropy.verify.lvs import lvs

CASE_DIR = Path(__file__).resolve().parent / "cases" / "router"
pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("router_kit")]


CASES = ("diffpair", "latch")
_BUILT: dict = {}


def _spec(case: str):
    spec = importlib.util.spec_from_file_location(f"router_case_{case}", CASE_DIR / f"{case}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.SPEC


def _build(case: str):
    if case not in _BUILT:
        spec = _spec(case)
        out = build_dir("tests", "router", case)
        result = build_block(spec)
        _BUILT[case] = (spec, result, result.write(out / f"{case}.gds"), out)
    return _BUILT[case]


@pytest.fixture(scope="module")
def block():
    return _build("diffpair")


def _label_xy(cell: gdstk.Cell, text: str, layer: str) -> tuple[float, float]:
    ln, dt = tech.layer(layer)
    xy = [lb.origin for lb in cell.labels if lb.text == text and lb.layer == ln and lb.texttype == dt]
    assert len(xy) == 1, f"label {text} on {layer}: {xy}"
    return xy[0]


def _damaged(gds: Path, top: str, out: Path, edit) -> Path:
    lib = gdstk.read_gds(str(gds))
    cell = next(c for c in lib.cells if c.name == top)
    edit(cell)
    lib.write_gds(str(out))
    return out


@pytest.mark.parametrize("case", CASES)
def test_case_drc_clean(case):
    spec, _, gds, out = _build(case)
    res = drc(gds, spec.name, run_dir=out / "drc")
    assert res.passed, res.summary()


@pytest.mark.parametrize("case", CASES)
def test_case_lvs_match(case):
    spec, _, gds, out = _build(case)
    res = lvs(gds, spec.cdl, spec.name, run_dir=out / "lvs")
    assert res.matched, res.summary()


@pytest.mark.parametrize("case,pairs", [
    ("diffpair", [("OUTP", "OUTN"), ("INP", "INN")]),
    # the latch outputs overlap, so they take two tracks and are not length-matched (yet)
    ("latch", [("DP", "DN"), ("CLKP", "CLKN")]),
])
def test_diff_nets_matched_length_and_layer(case, pairs):
    spec, result, _, _ = _build(case)
    for a, b in pairs:
        la, lb = result.net_length_um[a], result.net_length_um[b]
        assert la.keys() == lb.keys(), (a, la, b, lb)
        for layer in la:
            assert la[layer] == pytest.approx(lb[layer], abs=1e-3), (a, la, b, lb)


def test_spacing_cut_below_rule_is_caught(block):
    """A Metal2 bar drawn 0.05 um closer than M2.b to the INP pin trunk."""
    spec, _, gds, out = block
    d = dims()

    def edit(cell):
        y = _label_xy(cell, "INP", "Metal2.text")[1] + d.wire_um / 2 + d.space_um - 0.05
        ln, dt = tech.layer("Metal2")
        cell.add(gdstk.rectangle((0.0, y), (1.0, y + d.wire_um), layer=ln, datatype=dt))

    bad = _damaged(gds, spec.name, out / "diffpair_m2space.gds", edit)
    res = drc(bad, spec.name, run_dir=out / "drc_damaged")
    assert "M2.b" in res.counts, res.summary()


def test_only_contact_removed_is_caught(block):
    """The one Via2 joining the INP trunk to Q1's base column is removed."""
    spec, _, gds, out = block

    def edit(cell):
        x, y = _label_xy(cell, "INP", "Metal2.text")
        ln, dt = tech.layer("Via2")
        on_track = [p for p in cell.polygons if p.layer == ln and p.datatype == dt
                    and abs(sum(v[1] for v in p.points) / len(p.points) - y) < 1e-3]
        assert on_track, "no Via2 on the INP track"
        # INN may share the track (mirrored, far side): take the via nearest the INP pin
        nearest = min(on_track, key=lambda p: abs(sum(v[0] for v in p.points) / len(p.points) - x))
        cell.remove(nearest)

    bad = _damaged(gds, spec.name, out / "diffpair_novia.gds", edit)
    res = lvs(bad, spec.cdl, spec.name, run_dir=out / "lvs_damaged")
    assert not res.matched, res.summary()
