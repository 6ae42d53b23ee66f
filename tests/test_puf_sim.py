"""PUF Monte Carlo harness on a tiny scale: seeds reproduce dies, every die
simulates at 27 and 125 degC, and the kit's HBT mismatch does not shrink with Nx."""
import re

import numpy as np
import pytest

from iris_entropy import sim
from iris_entropy.build import REPO
from iris_entropy.puf import bench, mismatch

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("puf_sim")]


def test_hbt_mismatch_does_not_scale_with_nx():
    s1, s4 = mismatch.measure((1, 4), 150, seed=3, name="tests/puf_mismatch")
    # Pelgrom would halve sigma from Nx=1 to Nx=4; the kit's fixed 10 % area sigma does not
    assert 3e-3 < s1.sigma_dvbe_v < 7e-3
    assert s4.sigma_dvbe_v > 0.8 * s1.sigma_dvbe_v
    with pytest.raises(mismatch.MismatchInputError, match="Nx"):
        mismatch.pair_deck((12,), 10, 1)


def test_same_seed_same_die_and_every_die_simulates_cold_and_hot():
    """Regression for the former 'Timestep too small' at the arbiter's clock follower
    (xarb.xl.xqf2, every die at 125 degC): the bench's 2 ps step (bench.TMAX_S) must let
    every die finish at 27 and 125 degC.  A die the simulator cannot finish is a
    FAILURE of this check, never a test left out."""
    chal = bench.challenges(2, 2, 11)
    nets = bench.NetlistSet.schematic()
    a, b = bench.run_dies(chal, [5, 6], nets, tag="test-a", workers=2)
    c, = bench.run_dies(chal, [5], nets, tag="test-b", workers=1)
    hot = bench.run_dies(chal, [5, 6], nets, temp_c=125.0, tag="test-hot", workers=2)
    # a: seed 5, b: seed 6, c: seed 5 again (27 degC); hot: seeds 5 and 6 at 125 degC
    bad = [f"seed {d.seed}: {d.error}" for d in (a, b, c, *hot) if not d.ok]
    assert not bad, "dies did not simulate: " + "; ".join(bad)
    assert np.array_equal(a.skew_s, c.skew_s) and np.array_equal(a.bits, c.bits)
    assert not np.allclose(a.skew_s, b.skew_s, rtol=0, atol=1e-14)
    # the same die hot is a different operating point, not a copy of the cold run
    assert not np.allclose(a.q_diff_v, hot[0].q_diff_v, rtol=0, atol=1e-6)
    # every race was decided (parse() refuses |Q_P - Q_N| < 50 mV) at full CML swing
    for d in (a, b, c, *hot):
        assert np.all(np.abs(d.q_diff_v) > 0.2), (d.seed, d.q_diff_v)


def test_bad_challenges_named():
    with pytest.raises(bench.PufInputError, match="even stage count"):
        bench.challenges(4, 3, 1)
    with pytest.raises(bench.PufInputError, match="not found"):
        bench.NetlistSet(["/nonexistent/arb.spice"]).include_lines()


def test_failed_die_is_recorded_not_fatal(tmp_path):
    """A die whose run fails comes back marked failed (with the simulator's reason);
    the other dies of the batch are still simulated."""
    good = bench.NetlistSet.schematic()
    broken = tmp_path / "broken_sw.spice"
    broken.write_text(".SUBCKT irb_puf_sw_1 A0 A1 S Y0 Y1 VDD VSS\nR1 A0 Y0 notanumber\n.ENDS\n")
    nets = bench.NetlistSet(good.files[:2] + [broken])
    chal = bench.challenges(1, 2, 11)
    out = bench.run_dies(chal, [7, 8], nets, tag="test-broken", workers=2)
    assert [d.seed for d in out] == [7, 8]
    assert all(not d.ok and d.bits is None for d in out)
    assert all(d.error for d in out), [d.error for d in out]


def test_arbiter_threshold_search_brackets_the_answer():
    """The arbiter alone (nominal, 27 degC): the searched threshold splits its answers --
    0.5 ps below it the arbiter says Y1 won, 0.5 ps above it Y0 won."""
    th, errs = bench.arb_thresholds([1], corner="typ", tag="tests/arbth", workers=1)
    assert not errs and np.isfinite(th[0]) and abs(th[0]) < 12e-12
    bits, errs = bench.arb_bits([th[0] - 0.5e-12, th[0] + 0.5e-12], [1], corner="typ", tag="tests/arbbits",
                                workers=1)
    assert not errs and list(bits[0]) == [0, 1]
    with pytest.raises(bench.PufInputError, match="skews"):
        bench.arb_deck([1e-9], 1, bench.NetlistSet.schematic())


def test_balanced_arbiter_netlist_replaces_only_the_arbiter():
    text = bench.NetlistSet.balanced_arbiter().files[0].read_text()
    bal = (REPO / "spice/puf/irb_cml_arb_bal.spice").read_text()
    assert text.upper().count(".SUBCKT IRB_CML_ARB ") == 1
    assert "XA A_P A_N AD_P AD_N VBIAS VCC VSS irb_cml_buf" in text
    # the balanced copy latches with the same latch cell as irb_cml_arb, and that cell is included
    latch = re.search(r"^XL .* (irb_cml_latch\w*)\s*$", (REPO / "cells/irb_cml_arb/irb_cml_arb.cdl").read_text(),
                      re.M).group(1)
    assert re.search(rf"^XL .* {latch}\s*$", bal, re.M), latch
    assert f".SUBCKT {latch} " in text and ".SUBCKT irb_cml_buf" in text


def test_chain_without_mismatch_is_skew_free_and_an_asymmetric_switch_is_not(tmp_path):
    """The two racing paths of irb_puf_sw_1 have the same structure: without mismatch (kit typ
    sections) the chain's skew is zero for straight and crossed stages at -40 and 125 degC, so
    every temperature change of a die's skew is its own mismatch.  A switch whose Y0 inverter is
    wider (a structural asymmetry) must show a skew.  Progress is reported per die."""
    chal = np.array([[0, 0], [1, 0], [0, 1]], np.uint8)
    nets = bench.NetlistSet.schematic()
    said = []
    for t in (-40.0, 125.0):
        d, = bench.run_dies(chal, [0], nets, temp_c=t, corner="typ", tag=f"tests/chain-typ-{t:g}", workers=1,
                            progress=said.append)
        assert d.ok, d.error
        assert np.all(np.abs(d.skew_s) < 0.01e-12), (t, d.skew_s)
    assert sum("die seed 0 ok (1/1" in m for m in said) == 2, said
    cdl = nets.files[2].read_text()
    asym = tmp_path / "asym_sw.spice"
    asym.write_text(cdl.replace("MP3 Y0 m0 VDD VDD sg13_lv_pmos m=1 w=1.12u", "MP3 Y0 m0 VDD VDD sg13_lv_pmos m=1 w=2.24u"))
    assert asym.read_text() != cdl, "switch netlist changed: update the asymmetric copy"
    d, = bench.run_dies(chal, [0], bench.NetlistSet(nets.files[:2] + [asym]), corner="typ",
                        tag="tests/chain-typ-asym", workers=1)
    assert d.ok and np.all(np.abs(d.skew_s) > 0.5e-12), d.skew_s


def test_enrollment_trim_shifts_the_race_by_its_value_and_direction():
    """The arbiter alone (nominal, 27 degC) at 0.5 ps either side of its threshold: a +1 ps trim
    (Y1 delayed) makes both races answer 1 (Y0 won), a -1 ps trim (Y0 delayed) both 0."""
    th, errs = bench.arb_thresholds([1], corner="typ", tag="tests/arbth-trim", workers=1)
    assert not errs and np.isfinite(th[0])
    sk = [th[0] - 0.5e-12, th[0] + 0.5e-12]
    for trim_s, want in ((1e-12, [1, 1]), (-1e-12, [0, 0])):
        bits, errs = bench.arb_bits(sk, [1], corner="typ", tag=f"tests/arbbits-trim{trim_s:+g}", workers=1,
                                    trim_s=trim_s)
        assert not errs and list(bits[0]) == want, (trim_s, bits)
    with pytest.raises(bench.PufInputError, match="trim"):
        bench.arb_deck([0.0], 1, bench.NetlistSet.schematic(), trim_s=1e-9)
    with pytest.raises(bench.PufInputError, match="trim"):
        bench.check_trim("4ps")


def test_enrollment_trim_keeps_the_same_die():
    """The trim only adds ideal elements behind the chain: no mismatch draw changes.  Same seed
    untrimmed, trimmed (+3 ps on Y1) and with 3 ps on BOTH sides (relative skew unchanged): the
    chain skews agree, and with both sides delayed the arbiter's outputs are the untrimmed ones --
    a changed draw of any arbiter device would move Q_P - Q_N by far more than 1 mV."""
    chal = bench.challenges(2, 2, 11)
    nets = bench.NetlistSet.schematic()
    plain = bench.deck(chal, 5, nets)
    assert "trim" not in plain.lower(), "an untrimmed deck must be the deck without trim elements"
    plus = bench.deck(chal, 5, nets, trim_s=3e-12)
    # Y0's side delayed too: the translator's own trim lines for -3 ps, wired in front of A
    a_lines = [ln for ln in bench._translator("y0_1", "y1_1", bench.VDD_V, -3e-12) if "trim_a" in ln]
    assert len(a_lines) == 5, a_lines
    both = plus
    for ln in a_lines:
        if ln.startswith(("Bap", "Ban")):
            both = both.replace(ln.replace("v(trim_a)", "v(y0_1)"), ln)
        else:
            both = both.replace("XARB ", ln + "\nXARB ", 1)
    assert both.count("v(trim_a)") == 2 and both.count("v(trim_b)") == 2
    out = {}
    for tag, text in (("plain", plain), ("plus", plus), ("both", both)):
        res = sim.run(text, corner=bench.MISMATCH_CORNER, name=f"tests/puf-trim-{tag}", raw=False)
        out[tag] = bench.parse(res, len(chal), 5)
    for tag in ("plus", "both"):
        assert np.allclose(out[tag].skew_s, out["plain"].skew_s, rtol=0, atol=0.05e-12), (tag, out[tag].skew_s)
    assert np.allclose(out["both"].q_diff_v, out["plain"].q_diff_v, rtol=0, atol=1e-3), \
        (out["both"].q_diff_v, out["plain"].q_diff_v)
