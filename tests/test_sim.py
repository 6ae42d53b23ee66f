"""The ngspice runner: analytic RC delay, named failures, corners, SOA, raw vectors."""
import math

import numpy as np
import pytest

from iris_entropy import sim
from iris_entropy.errors import IrisError

RC_DECK = """
V1 in 0 pulse(0 1 1n 1p 1p 20n 40n)
R1 in out {r}
C1 out 0 {c}
.tran 1p 10n
.meas tran t50 when v(out)=0.5 rise=1
"""


def test_rc_step_matches_analytic():
    r_ohm, c_f = 2e3, 0.5e-12
    res = sim.run(RC_DECK.format(r=r_ohm, c=c_f), name="test_sim/rc")
    # single pole: 50 % crossing at R*C*ln2 after the 1 ns edge
    expected_s = 1e-9 + r_ohm * c_f * math.log(2)
    assert res["t50"] == pytest.approx(expected_s, rel=2e-3)
    vec = res.vectors()
    assert "v(out)" in vec and vec["v(out)"][-1] == pytest.approx(1.0, abs=1e-3)


def test_ac_vectors_complex():
    deck = """
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.ac dec 5 1e6 1e11
"""
    vec = sim.run(deck, name="test_sim/ac").vectors()
    f = np.real(vec["frequency"])
    h = vec["v(out)"]
    assert np.allclose(np.abs(h), 1 / np.abs(1 + 2j * np.pi * f * 1e-9), rtol=1e-6)


def test_bad_deck_names_the_deck():
    with pytest.raises(sim.SimError, match=r"test_sim/bad.*deck\.cir"):
        sim.run("X1 a b 0 0 no_such_subckt\nR1 a 0 1k\n.op\n", name="test_sim/bad")


def test_failed_meas_raises():
    bad = RC_DECK.format(r=1e3, c=1e-12) + ".meas tran never when v(out)=5 rise=1\n"
    with pytest.raises(sim.SimError, match="never"):
        sim.run(bad, name="test_sim/badmeas")


def test_unknown_corner_and_temperature():
    with pytest.raises(sim.CornerError, match="hbt_fast"):
        sim.run(RC_DECK.format(r=1, c=1e-12), corner="hbt_fast", name="test_sim/c1")
    with pytest.raises(sim.CornerError):
        sim.Corner(hbt="hbt_typ", mos="mos_xx")
    with pytest.raises(IrisError, match="temperature"):
        sim.run(RC_DECK.format(r=1, c=1e-12), temp_c=400, name="test_sim/t1")
    assert sim.corner_of({"hbt": "hbt_wcs"}).hbt == "hbt_wcs"


def test_soa_warning_is_error_when_asked():
    deck = "VC c 0 2.5\nVB b 0 0.85\nXQ1 c b 0 0 npn13G2 Nx=1\n.op\n"
    ok = sim.run(deck, name="test_sim/soa_ok", soa_is_error=False)
    assert ok.measures == {} and ok.soa_warnings == []  # warn=1 not set: no lines
    with pytest.raises(sim.SimError, match="Vce_max"):
        sim.run(deck, name="test_sim/soa", soa_is_error=True)


def test_run_many_order_and_temperature():
    deck = "V1 a 0 1\nR1 a 0 {r}\n.op\n.control\nop\nprint i(V1)\n.endc\n"
    jobs = [sim.Job(deck.format(r=r), name=f"test_sim/many{r}") for r in (1e3, 2e3, 4e3)]
    res = sim.run_many(jobs, workers=3)
    got = [-r["i(v1)"] for r in res]
    assert got == pytest.approx([1e-3, 5e-4, 2.5e-4], rel=1e-6)


def test_nonconverged_op_is_an_error():
    # a current source into a capacitor has no DC solution: ngspice's last
    # resort (pseudo-transient op) must not pass as a result
    with pytest.raises(sim.SimError, match="source stepping failed"):
        sim.run("I1 0 a 1m\nC1 a 0 1p\n.op\n", name="test_sim/noconv")


def test_core_tokens_hold_one_process_per_core(monkeypatch, tmp_path):
    """However many threads (or test workers) ask, at most cores() hold a token at once, and
    every one of them gets one in turn."""
    import threading
    import time

    monkeypatch.setattr(sim, "cores", lambda: 2)
    held, peak, got = [0], [0], []
    lock = threading.Lock()

    def job(i):
        with sim.core_token(tmp_path) as k:   # a pool of its own: CI's ngspice runs hold build/core_tokens
            with lock:
                held[0] += 1
                peak[0] = max(peak[0], held[0])
                got.append(k)
            time.sleep(0.05)
            with lock:
                held[0] -= 1

    threads = [threading.Thread(target=job, args=(i,)) for i in range(6)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert peak[0] == 2 and len(got) == 6 and set(got) == {0, 1}
