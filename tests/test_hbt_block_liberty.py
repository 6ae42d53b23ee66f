"""Block Liberty of the HBT cells (lib/hbt/, `python -m iris_entropy.blocks.liberty`,
from the extracted C-only netlists): OpenSTA reads every corner and sees every block
with its timing arcs; every differential pin names its complement; the two pins of a
differential input switch the same charge (a symmetric pair: within 10 % at every corner);
the measurement itself, on waveforms whose answers are known (linear pin capacitors with a
DC leak, output ramps of set delay and slope); the committed typ 27 C file equals a fresh
characterisation bit for bit, its numbers agree with it (pin caps, ICC, arcs within 2 %),
and a copy with one arc halved is caught by that comparison."""
from __future__ import annotations

import re
import subprocess

import numpy as np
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


PAIR_CAP_TOL = 0.10   # the _P and _N pins of one differential input: same switching charge


@pytest.mark.parametrize("corner,temp_c", L.CORNERS, ids=lambda v: str(v))
def test_complementary_pins_switch_the_same_charge(corner, temp_c):
    """A pair's two pins move the same base charge when it switches (the pair is symmetric);
    a one-state small-signal value gave the off side up to twice the on side's."""
    caps = {k: v for k, v in _numbers(L.lib_path(corner, temp_c).read_text()).items() if k[-1] == "cap"}
    pairs = [(k, (k[0], k[1][:-2] + "_N", "cap")) for k in caps if k[1].endswith("_P")]
    assert pairs and all(n in caps for _, n in pairs)
    off = [(p[0], p[1], caps[p], caps[n]) for p, n in pairs if not limits.within_rel(caps[p], caps[n], PAIR_CAP_TOL)]
    assert not off, off


def _known_waveforms(stim, cp_f, cn_f, cc_f, g_s, rise, fall):
    """Vectors as ngspice would save them for irb_cml_buf's stimulus: IN_P/IN_N with linear
    capacitors to ground (cp_f, cn_f), one between them (cc_f) and a DC leak g_s on each; OUT
    ramps (start after the input crossing, 0-100 % time) for the rising and falling edge."""
    dt = 0.05e-12
    t = np.arange(0.0, stim.tstop_s + dt / 2, dt)
    hi, lo = L.design.VCC_V, L.design.VCC_V - L.SW_V
    start, edges = stim.inputs["IN"]
    pts_t, pts_v, up = [0.0], [hi if start else lo], bool(start)
    for e in edges:
        pts_t += [e - L.EDGE_S / 2, e + L.EDGE_S / 2]
        pts_v += [hi if up else lo, lo if up else hi]
        up = not up
    vp = np.interp(t, pts_t, pts_v)
    vn = 2 * L.design.VCC_V - L.SW_V - vp
    ip = cp_f * np.gradient(vp, t) + cc_f * np.gradient(vp - vn, t) + g_s * vp
    i_n = cn_f * np.gradient(vn, t) + cc_f * np.gradient(vn - vp, t) + g_s * vn
    out_p = np.full_like(t, lo)
    for e, (after_s, span_s) in zip(edges, (rise, fall)):
        target = hi if out_p[np.searchsorted(t, e)] == lo else lo
        frm = out_p[np.searchsorted(t, e)]
        ramp = np.interp(t, [e + after_s, e + after_s + span_s], [frm, target])
        out_p = np.where(t >= e, ramp, out_p)
    out_n = 2 * L.design.VCC_V - L.SW_V - out_p
    # the sources' currents: positive into their + node, i.e. out of the pin
    return {"time": t, "v(in_p)": vp, "v(in_n)": vn, "i(vi_in_p)": -ip, "vi_in_n#branch": -i_n,
            "v(out_p)": out_p, "v(out_n)": out_n}


def test_measurement_on_known_waveforms():
    stim = L.STIMULI["irb_cml_buf"]
    cp, cn, cc, g = 5e-15, 3e-15, 1e-15, 2e-6      # F, F, F, S
    rise, fall = (2e-12, 10e-12), (1e-12, 5e-12)    # output ramp: start after the input crossing, 0-100 %
    caps, arcs = L.measure_tran("irb_cml_buf", stim, _known_waveforms(stim, cp, cn, cc, g, rise, fall))
    # the complement moves the other way: the coupling capacitor counts twice; the leak not at all
    assert caps["IN_P"] == pytest.approx(cp + 2 * cc, rel=1e-3)
    assert caps["IN_N"] == pytest.approx(cn + 2 * cc, rel=1e-3)
    d_rise, d_fall, t_rise, t_fall = arcs[("IN_P", "OUT_P", "combinational", "positive_unate")]
    # differential crossing at mid-ramp; 20-80 % is 0.6 of a linear 0-100 % ramp
    assert d_rise == pytest.approx(rise[0] + rise[1] / 2, abs=1e-16)
    assert d_fall == pytest.approx(fall[0] + fall[1] / 2, abs=1e-16)
    assert t_rise == pytest.approx(0.6 * rise[1], abs=1e-16)
    assert t_fall == pytest.approx(0.6 * fall[1], abs=1e-16)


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
