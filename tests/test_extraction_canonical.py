"""Extraction is repeatable: the same GDS extracted again gives the same netlist
file, byte for byte (Magic's ext2spice writes its capacitors in a different order
on every run and kpex changes its port order, device numbering and date; see
iris_entropy.verify.canonical).  The Liberty regeneration test
(tests/test_liberty_regen.py) relies on this."""
from __future__ import annotations

import random

import pytest

from iris_entropy.blocks.balance import labelled_copy
from iris_entropy.blocks.cells import built
from iris_entropy.blocks.extracted import internal_nets
from iris_entropy.errors import IrisError
from iris_entropy.rowcells import row_layout
from iris_entropy.rowcells.build_cells import cell_layout
from iris_entropy.verify.canonical import canonical_spice
from iris_entropy.verify.magic import magic_extract
from iris_entropy.verify.pex import pex_run

RAW = """* tool header, Date: 2026-12-16 07:52:41
.subckt top B A VDD
X0 A B VDD VDD sg13_lv_pmos w=1u l=0.13u
X1 B A 0 0 sg13_lv_nmos w=0.5u
+ l=0.13u
C0 A B 0.25f
C1 B A 0.5f
C2 A VDD 0
C3 VDD B 1e-16
C4 B VDD 0.02f
.ends
"""


def _shuffled(text: str, seed: int) -> str:
    """The same netlist with its body lines shuffled, devices and caps renamed, and
    each capacitor's node pair swapped at random."""
    rng = random.Random(seed)
    lines = text.replace("\n+", " ").splitlines()
    head, body, tail = lines[:2], lines[2:-1], lines[-1:]
    rng.shuffle(body)
    out, n = [], {"X": 0, "C": 0}
    for ln in body:
        t = ln.split()
        k = t[0][0]
        t[0] = f"{k}{100 - n[k]}"
        n[k] += 1
        if k == "C" and rng.random() < 0.5:
            t[1], t[2] = t[2], t[1]
        out.append(" ".join(t))
    return "\n".join(head + out + tail) + "\n"


def test_canonical_form_is_independent_of_element_order_and_names():
    want = canonical_spice(RAW, "test")
    assert want.splitlines()[1:] == [
        ".subckt top B A VDD",
        "X0 B A 0 0 sg13_lv_nmos w=0.5u l=0.13u",   # by model, then parameters, then nodes
        "X1 A B VDD VDD sg13_lv_pmos w=1u l=0.13u",
        "C0 A B 0.75f",      # parallel caps merged, exactly
        "C1 B VDD 0.12f",    # 1e-16 F + 0.02f; the zero cap A-VDD is gone
        ".ends"]
    for seed in range(20):
        assert canonical_spice(_shuffled(RAW, seed), "test") == want, seed
    assert canonical_spice(RAW, "test", sort_ports=True).splitlines()[1] == ".subckt top A B VDD"


def test_canonical_form_refuses_bad_input():
    with pytest.raises(IrisError, match="capacitance 'lots'"):
        canonical_spice(RAW.replace("0.25f", "lots"), "test")
    with pytest.raises(IrisError, match="without .ends"):
        canonical_spice(RAW.replace(".ends", ""), "test")
    with pytest.raises(IrisError, match="used twice"):
        canonical_spice(RAW.replace("X1 ", "X0 "), "test", renumber_devices=False)


@pytest.mark.parametrize("cell", ["irb_samp_dff_1", "irb_shield_1"])
def test_magic_extraction_is_byte_identical_on_every_run(cell, test_build_dir, ci_row):
    gds = test_build_dir / f"{cell}.gds"
    row_layout.write_gds(cell_layout(cell).cell, gds)
    texts = [magic_extract(gds, cell, test_build_dir / f"run{i}").read_bytes() for i in range(4)]
    same = len(set(texts)) == 1
    ci_row(cell, "Magic extraction repeatable", same, "4 runs byte-identical" if same
           else f"{len(set(texts))} different files in 4 runs")
    assert same, f"{cell}: Magic extraction gave {len(set(texts))} different files in 4 runs"


@pytest.mark.slow
def test_kpex_extraction_is_byte_identical_on_every_run(test_build_dir, ci_row):
    name = "irb_cml_latch"
    gds = labelled_copy(built(name), internal_nets(name), test_build_dir / f"{name}_labelled.gds")
    texts = [pex_run(gds, name, run_dir=test_build_dir / f"run{i}", cache=False).netlist.read_bytes()
             for i in range(2)]
    # and the extraction cache hands out those bytes (build/pex_cache: one extraction per shapes)
    texts.append(pex_run(gds, name, run_dir=test_build_dir / "cached").netlist.read_bytes())
    same = texts[0] == texts[1] == texts[2]
    ci_row(name, "kpex extraction repeatable", same, "2 runs and the cache byte-identical" if same else "runs differ")
    assert same, f"{name}: two kpex runs on the same GDS (and the cache) gave different netlists"


def test_extraction_cache_key_follows_the_shapes(tmp_path):
    """The same shapes written at another time give the same key; one shape moved by 5 nm, another
    cell or another mode give another."""
    import time

    import gdstk

    from iris_entropy.verify.pex import cache_key

    name = "irb_cml_buf"
    gds = built(name).gds
    lib = gdstk.read_gds(str(gds))
    later = tmp_path / "later.gds"
    time.sleep(1.1)
    lib.write_gds(str(later))
    assert cache_key(later, name, "CC") == cache_key(gds, name, "CC")
    top = next(c for c in lib.cells if c.name == name)
    top.polygons[0].translate(0.005, 0)
    moved = tmp_path / "moved.gds"
    lib.write_gds(str(moved))
    assert cache_key(moved, name, "CC") != cache_key(gds, name, "CC")
    assert cache_key(gds, name, "RC") != cache_key(gds, name, "CC")
