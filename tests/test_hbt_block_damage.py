"""Layout damaged copies of the HBT blocks (iris_entropy.blocks.mutations), each
made from the real block GDS in build/ and each caught by the check named:

* spacing cut below M2.b  -> kit DRC reports M2.b;
* the only Via1 of a device terminal removed -> kit LVS mismatch;
* keep-alive branch of irb_cml_latch_ka opened -> the extracted (C-only) CLK->Q
  table against irb_cml_latch: no speed-up left at any corner/temperature.

The undamaged blocks pass the same DRC/LVS in tests/test_hbt_layout.py; the
delay-table check is run on the undamaged keep-alive latch here, beside the damaged one.
"""
from __future__ import annotations

import itertools

import pytest

from iris_entropy.blocks import extracted as E
from iris_entropy.blocks import mutations as M
from iris_entropy.blocks.cells import built
from iris_entropy.build import build_dir
from iris_entropy.cml import benches as B
from iris_entropy.cml import design
from iris_entropy.verify.drc import drc
from iris_entropy.verify.lvs import lvs

pytestmark = pytest.mark.slow


def test_spacing_cut_caught_by_kit_drc(ci_damage):
    d = M.spacing_cut("irb_cml_buf")
    r = drc(d.gds, d.cell, run_dir=build_dir("hbt_damage", "spacing_cut", "drc"))
    caught = r.counts.get(d.rule, 0) > 0
    ci_damage(f"{d.cell}: {d.what}", f"kit DRC ({d.rule})", caught, r.summary().splitlines()[0])
    assert caught, r.summary()


def test_only_via_removed_caught_by_kit_lvs(ci_damage):
    d = M.only_via_removed("irb_cml_buf")
    v = lvs(d.gds, built(d.cell).lvs_cdl, d.cell, run_dir=build_dir("hbt_damage", "only_via_removed", "lvs"))
    lines = v.summary().splitlines()
    ci_damage(f"{d.cell}: {d.what}", "kit LVS (deep)", not v.matched, "; ".join(x.strip() for x in lines[:3]))
    assert not v.matched, v.summary()
    assert v.deck_says_mismatch, v.summary()     # the kit deck itself, not only our port check


def test_keep_alive_opened_caught_by_extracted_delay_table(ci_damage):
    d = M.keep_alive_opened("irb_cml_latch_ka")
    bad = E.extracted(d.cell, gds=d.gds, tag="ka_open")
    # the branch really is open in the extracted netlist: each trickle resistor (ES-T,
    # EH-T; drawn upside down, so the opened upper end is its ES/EH end) has one end on
    # a node no other device touches and the other on T
    touched: dict[str, int] = {}
    for _, nets, _ in bad.devices:
        for n in set(nets):
            touched[n] = touched.get(n, 0) + 1
    ka_res = [x for x in bad.devices if x[2] == "rppd" and "T" in x[1][:2]]
    assert len(ka_res) == 2 and all(touched[next(n for n in x[1][:2] if n != "T")] == 1 for x in ka_res), ka_res
    ref, good = E.extracted("irb_cml_latch"), E.extracted("irb_cml_latch_ka")
    ct = list(itertools.product(design.CORNERS, design.TEMPS_C))
    items = [(E.ext_std_spec(x.name, c, t, variant=v), x) for c, t in ct
             for x, v in ((ref, ""), (good, ""), (bad, "mut_ka_open"))]
    runs = E.run_ext(items, label="dmg")
    table = []
    for k in range(len(ct)):
        q = [B.measure_latch(r)["clk_q_ps"] for r in runs[3 * k:3 * k + 3]]
        table.append((ct[k], q[0], q[1], q[2]))
    good_faster = all(g < r for _, r, g, _ in table)
    bad_faster = [c for c, r, _, b in table if b < r]
    bad_stated = [c for c, r, _, b in table if B.ka_speedup_ok(r, b, extracted=True)]
    worst = max(b / r - 1 for _, r, _, b in table)
    best = min(b / r - 1 for _, r, _, b in table)
    caught = not bad_faster and not bad_stated
    ci_damage(f"{d.cell}: {d.what}", "extracted CLK->Q vs irb_cml_latch (9 corner/temps)", caught,
              f"damaged {100 * best:+.1f}..{100 * worst:+.1f} % vs reference")
    assert good_faster, table          # the undamaged keep-alive latch is faster everywhere
    assert caught, table               # the damaged one nowhere
