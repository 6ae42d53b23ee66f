"""Arbiter-PUF Monte Carlo bench: one ngspice run per simulated die.

Circuit (one die): a CMOS step drives both inputs of a chain of ``n_stages``
irb_puf_sw_1 switch stages (challenge bit i on stage i's S); the chain's two
outputs Y0/Y1 race into irb_cml_arb (A = Y0, B = Y1) through an IDEAL
behavioural CMOS->CML translator (bench only: no CMOS->CML cell exists yet; the
translator is noiseless and mismatch-free, so it adds no fingerprint).
irb_bias makes VBIAS.  Response bit = 1 when Q_P > Q_N after B has risen, i.e.
the Y0 edge won.  One transient holds every challenge as a sequence of races.

Mismatch: kit sections hbt/mos/res *_mismatch; ``.options seed=<seed>`` fixes
every per-instance draw, so the same seed at another temperature or supply is
the same die.  Netlists are parameters (``NetlistSet``) so the extracted cells
can replace the schematic CDL.
"""
from __future__ import annotations

import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import sim
from ..build import REPO, build_dir
from ..cml import netlist as cml_netlist
from ..errors import IrisError

MISMATCH_CORNER = sim.Corner("hbt_typ_mismatch", "mos_tt_mismatch", "res_typ_mismatch")
VCC_V = 2.6          # CML supply, +-5 % (irb_bias datasheet note)
VDD_V = 1.2          # CMOS row supply, +-10 % assumed (kit lv devices)
CML_SWING_V = 0.3    # CML low = VCC - 0.3 V
RACE_PERIOD_S = 2.5e-9  # one race: low 0.3 ns, edge, high 1.4 ns (chain latency ~0.75 ns), fall, new challenge
T_SETTLE_S = 1.0e-9    # supplies ramp up from 0 (no op: see deck()), then the races start
T_RISE_S = 0.3e-9
T_HIGH_S = 1.4e-9
T_SAMPLE_S = 1.6e-9    # arbiter output read here (B high, latch holding)
T_CHANGE_S = 2.0e-9    # challenge bits change here (chain input low)
EDGE_S = 30e-12       # rise/fall of the chain's input step
# Largest transient step.  The arbiter's internal CML edges take ~5 ps; with the
# old 10 ps step the trapezoidal integration rang at the step rate (+-3 mV
# alternating every point on the latch's tail/emitter nodes) and at 125 degC the
# B edge drove the clock follower's self-heating node to NaN ("Timestep too
# small" at xarb.xl.xqf2, every die, also without mismatch).  At 2 ps the
# ringing is gone, every die converges, and the waveforms agree with a 1 ps run
# within 9 mV (same Q_P-Q_N to 0.5 mV): see reports/puf.md.
TMAX_S = 2e-12


class PufInputError(IrisError):
    """Bad challenge set, stage count or netlist path."""


@dataclass
class NetlistSet:
    """ngspice netlists (files) holding irb_cml_arb (+ irb_cml_latch), irb_bias, irb_puf_sw_1.

    Default: the schematic CDL converted by iris_entropy.cml.netlist.  For the
    extracted cells pass files from the PEX flow with the same subcircuit names.
    """

    files: list[Path] = field(default_factory=list)

    @classmethod
    def schematic(cls) -> "NetlistSet":
        arb = cml_netlist.spice_netlist("irb_cml_arb")
        bias = cml_netlist.spice_netlist("irb_bias")
        sw_cdl = REPO / "cells" / "irb_puf_sw_1" / "irb_puf_sw_1.cdl"
        if not sw_cdl.exists():
            raise PufInputError(f"irb_puf_sw_1 CDL not found at {sw_cdl}")
        sw = build_dir("puf", "netlists") / "irb_puf_sw_1.spice"
        text = cml_netlist.cdl_to_spice(sw_cdl.read_text())
        if not sw.exists() or sw.read_text() != text:
            sw.write_text(text)
        return cls([arb, bias, sw])

    @classmethod
    def symmetric_switch(cls) -> "NetlistSet":
        """Schematic arbiter and bias with the bench-only symmetric switch (spice/puf/)."""
        base = cls.schematic()
        return cls(base.files[:2] + [REPO / "spice" / "puf" / "irb_puf_sw_sym.spice"])

    @classmethod
    def balanced_arbiter(cls) -> "NetlistSet":
        """Schematic cells with the bench-only balanced arbiter (spice/puf/irb_cml_arb_bal.spice):
        the schematic irb_cml_arb subcircuit is replaced, its children (buffer, latch) are kept."""
        base = cls.schematic()
        text = Path(base.files[0]).read_text()
        m = re.search(r"^\.SUBCKT irb_cml_arb .*?^\.ENDS[^\n]*\n", text, re.M | re.S | re.I)
        if not m:
            raise PufInputError(f"no .SUBCKT irb_cml_arb in {base.files[0]}")
        bal = (REPO / "spice" / "puf" / "irb_cml_arb_bal.spice").read_text()
        out = build_dir("puf", "netlists") / "irb_cml_arb_bal.spice"
        new = text[:m.start()] + bal + text[m.end():]
        if not out.exists() or out.read_text() != new:
            out.write_text(new)
        return cls([out] + base.files[1:])

    @classmethod
    def extracted(cls) -> "NetlistSet":
        """irb_cml_arb and irb_bias from the kpex extraction of their layouts (C-only, see
        iris_entropy.blocks.extracted); the switch chain stays schematic (its cell has no
        extraction in this flow with the same subcircuit name)."""
        from ..blocks.extracted import extracted
        files = []
        for cell in ("irb_cml_arb", "irb_bias"):
            # a private copy: the shared build/hbt_extracted file may be rewritten by another run
            src = extracted(cell).path
            dst = build_dir("puf", "netlists") / src.name
            dst.write_text(src.read_text())
            files.append(dst)
        return cls(files + [cls.schematic().files[2]])

    def include_lines(self) -> str:
        out = []
        for f in self.files:
            p = Path(f)
            if not p.exists():
                raise PufInputError(f"netlist file not found: {p}")
            out.append(f".include {p.resolve()}")
        return "\n".join(out) + "\n"


def challenges(n_challenges: int, n_stages: int, seed: int) -> np.ndarray:
    """Fixed random challenge set, shape (n_challenges, n_stages), 0/1."""
    if n_challenges < 1 or n_stages < 2 or n_stages % 2:
        raise PufInputError(f"need >= 1 challenge and an even stage count >= 2 (each stage inverts), "
                            f"got {n_challenges} challenges, {n_stages} stages")
    return np.random.default_rng(seed).integers(0, 2, size=(n_challenges, n_stages)).astype(np.uint8)


def _pwl(times_s, values_v) -> str:
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times_s, values_v))


# Largest enrollment trim (s): well beyond any trim the stable-bit test needs (the chain's skew
# spread is ~8 ps), and inside the race's 0.3 ns low time so a trimmed edge stays in its race.
TRIM_MAX_S = 50e-12
TRIM_Z0_OHM = 50.0  # impedance of the ideal delay line; matched at its far end, so it does not matter


def check_trim(trim_s: float) -> float:
    """``trim_s`` (s) as a float, or PufInputError naming it."""
    try:
        t = float(trim_s)
    except (TypeError, ValueError):
        raise PufInputError(f"trim must be a number of seconds, got {trim_s!r}") from None
    if not np.isfinite(t) or abs(t) > TRIM_MAX_S:
        raise PufInputError(f"trim {trim_s!r} s outside +-{TRIM_MAX_S * 1e12:g} ps")
    return t


# A trimmed deck stops in a quiet stretch after the last race's sample (s after that sample; the
# chain's output is settled high there, its fall comes ~0.8 ns later), not at the end of the race.
# Why: the delay line sets a breakpoint at (accepted time + delay) whenever its input's slope changes,
# and ngspice's CKTsetBreak replaces a breakpoint lying within CKTminBreak after a new one by the new
# one -- the final time too.  Stopping at the end of the last race, while the chain's output falls,
# moved the end 2.5e-24 s early in 2 of 8 (and, 1 ps later, 7 of 16) trim runs of a trial; that last
# 2.5e-24 s step failed in the arbiter's VBIC devices ('Timestep too small' at the final time).
# Stopping here every one of those dies ran.  Nothing is measured after the sample time.
TRIM_STOP_AFTER_SAMPLE_S = 0.2e-9


def _translator(y0: str, y1: str, vdd_v: float, trim_s: float = 0.0) -> list[str]:
    """Ideal CMOS->CML translator: full CML swing centred on VCC - swing/2, tanh around VDD/2.

    ``trim_s`` (s, signed): an ideal delay in front of the translator, for the enrollment margin
    test.  trim_s > 0 delays the Y1 edge (into arbiter input B) by trim_s; trim_s < 0 delays the Y0
    edge (into A) by -trim_s.  Either way the arbiter sees the skew t(Y1) - t(Y0) + trim_s.  The
    delay is a lossless line (ngspice T element) driven by an ideal source and terminated in its
    own impedance: an exact, mismatch-free time shift (bench only; in silicon a programmable delay
    element, not yet a cell of this library).  trim_s = 0 adds nothing: the deck is the untrimmed one.
    """
    trim_s = check_trim(trim_s)
    out = []
    src = {"a": y0, "b": y1}
    if trim_s:
        tag, y = ("b", y1) if trim_s > 0 else ("a", y0)
        # the line is driven by a copy of v(y): it must not load the chain's output node
        out += [f"Btrim_{tag} trim_{tag}_in 0 V=v({y})",
                f"Ttrim_{tag} trim_{tag}_in 0 trim_{tag} 0 Z0={TRIM_Z0_OHM:g} TD={abs(trim_s):.6g}",
                f"Rtrim_{tag} trim_{tag} 0 {TRIM_Z0_OHM:g}"]
        src[tag] = f"trim_{tag}"
    for tag, y in src.items():
        # gentle tanh: a steeper one gives ~5 ps CML edges and VBIC timestep failures
        x = f"tanh((v({y})-{vdd_v / 2:g})/0.15)"
        out.append(f"B{tag}p {tag}_p 0 V=v(vcc)-{CML_SWING_V / 2:g}+{CML_SWING_V / 2:g}*{x}")
        out.append(f"B{tag}n {tag}_n 0 V=v(vcc)-{CML_SWING_V / 2:g}-{CML_SWING_V / 2:g}*{x}")
    return out


def deck(chal: np.ndarray, die_seed: int, nets: NetlistSet, vcc_v: float = VCC_V, vdd_v: float = VDD_V,
         trim_s: float = 0.0) -> str:
    """Deck body for one die answering every challenge row of ``chal``.

    ``vcc_v``, ``vdd_v`` in V; ``trim_s`` (s): enrollment trim, see :func:`_translator` (+ delays Y1).
    The skews measured (ta/tb) are the chain's own, before the trim."""
    chal = np.asarray(chal)
    if chal.ndim != 2 or not np.all((chal == 0) | (chal == 1)):
        raise PufInputError(f"challenge set must be a 2-D 0/1 array, got shape {chal.shape}")
    n_ch, n_st = chal.shape
    T = RACE_PERIOD_S
    L = [f".options seed={int(die_seed)}", nets.include_lines().rstrip()]
    # The op does not converge reliably with the CMOS chain and the CML arbiter
    # together under mismatch (gmin and source stepping fail, some seeds even
    # with a .nodeset).  So no op: the supplies ramp from 0 in 0.3 ns (tran uic)
    # and everything settles before the first race.
    L.append(f"VCC vcc 0 PWL(0 0 0.3n {vcc_v:g})")
    L.append(f"VDD vdd 0 PWL(0 0 0.3n {vdd_v:g})")
    L.append("XB vbias vcc 0 irb_bias")
    L.append(f"VIN in 0 PULSE(0 {vdd_v:g} {T_SETTLE_S + T_RISE_S:g} {EDGE_S:g} {EDGE_S:g} {T_HIGH_S - EDGE_S:g} {T:g})")
    for i in range(n_st):
        ts, vs = [0.0, 0.3e-9], [0.0, chal[0, i] * vdd_v]
        for k in range(1, n_ch):
            t0 = T_SETTLE_S + (k - 1) * T + T_CHANGE_S
            ts += [t0, t0 + 50e-12]
            vs += [chal[k - 1, i] * vdd_v, chal[k, i] * vdd_v]
        L.append(f"VS{i} s{i} 0 PWL({_pwl(ts, vs)})")
        a0, a1 = ("in", "in") if i == 0 else (f"y0_{i - 1}", f"y1_{i - 1}")
        L.append(f"XSW{i} {a0} {a1} s{i} y0_{i} y1_{i} vdd 0 irb_puf_sw_1")
    y0, y1 = f"y0_{n_st - 1}", f"y1_{n_st - 1}"
    L += _translator(y0, y1, vdd_v, trim_s)
    L.append("XARB a_p a_n b_p b_n q_p q_n vbias vcc 0 irb_cml_arb")
    for k in range(n_ch):
        t0 = T_SETTLE_S + k * T
        t_rise = t0 + T_RISE_S
        L.append(f".meas tran qp{k} find v(q_p) at={t0 + T_SAMPLE_S:.6g}")
        L.append(f".meas tran qn{k} find v(q_n) at={t0 + T_SAMPLE_S:.6g}")
        L.append(f".meas tran ta{k} when v({y0})={vdd_v / 2:g} rise=1 td={t_rise - 0.1e-9:.6g}")
        L.append(f".meas tran tb{k} when v({y1})={vdd_v / 2:g} rise=1 td={t_rise - 0.1e-9:.6g}")
    t_stop = (T_SETTLE_S + (n_ch - 1) * T + T_SAMPLE_S + TRIM_STOP_AFTER_SAMPLE_S if trim_s
              else T_SETTLE_S + n_ch * T)
    L.append(f".tran {TMAX_S:.6g} {t_stop:.6g} 0 {TMAX_S:.6g} uic")
    return "\n".join(L) + "\n"


@dataclass
class DieResult:
    """One simulated die.  A die the simulator could not finish (or whose arbiter
    did not decide) is kept as a FAILED die: ``error`` says why, bits are None."""

    seed: int
    bits: np.ndarray | None        # response per challenge (1: Y0 edge won)
    skew_s: np.ndarray | None      # t(Y1) - t(Y0) at the chain output, per challenge
    q_diff_v: np.ndarray | None    # arbiter output difference, per challenge
    error: str | None = None

    @property
    def ok(self) -> bool:
        return self.error is None


# an arbiter output closer to zero than this (V) is no decision
UNDECIDED_V = 0.05


def arbiter_q(res: sim.Result, n: int) -> np.ndarray:
    """Q_P - Q_N (V) of the n races measured in one run."""
    return np.array([res[f"qp{k}"] - res[f"qn{k}"] for k in range(n)])


def undecided(q: np.ndarray) -> str | None:
    """Why the races in ``q`` (V) are no answer, or None when every one decided."""
    if not np.any(np.abs(q) < UNDECIDED_V):
        return None
    bad = int(np.argmin(np.abs(q)))
    return f"arbiter undecided (|Q_P-Q_N| = {abs(q[bad]) * 1e3:.1f} mV in race {bad})"


def parse(res: sim.Result, n_ch: int, seed: int) -> DieResult:
    q = arbiter_q(res, n_ch)
    skew = np.array([res[f"tb{k}"] - res[f"ta{k}"] for k in range(n_ch)])
    why = undecided(q)
    if why:
        raise sim.SimError(f"deck {res.deck}: {why}")
    return DieResult(seed, (q > 0).astype(np.uint8), skew, q)


def _short(msg: str) -> str:
    """The simulator's complaint without the long deck path."""
    return re.sub(r"deck \S+/deck\.cir ", "", msg)[:300]


def run_dies(chal: np.ndarray, seeds, nets: NetlistSet | None = None, temp_c: float = 27.0,
             vcc_v: float = VCC_V, vdd_v: float = VDD_V, tag: str = "nom", workers: int | None = None,
             progress=None, corner=MISMATCH_CORNER, trim_s: float = 0.0,
             slots: threading.Semaphore | None = None) -> list[DieResult]:
    """Simulate every die (one seed each) at one condition; results in seed order.

    ``temp_c`` degC, ``vcc_v``/``vdd_v`` V, ``trim_s`` s (enrollment trim, + delays Y1: see
    :func:`_translator`).  ``slots``: a semaphore shared with other concurrent calls, so that
    all of them together never run more ngspice processes than it allows.

    A die whose run fails (ngspice error such as 'Timestep too small', or an
    undecided arbiter) comes back with ``error`` set -- it is counted and
    reported by the caller, and does not stop the other dies.  ``corner="typ"``
    (no mismatch sections) gives the nominal circuit: its skew is the chain's
    structural (every-die) part.
    """
    nets = nets or NetlistSet.schematic()
    seeds = [int(s) for s in seeds]
    jobs = [sim.Job(deck(chal, s, nets, vcc_v, vdd_v, trim_s), corner=corner, temp_c=temp_c,
                    name=f"puf/{tag}/die{s}", raw=False) for s in seeds]
    if progress:
        progress(f"{tag}: {len(jobs)} dies x {len(chal)} challenges at {temp_c:g} degC, "
                 f"VCC {vcc_v:g} V, VDD {vdd_v:g} V" + (f", trim {trim_s * 1e12:+g} ps" if trim_s else ""))

    lock, done, t_start = threading.Lock(), [0], time.time()

    def one(job: sim.Job, seed: int) -> DieResult:
        try:
            if slots is None:
                res = sim.run(job.deck, corner=job.corner, temp_c=job.temp_c, name=job.name, raw=False)
            else:
                with slots:
                    res = sim.run(job.deck, corner=job.corner, temp_c=job.temp_c, name=job.name, raw=False)
            out = parse(res, len(chal), seed)
        except sim.SimError as exc:
            out = DieResult(seed, None, None, None, error=_short(str(exc)))
        if progress:
            with lock:
                done[0] += 1
                el = time.time() - t_start
                progress(f"{tag}: die seed {seed} {'ok' if out.ok else 'FAILED'} ({done[0]}/{len(jobs)}, "
                         f"{el:.0f} s, ~{el / done[0] * (len(jobs) - done[0]):.0f} s left)")
        return out

    with ThreadPoolExecutor(max_workers=workers or 4) as pool:
        out = list(pool.map(one, jobs, seeds))
    if progress:
        bad = [d for d in out if not d.ok]
        if bad:
            progress(f"{tag}: {len(bad)} of {len(out)} dies FAILED (first: seed {bad[0].seed}: {bad[0].error[:160]})")
    return out


# ------------------------------------------------------------------ arbiter alone
ARB_PERIOD_S = 1.2e-9   # one arbiter-only race: both low, edges at 0.3 ns (+ skew), sample 0.8 ns, fall 0.9 ns
CHAIN_EDGE_S = 60e-12   # 0-100 % ramp of the ideal CMOS edges (about the chain's output edge)
ARB_SAMPLE_S = 0.8e-9   # arbiter output read this long after the race starts (edges high since ~0.4 ns)
ARB_TRIM_STOP_AFTER_SAMPLE_S = 0.05e-9  # a trimmed arbiter deck stops here, before the fall at 0.9 ns


def arb_deck(skews_s, die_seed: int, nets: NetlistSet, vcc_v: float = VCC_V, vdd_v: float = VDD_V,
             edge_s: float = CHAIN_EDGE_S, trim_s: float = 0.0) -> str:
    """The arbiter alone (same translator, same bias) racing two ideal CMOS edges with known skews.

    Race k: Y1 rises ``skews_s[k]`` after Y0 (skew = t(Y1) - t(Y0), as in :func:`deck`).  Response
    bit 1 = the arbiter says Y0 (A) won.  The skew where the answer changes is the arbiter's own
    decision threshold (offset) for this die.  NB: a different deck draws different mismatch for
    the same seed, so die ``seed`` here is NOT the die of the same seed in :func:`deck`.
    """
    sk = np.asarray(skews_s, float)
    if sk.ndim != 1 or sk.size < 1 or np.any(np.abs(sk) > 0.2e-9):
        raise PufInputError(f"skews must be a 1-D list within +-200 ps, got {skews_s!r}")
    T = ARB_PERIOD_S
    L = [f".options seed={int(die_seed)}", nets.include_lines().rstrip(),
         f"VCC vcc 0 PWL(0 0 0.3n {vcc_v:g})", f"VDD vdd 0 PWL(0 0 0.3n {vdd_v:g})", "XB vbias vcc 0 irb_bias"]
    for name, delays in (("y0", np.zeros_like(sk)), ("y1", sk)):
        ts, vs = [0.0], [0.0]
        for k, d in enumerate(delays):
            t0 = T_SETTLE_S + k * T + 0.3e-9 + d
            tf = T_SETTLE_S + k * T + 0.9e-9
            ts += [t0, t0 + edge_s, tf, tf + edge_s]
            vs += [0.0, vdd_v, vdd_v, 0.0]
        L.append(f"V{name} {name} 0 PWL({_pwl(ts, vs)})")
    L += _translator("y0", "y1", vdd_v, trim_s)
    L.append("XARB a_p a_n b_p b_n q_p q_n vbias vcc 0 irb_cml_arb")
    for k in range(sk.size):
        t = T_SETTLE_S + k * T + ARB_SAMPLE_S
        L.append(f".meas tran qp{k} find v(q_p) at={t:.6g}")
        L.append(f".meas tran qn{k} find v(q_n) at={t:.6g}")
    # trimmed: stop between the last sample and the edges' fall (see TRIM_STOP_AFTER_SAMPLE_S)
    t_stop = (T_SETTLE_S + (sk.size - 1) * T + ARB_SAMPLE_S + ARB_TRIM_STOP_AFTER_SAMPLE_S if trim_s
              else T_SETTLE_S + sk.size * T)
    L.append(f".tran {TMAX_S:.6g} {t_stop:.6g} 0 {TMAX_S:.6g} uic")
    return "\n".join(L) + "\n"


def arb_bits(skews_s, seeds, nets: NetlistSet | None = None, temp_c: float = 27.0, vcc_v: float = VCC_V,
             vdd_v: float = VDD_V, tag: str = "arb", workers: int | None = None, corner=MISMATCH_CORNER,
             trim_s: float = 0.0):
    """Arbiter-alone answers: (n_seeds, n_skews) bits (NaN rows for a failed die) and the errors.

    ``skews_s`` s; ``trim_s`` s (enrollment trim, + delays Y1).  ``corner="typ"`` (no mismatch
    sections) gives the nominal arbiter, the same for every seed."""
    nets = nets or NetlistSet.schematic()
    sk = np.asarray(skews_s, float)
    jobs = [sim.Job(arb_deck(sk, s, nets, vcc_v, vdd_v, trim_s=trim_s), corner=corner, temp_c=temp_c,
                    name=f"puf/{tag}/die{s}", raw=False) for s in seeds]
    res = sim.run_many(jobs, workers=workers, keep_errors=True)
    bits = np.full((len(jobs), sk.size), np.nan)
    errs = []
    for i, r in enumerate(res):
        if isinstance(r, Exception):
            errs.append((int(seeds[i]), _short(str(r))))
            continue
        q = arbiter_q(r, sk.size)
        why = undecided(q)
        if why:
            errs.append((int(seeds[i]), why))
            continue
        bits[i] = q > 0
    return bits, errs


def arb_thresholds(seeds, nets: NetlistSet | None = None, temp_c: float = 27.0, vcc_v: float = VCC_V,
                   vdd_v: float = VDD_V, tag: str = "arbth", workers: int | None = None, corner=MISMATCH_CORNER,
                   span_s: float = 24e-12, points: int = 9, rounds: int = 4):
    """Decision threshold of the arbiter alone per seed (s): the skew t(Y1)-t(Y0) above which it says Y0 won.

    Search: ``points`` skews across the bracket per run; the next bracket is the step around the
    0->1 change widened by one step each side (span 24 ps, 9 points, 4 rounds: final step 0.16 ps).
    Below ~0.1 ps the answer at a given skew is not reproducible (it depends on where the race sits
    in the transient, i.e. on the time steps), so the threshold is read as the count estimate
    ``first skew + step * (number of 0 answers) - step / 2`` of the last round.  NaN for a die that
    failed or whose 0->1 change left the bracket (then ``errs`` says which).
    """
    nets = nets or NetlistSet.schematic()
    seeds = [int(s) for s in seeds]
    lo = np.full(len(seeds), -span_s / 2)
    hi = np.full(len(seeds), span_s / 2)
    th = np.full(len(seeds), np.nan)
    errs: dict[int, str] = {}
    for r in range(rounds):
        idx = [i for i in range(len(seeds)) if seeds[i] not in errs]
        if not idx:
            break
        grids = {i: np.linspace(lo[i], hi[i], points) for i in idx}
        jobs = [sim.Job(arb_deck(grids[i], seeds[i], nets, vcc_v, vdd_v), corner=corner, temp_c=temp_c,
                        name=f"puf/{tag}/die{seeds[i]}-r{r}", raw=False) for i in idx]
        res = sim.run_many(jobs, workers=workers, keep_errors=True)
        for i, rr in zip(idx, res):
            if isinstance(rr, Exception):
                errs[seeds[i]] = _short(str(rr))
                continue
            g = grids[i]
            q = arbiter_q(rr, points)
            b = q > 0
            why = undecided(q)
            if why:
                errs[seeds[i]] = why
                continue
            if b[0] or not b[-1]:
                errs[seeds[i]] = (f"0->1 change outside skews {g[0] * 1e12:.2f}..{g[-1] * 1e12:.2f} ps (round {r}): "
                                  + "".join(str(int(x)) for x in b))
                continue
            step = g[1] - g[0]
            th[i] = g[0] + step * int((~b).sum()) - step / 2
            k = int(np.argmax(b))
            lo[i], hi[i] = g[k - 1] - step, g[k] + step
    for i, s in enumerate(seeds):
        if s in errs:
            th[i] = np.nan
    return th, errs
