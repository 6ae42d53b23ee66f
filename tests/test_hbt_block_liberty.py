"""Block Liberty of the HBT cells (lib/hbt/, `python -m iris_entropy.blocks.liberty`,
from the extracted C-only netlists): OpenSTA reads every corner and sees every block
with its timing arcs; every differential pin names its complement; the committed
typ 27 C file equals a fresh characterisation bit for bit, its numbers agree with it
(pin caps, ICC, arcs within 2 %), and a copy with one arc halved is caught by that comparison."""
from __future__ import annotations

import re
import subprocess

import pytest

from iris_entropy.blocks import liberty as L
from iris_entropy.verify import limits

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("hbt_block_liberty")]  # one fresh characterisation, shared
TOL = L.RECHAR_TOL
ARC_PINS = {"irb_cml_buf": ("IN_P", "OUT_P"), "irb_cml_latch": ("CLK_P", "Q_P"),
            "irb_cml_latch_ka": ("CLK_P", "Q_P"), "irb_cml_div2_ka": ("CLK_P", "OUT_P"),
            "irb_cml2cmos": ("IN_P", "OUT")}


def test_opensta_reads_every_corner_and_arcs(test_build_dir, ci_row):
    lines = []
    for corner, temp in L.CORNERS:
        p = L.lib_path(corner, temp)
        assert p.is_file(), f"{p} missing: run {L.COMMAND}"
        lib = p.stem
        lines.append(f"read_liberty {p}")
        for cell in L.E.EXT_CELLS:
            lines.append(f'puts "IRIS_CELL {lib} [get_full_name [get_lib_cells {lib}/{cell}]]"')
        for cell in ARC_PINS:
            lines += [f'puts "IRIS_REPORT {lib} {cell}"', f"report_lib_cell {lib}/{cell}"]
    tcl = test_build_dir / "read.tcl"
    tcl.write_text("\n".join(lines + ["exit", ""]))
    proc = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    cells = out.count("IRIS_CELL ")
    # each reported block lists its arc "FROM -> TO" under "Timing arcs"
    blocks = re.split(r"IRIS_REPORT ", out)[1:]
    arcs_ok = [bool(re.search(rf"Timing arcs.*\n\s*{ARC_PINS[b.split()[1]][0]} -> {ARC_PINS[b.split()[1]][1]}\n", b, re.S))
               for b in blocks]
    ok = (proc.returncode == 0 and "Error" not in out and cells == len(L.CORNERS) * len(L.E.EXT_CELLS)
          and len(arcs_ok) == len(L.CORNERS) * len(ARC_PINS) and all(arcs_ok))
    ci_row("HBT block Liberty", f"OpenSTA reads {len(L.CORNERS)} corners, arcs present", ok, f"{cells} cells")
    assert ok, out[-2000:]


def test_differential_pins_name_their_complement():
    text = L.lib_path("hbt_typ", 27.0).read_text()
    for m in re.finditer(r"pin \((\w+)_([PN])\) \{(.*?)\n    \}", text, re.S):
        other = "N" if m.group(2) == "P" else "P"
        assert f'complementary_pin : "{m.group(1)}_{other}"' in m.group(3), m.group(0)[:200]


def _numbers(text: str) -> dict:
    """(cell, what) -> value for every capacitance, static current and arc scalar."""
    out = {}
    for cm in re.finditer(r"  cell \((\w+)\) \{(.*?)\n  \}", text, re.S):
        cell, body = cm.group(1), cm.group(2)
        out[(cell, "icc")] = float(re.search(r"static_supply_current_ma : ([-\d.e]+)", body).group(1))
        for pm in re.finditer(r"pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
            c = re.search(r"capacitance : ([\d.e-]+)", pm.group(2))
            if c:
                out[(cell, pm.group(1), "cap")] = float(c.group(1))
            for km in re.finditer(r"(cell_rise|cell_fall|rise_transition|fall_transition) \(scalar\) \{\s*values \(\"([\d.e-]+)\"\)",
                                  pm.group(2)):
                out[(cell, pm.group(1), km.group(1))] = float(km.group(2))
    return out


@pytest.fixture(scope="module")
def fresh_text():
    return L.render(L.characterise("hbt_typ", 27.0, label="test"), "hbt_typ", 27.0)


@pytest.fixture(scope="module")
def fresh(fresh_text):
    return _numbers(fresh_text)


def test_committed_typ27_regenerates_bit_for_bit(fresh_text, ci_row):
    """The other three corners: tests/test_liberty_regen.py."""
    path = L.lib_path("hbt_typ", 27.0)
    same = limits.same_text(fresh_text, path.read_text())
    ci_row("HBT block Liberty", "typ_27C regenerated", same, "bit-for-bit" if same else "differs")
    assert same, f"{path} differs from a fresh characterisation: run {L.COMMAND}"


def _worst(committed: dict, fresh: dict) -> tuple[float, object, bool]:
    """(worst relative difference, its key, every number within TOL)."""
    assert committed.keys() == fresh.keys()
    worst, key = max((limits.rel_off(committed[k], fresh[k]), k) for k in fresh)
    return worst, key, all(limits.within_rel(committed[k], fresh[k], TOL) for k in fresh)


def test_committed_typ27_matches_fresh_characterisation(fresh, ci_row):
    committed = _numbers(L.lib_path("hbt_typ", 27.0).read_text())
    worst, key, ok = _worst(committed, fresh)
    ci_row("HBT block Liberty", "typ 27 C re-characterised", ok, f"worst {100 * worst:.2f} % ({key})")
    assert ok, (worst, key)


def test_halved_arc_is_caught(fresh, ci_damage):
    text = L.lib_path("hbt_typ", 27.0).read_text()
    committed = _numbers(text)
    key = ("irb_cml_div2_ka", "OUT_P", "cell_rise")
    m = re.search(r"(cell \(irb_cml_div2_ka\).*?cell_rise \(scalar\) \{\s*values \(\")([\d.]+)", text, re.S)
    damaged = text[:m.start(2)] + f"{float(m.group(2)) / 2:.3f}" + text[m.end(2):]
    assert _numbers(damaged)[key] != committed[key]
    worst, _, ok = _worst(_numbers(damaged), fresh)
    ci_damage("irb_cml_div2_ka Liberty CLK_P->OUT_P cell_rise halved", "re-characterised Liberty", not ok,
              f"{100 * worst:.0f} % off")
    assert not ok
