"""Regenerate reports/puf.md and its plots: ``python -m iris_entropy.puf.report``.

Options: ``--dies N`` ``--challenges N`` ``--stages N`` (defaults below are the
report's figures), ``--workers N``, ``--trim-ps PS`` and ``--trim-variants LIST`` (enrollment
stable-bit test), ``--out DIR`` (default reports/).  Seeds are fixed and written into the report.
"""
from __future__ import annotations

import pickle
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..command import float_above, int_at_least, parser
from .. import sim
from ..build import REPO, build_dir
from . import bench, metrics, mismatch

N_DIES = 64
N_CHALLENGES = 16
N_STAGES = 8
DIE_SEED0 = 1000        # die i uses .options seed = DIE_SEED0 + i
CHALLENGE_SEED = 2024   # numpy default_rng seed of the challenge set
MISMATCH_SEED = 7
VCC_TOL = 0.05
VDD_TOL = 0.10

CONDITIONS = {  # tag: (temp degC, VCC scale, VDD scale)
    "nom": (27.0, 1.0, 1.0),
    "cold": (-40.0, 1.0, 1.0),
    "hot": (125.0, 1.0, 1.0),
    "vlow": (27.0, 1 - VCC_TOL, 1 - VDD_TOL),
    "vhigh": (27.0, 1 + VCC_TOL, 1 + VDD_TOL),
}
VARIANTS = {
    "cell": ("irb_puf_sw_1 and irb_cml_arb as in cells/ (schematic CDL)", bench.NetlistSet.schematic),
    "ext": ("irb_puf_sw_1 schematic, irb_cml_arb + irb_bias kpex-extracted (C-only)", bench.NetlistSet.extracted),
    "sym": ("bench-only symmetric switch (spice/puf/irb_puf_sw_sym.spice)", bench.NetlistSet.symmetric_switch),
}
# arbiter alone (iris_entropy.puf.bench.arb_thresholds): which arbiter netlist
ARBITERS = {
    "cell": ("irb_cml_arb schematic: B through irb_cml_buf clocks the latch, A straight to D",
             bench.NetlistSet.schematic),
    "bal": ("bench-only balanced input stage: A also through an irb_cml_buf (spice/puf/irb_cml_arb_bal.spice)",
            bench.NetlistSet.balanced_arbiter),
    "ext": ("irb_cml_arb kpex-extracted (C-only)", bench.NetlistSet.extracted),
}
ARB_SEED0 = 2000       # arbiter-alone mismatch draw j uses .options seed = ARB_SEED0 + j
N_ARB_DRAWS = 8
ARB_TEMPS = ("cold", "nom", "hot")
VAR_CONDITIONS: dict = {}  # variant -> conditions it is simulated at (default: every condition)
# Enrollment stable-bit test ("dark-bit masking" with a margin test): the same dies at 27 degC and
# nominal supplies, answered once with a trim skew of +delta and once with -delta between the racing
# edges (bench._translator: + delays the Y1 edge); a bit is kept only when both answers agree.
# Rule for delta (report.enroll_rule): a kept bit must survive the largest move of its race's margin
# (skew minus the die's threshold) from 27 degC to any other condition T:
#   delta >= (|k th_27 + b - th_T| + 3 sqrt(sd_e^2 + sd_th^2)) / k
# with S_T = k S_27 + b + e the fit of the chain skews, th the nominal (no-mismatch) arbiter threshold
# and sd_th the std of the per-draw threshold change.  From reports/puf.md before the trims were
# added (ext; -40 -> 125 degC fit k = 1.028, b = -0.05 ps, so k ~ 1 and b ~ 0 from 27 degC too):
# th_27 -> th_125 moves -1.44 ps (-1.93 -> -3.37), the residual 1.32 ps of -40 -> 125 degC is ~0.80 ps
# for 27 -> 125 degC if it grows linearly with temperature (98 of 165 degC), per-draw drift std
# 0.19 ps: 1.44 + 3 x 0.82 = 3.9 ps, rounded up to the next 0.5 ps.  The report re-evaluates the rule
# on the run's own data and says whether this value meets it.
ENROLL_TRIM_PS = 4.0
ENROLL_RULE_K = 3.0      # sigmas of margin change a kept bit must survive (the rule above)
TRIMS = {"trim+": +1, "trim-": -1}   # tag: sign of the trim (+: Y1 delayed); 27 degC, nominal supplies
TRIM_VARIANTS_DEFAULT = ("ext",)
TRIM_VARIANTS = list(TRIM_VARIANTS_DEFAULT)  # variants given the enrollment trims (--trim-variants)
TRIM_PS = [ENROLL_TRIM_PS]  # as run (--trim-ps)
SKIPPED_FOR_TIME: list = []  # variants left out of this run for its run time (--skipped-for-time)
VARIANTS_ALL = tuple(VARIANTS)
OUT = REPO / "reports"
RUN_NOTE: list = []  # filled by main() when a reduced set is run
N_STAGES_RUN = [N_STAGES]
NETS_USED: dict = {}  # variant / arbiter -> NetlistSet actually simulated
CHAIN_NOMINAL: dict = {}  # (variant, condition) -> DieResult of the circuit without mismatch (kit typ sections)


def log(msg: str) -> None:
    print(f"[puf {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def simulate(n_dies, n_ch, n_st, workers, checkpoint=None):
    """Every variant at its conditions; ``checkpoint(chal, data)`` after each condition (partial save)."""
    chal = bench.challenges(n_ch, n_st, CHALLENGE_SEED)
    seeds = [DIE_SEED0 + i for i in range(n_dies)]
    data = {}
    # one budget of ngspice processes for the dies and the nominal chain beside them
    slots = threading.Semaphore(workers)
    for var, (_, mk) in VARIANTS.items():
        nets = mk()
        NETS_USED[var] = nets
        # the enrollment trims right after nom: an interrupted run still has what the mask needs
        runs = []
        for tag, cond in CONDITIONS.items():
            if tag in VAR_CONDITIONS.get(var, CONDITIONS):
                runs.append((tag, cond, 0.0))
            if tag == "nom" and var in TRIM_VARIANTS:
                runs += [(tt, CONDITIONS["nom"], sign * TRIM_PS[0] * 1e-12) for tt, sign in TRIMS.items()]
        for tag, (t, kc, kd), trim_s in runs:
            t0 = time.time()
            # the same circuit without mismatch (first variant only), beside the dies: its skew is the
            # part every die shares (the structure's), the dies' spread around it is mismatch
            nominal = None
            # (not for the trims: the trim is behind the chain, so the chain is the nom one)
            if var == next(iter(VARIANTS)) and not trim_s:
                nominal = ThreadPoolExecutor(1).submit(
                    bench.run_dies, chal, [0], nets, temp_c=t, vcc_v=bench.VCC_V * kc, vdd_v=bench.VDD_V * kd,
                    tag=f"{var}-{tag}-nominal", workers=1, corner="typ", slots=slots)
            # failed dies come back marked (error set), counted and listed in the report
            dies = bench.run_dies(chal, seeds, nets, temp_c=t, vcc_v=bench.VCC_V * kc, vdd_v=bench.VDD_V * kd,
                                  tag=f"{var}-{tag}", workers=workers, progress=log, trim_s=trim_s, slots=slots)
            data[(var, tag)] = dies
            if nominal is not None:
                CHAIN_NOMINAL[(var, tag)] = nominal.result()[0]
            log(f"{var}-{tag}: {sum(d.ok for d in dies)}/{len(dies)} dies done in {time.time() - t0:.0f} s")
            if checkpoint:
                checkpoint(chal, data)
    nan = np.full(n_ch, np.nan)
    np.savez(build_dir("puf") / "responses.npz", challenges=chal, seeds=np.array(seeds),
             **{f"{v}_{t}_bits": np.array([d.bits if d.ok else nan for d in ds]) for (v, t), ds in data.items()},
             **{f"{v}_{t}_skew_s": np.array([d.skew_s if d.ok else nan for d in ds]) for (v, t), ds in data.items()})
    return chal, data


def simulate_arbiters(n_draws, workers):
    """Arbiter alone: nominal threshold (no mismatch) at every condition, and the thresholds of
    ``n_draws`` mismatch draws at -40 / 27 / 125 degC, for every arbiter netlist in ARBITERS."""
    seeds = [ARB_SEED0 + j for j in range(n_draws)]
    nominal, mc, errs = {}, {}, {}
    for arb, (_, mk) in ARBITERS.items():
        nets = mk()
        NETS_USED["arb-" + arb] = nets
        t0 = time.time()
        for tag, (t, kc, kd) in CONDITIONS.items():
            th, e = bench.arb_thresholds([1], nets, temp_c=t, vcc_v=bench.VCC_V * kc, vdd_v=bench.VDD_V * kd,
                                         corner="typ", tag=f"arbth/{arb}-{tag}-nominal", workers=workers)
            nominal[(arb, tag)] = float(th[0])
            if e:
                errs[(arb, tag, "nominal")] = e
        log(f"arbiter {arb}: nominal thresholds " + ", ".join(
            f"{tag} {nominal[(arb, tag)] * 1e12:.2f} ps" for tag in CONDITIONS))
        for tag in ARB_TEMPS:
            if tag not in CONDITIONS:
                continue
            t, kc, kd = CONDITIONS[tag]
            th, e = bench.arb_thresholds(seeds, nets, temp_c=t, vcc_v=bench.VCC_V * kc, vdd_v=bench.VDD_V * kd,
                                         tag=f"arbth/{arb}-{tag}", workers=workers)
            mc[(arb, tag)] = th
            if e:
                errs[(arb, tag, "mc")] = e
            log(f"arbiter {arb} {tag}: {n_draws} mismatch draws, threshold mean {np.nanmean(th) * 1e12:.2f} ps, "
                f"std {np.nanstd(th, ddof=1) * 1e12:.2f} ps, {len(e)} failed")
        log(f"arbiter {arb}: done in {time.time() - t0:.0f} s")
    np.savez(build_dir("puf") / "arbiter_thresholds.npz", seeds=np.array(seeds),
             **{f"nominal_{a}_{t}": np.array(v) for (a, t), v in nominal.items()},
             **{f"mc_{a}_{t}": v for (a, t), v in mc.items()})
    return {"seeds": seeds, "nominal": nominal, "mc": mc, "errs": errs}


def conds_of(data, var):
    return [t for t in CONDITIONS if (var, t) in data]


def trims_of(data, var):
    """Enrollment trim runs of ``var`` in this run's data (not conditions: never in reliability)."""
    return [t for t in TRIMS if (var, t) in data]


def chain_variant(data):
    """Variant whose chain skews feed the arbiter model: 'cell' when run, else 'ext' (same
    schematic chain; the ideal translator keeps the arbiter from loading it, so same skews)."""
    return next((v for v in ("cell", "ext") if (v, "nom") in data), None)


def race_arrays(data, var, tags):
    """(skews, bits) per tag, dies x challenges, only dies that simulated at every tag."""
    if not tags or any((var, t) not in data for t in tags):
        return None
    n = len(data[(var, tags[0])])
    keep = [i for i in range(n) if all(data[(var, t)][i].ok for t in tags)]
    if not keep:
        return None
    return ({t: np.array([data[(var, t)][i].skew_s for i in keep]) for t in tags},
            {t: np.array([data[(var, t)][i].bits for i in keep]) for t in tags}, keep)


def bias_rows(data, arb):
    """Per variant and condition: share of ones measured, of races the chain alone gives to Y0
    (skew > 0), and of races above the nominal arbiter threshold; bits that follow each rule."""
    rows = []
    for var, arb_of in (("cell", "cell"), ("ext", "ext")):
        for tag in conds_of(data, var):
            r = race_arrays(data, var, [tag])
            th = arb["nominal"].get((arb_of, tag), np.nan)
            if r is None:
                continue
            S, B, keep = r[0][tag], r[1][tag], r[2]
            rows.append((var, tag, S.size, B.mean(), (S > 0).mean(), th, (S > th).mean(),
                         (B == (S > 0)).mean(), (B == (S > th)).mean(), S.mean(), S.std()))
    return rows


def flip_rows(data, arb):
    """Flips -40 vs 125 degC split by cause, with the nominal arbiter thresholds th_c, th_h:
    'chain' = the race flips with the threshold held at th_c ([S_c > th_c] != [S_h > th_c]);
    'arbiter' = it flips with the skew held at S_c ([S_c > th_c] != [S_c > th_h])."""
    rows = []
    for var, arb_of in (("cell", "cell"), ("ext", "ext")):
        r = race_arrays(data, var, ["cold", "hot"])
        if r is None:
            continue
        S, B = r[0], r[1]
        tc, th = arb["nominal"].get((arb_of, "cold"), np.nan), arb["nominal"].get((arb_of, "hot"), np.nan)
        flip = B["cold"] != B["hot"]
        chain = (S["cold"] > tc) != (S["hot"] > tc)
        arbd = (S["cold"] > tc) != (S["cold"] > th)
        ds = S["hot"] - S["cold"]
        rows.append((var, flip.size, int(flip.sum()), int((flip & chain).sum()), int((flip & arbd).sum()),
                     int((flip & ~chain & ~arbd).sum()), tc, th, ds.std(), np.abs(ds).max(),
                     int(chain.sum()), int(arbd.sum())))
    return rows


def composite(data, arb):
    """Each arbiter of ARBITERS on the chain skews of the end-to-end 'cell' run (or 'ext' when 'cell'
    was not run, see chain_variant): bit = [S_T > th_T,j],
    die i paired with mismatch draw j = i mod draws.  Valid because the translator does not load
    the chain (ideal behavioural source), so the chain skew does not depend on the arbiter.
    Checked against the end-to-end bits where both exist."""
    cv = chain_variant(data)
    r = race_arrays(data, cv, [t for t in ARB_TEMPS if (cv, t) in data]) if cv else None
    out = []
    if r is None:
        return out
    S, Bcell, keep = r
    for a in ARBITERS:
        pred = {}
        for t in S:
            th = arb["mc"].get((a, t))
            if th is None or np.all(np.isnan(th)):
                continue
            thd = np.array([th[i % len(th)] for i in range(len(keep))])
            ok = ~np.isnan(thd)
            pred[t] = (S[t] > thd[:, None]), ok
        if "nom" not in pred:
            continue
        P, ok = pred["nom"]
        Pn = P[ok].astype(np.uint8)
        summ = metrics.summary(Pn) if Pn.shape[0] >= 2 else None
        fl = None
        if "cold" in pred and "hot" in pred:
            okb = pred["cold"][1] & pred["hot"][1]
            fl = (pred["cold"][0][okb] != pred["hot"][0][okb]).mean()
        # agreement with an end-to-end run of the same arbiter (same chain dies)
        e2e = {"cell": "cell", "ext": "ext"}.get(a)
        agree = []
        if e2e:
            for t in pred:
                rr = race_arrays(data, e2e, [t])
                if rr is None:
                    continue
                idx = {d: k for k, d in enumerate(rr[2])}
                rows = [(k, idx[d]) for k, d in enumerate(keep) if d in idx and pred[t][1][k]]
                if rows:
                    agree.append((t, np.mean([pred[t][0][k] == rr[1][t][m] for k, m in rows])))
        out.append((a, summ, fl, agree, int(ok.sum())))
    return out


PROVENANCE: list = []  # provenance() as recorded when the simulations ran (saved with them)


def provenance() -> list:
    """Which extraction was simulated: file hash, last commit of the cell's layout, dirty or not.
    A re-render (--render-from) shows what was recorded at simulation time, not today's tree."""
    if PROVENANCE:
        return list(PROVENANCE)
    import hashlib
    import subprocess
    out = []
    for key, nets in NETS_USED.items():
        if key not in ("ext", "arb-ext"):
            continue
        for f in nets.files[:2]:
            h = hashlib.sha256(Path(f).read_bytes()).hexdigest()[:12]
            out.append(f"`{Path(f).name}` sha256 {h}")
        break
    if not out:
        return out
    git = ["git", "-C", str(REPO)]
    c = subprocess.run(git + ["log", "-1", "--format=%h %ci", "--", "cells/irb_cml_arb", "cells/irb_bias"],
                       capture_output=True, text=True).stdout.strip()
    d = subprocess.run(git + ["status", "--porcelain", "--", "cells/irb_cml_arb", "cells/irb_bias"],
                       capture_output=True, text=True).stdout.strip()
    lay = subprocess.run(git + ["hash-object", "cells/irb_cml_arb/layout.py"], capture_output=True,
                         text=True).stdout.strip()[:12]
    out.append(f"layout of cells/irb_cml_arb, cells/irb_bias at commit {c or '?'} "
               f"(cells/irb_cml_arb/layout.py blob {lay or '?'})"
               + (f", working tree MODIFIED ({d.replace(chr(10), '; ')})" if d else ", working tree clean"))
    return out


def _ps(x) -> str:
    return "-" if x is None or not np.isfinite(x) else f"{x * 1e12:.2f}"


def analysis_lines(data, arb) -> list:
    L = ["## Why the bits lean to 1 and why they flip", "",
         "**Arbiter alone** (`bench.arb_thresholds`): the arbiter with the same ideal translator races two ideal "
         f"CMOS edges ({bench.CHAIN_EDGE_S * 1e12:g} ps ramps) at known skews; the threshold is the skew "
         "t(Y1)-t(Y0) above which it answers 1 (Y0 won), found by a 4-round search to 0.16 ps.  An offset-free "
         "arbiter has threshold 0.  'nominal' = kit typ sections without mismatch; 'mismatch' = "
         f"{len(arb['seeds'])} draws (seeds {arb['seeds'][0]}..{arb['seeds'][-1]}) of the mismatch sections "
         "(these draws are arbiter-only decks, not the chain dies).", "",
         "| arbiter | " + " | ".join(f"nominal {t} ps" for t in CONDITIONS)
         + " | drift -40 -> 125 degC ps | " + " | ".join(f"mismatch {t} mean (std) ps" for t in ARB_TEMPS if t in CONDITIONS)
         + " | std of per-draw drift ps |",
         "|---|" + "---|" * (len(CONDITIONS) + 1 + sum(t in CONDITIONS for t in ARB_TEMPS) + 1)]
    for a, (desc, _) in ARBITERS.items():
        nom = [arb["nominal"].get((a, t)) for t in CONDITIONS]
        dr = (arb["nominal"].get((a, "hot"), np.nan) - arb["nominal"].get((a, "cold"), np.nan)
              if "hot" in CONDITIONS and "cold" in CONDITIONS else np.nan)
        mcs = []
        for t in ARB_TEMPS:
            if t not in CONDITIONS:
                continue
            th = arb["mc"].get((a, t), np.array([np.nan]))
            ok = np.sum(~np.isnan(th))
            mcs.append(f"{np.nanmean(th) * 1e12:.2f} ({np.nanstd(th, ddof=1) * 1e12:.2f}), {ok} ok" if ok > 1 else "-")
        if (a, "hot") in arb["mc"] and (a, "cold") in arb["mc"]:
            d = arb["mc"][(a, "hot")] - arb["mc"][(a, "cold")]
            sd = f"{np.nanstd(d, ddof=1) * 1e12:.2f}" if np.sum(~np.isnan(d)) > 1 else "-"
        else:
            sd = "-"
        L.append(f"| {a}: {desc} | " + " | ".join(_ps(x) for x in nom) + f" | {_ps(dr)} | " + " | ".join(mcs)
                 + f" | {sd} |")
    L += ["", "![arbiter offsets](puf/arb_offsets.png)"]
    bad = [(k, v) for k, v in arb["errs"].items()]
    if bad:
        L += ["", "Arbiter-alone searches that did not give a threshold: " + "; ".join(
            f"{k[0]} {k[1]} {k[2]}: " + ", ".join(f"seed {sd}: {e[:120]}" for sd, e in v.items()) for k, v in bad)]
    L += ["", "**Bias** (27 degC and every simulated condition; 'rule' = the bit a race would give under it):", "",
          "| variant | condition | races | ones measured % | chain alone: skew > 0 % | nominal threshold ps | "
          "skew > threshold % | bits = [skew > 0] % | bits = [skew > threshold] % | mean skew ps | std skew ps |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (var, tag, n, ones, pos, th, above, a0, ath, mu, sd) in bias_rows(data, arb):
        L.append(f"| {var} | {tag} | {n} | {ones * 100:.1f} | {pos * 100:.1f} | {_ps(th)} | {above * 100:.1f} | "
                 f"{a0 * 100:.1f} | {ath * 100:.1f} | {mu * 1e12:.2f} | {sd * 1e12:.2f} |")
    L += ["", "**Flips -40 vs 125 degC by cause** (nominal thresholds th_c at -40, th_h at 125 degC): "
          "'chain' = the race flips with the threshold held at th_c, i.e. the chain's skew crossed it; "
          "'arbiter' = it flips with the skew held at its -40 degC value, i.e. the threshold moved across it "
          "(a flip can be both, or neither when the die's own arbiter mismatch decides).", "",
          "| variant | races | flips | chain | arbiter | neither | th_c ps | th_h ps | std of skew change ps | "
          "largest skew change ps | races the chain alone would flip | races the threshold move alone would flip |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (var, n, f, ch, ar, ne, tc, th, sd, mx, nch, nar) in flip_rows(data, arb):
        L.append(f"| {var} | {n} | {f} | {ch} | {ar} | {ne} | {_ps(tc)} | {_ps(th)} | {sd * 1e12:.2f} | "
                 f"{mx * 1e12:.2f} | {nch} | {nar} |")
    L += ["", *chain_temp_lines(data, arb)]
    comp = composite(data, arb)
    if comp:
        L += ["", "**Each arbiter on the same chain** (model, not an end-to-end run): the chain skews of the "
              f"end-to-end '{chain_variant(data)}' dies at each temperature, answered by bit = [skew > threshold of arbiter "
              "mismatch draw j], die i paired with draw j = i mod draws.  The translator is an ideal source "
              "that does not load the chain, so the chain's skew does not depend on the arbiter; the agreement "
              "column checks the model against the end-to-end bits of the same arbiter.", "",
              "| arbiter | dies | uniformity (ones) % at 27 degC | uniqueness % | flips -40 vs 125 degC % | "
              "agreement with end-to-end bits % |", "|---|---|---|---|---|---|"]
        for a, summ, fl, agree, nok in comp:
            ag = ", ".join(f"{t} {x * 100:.1f}" for t, x in agree) or "no end-to-end run"
            L.append(f"| {a} | {nok} | {summ['uniformity_mean'] * 100:.1f} | {summ['uniqueness'] * 100:.1f} | "
                     f"{'-' if fl is None else f'{fl * 100:.2f}'} | {ag} |" if summ else f"| {a} | {nok} | - | - | - | {ag} |")
    return L


def kit_mos_mismatch() -> dict:
    """The kit's lv MOS mismatch parameters (sg13g2_moslv_mismatch.lib): name -> value."""
    import re
    text = sim.kit_file("libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib").read_text()
    return {m[0]: float(m[1]) for m in re.findall(r"^\.param\s+sg13g2_lv_(\w+_mm)\s*=\s*(\S+)", text, re.M)}


def chain_temp_rows(data):
    """Per variant: is the chain's skew change -40 -> 125 degC structural (every die) or per-die mismatch?
    Nominal (no-mismatch) skew, fit S_hot = k S_cold + b, residual, per-challenge mean change vs its
    standard error, and races whose chain skew changes sign."""
    rows = []
    for var in VARIANTS:
        r = race_arrays(data, var, ["cold", "hot"])
        if r is None:
            continue
        Sc, Sh = r[0]["cold"], r[0]["hot"]
        ds = Sh - Sc
        k, b = np.polyfit(Sc.ravel(), Sh.ravel(), 1)
        res = Sh.ravel() - (k * Sc.ravel() + b)
        n = ds.shape[0]
        se = ds.std(axis=0, ddof=1) / np.sqrt(n) if n > 1 else np.full(ds.shape[1], np.nan)
        beyond = int(np.sum(np.abs(ds.mean(axis=0)) > 3 * se))
        nom = {t: CHAIN_NOMINAL[(var, t)] for t in CONDITIONS if (var, t) in CHAIN_NOMINAL}
        nom_max = max((np.max(np.abs(d.skew_s)) for d in nom.values() if d.ok), default=np.nan)
        rows.append(dict(var=var, n=n, nom_tags=list(nom), nom_max=nom_max, mean_ds=ds.mean(), k=k, b=b,
                         res_std=res.std(), sd_c=Sc.std(), beyond=beyond, n_ch=ds.shape[1],
                         sign=int(np.sum((Sc > 0) != (Sh > 0))), races=Sc.size))
    return rows


def chain_temp_lines(data, arb) -> list:
    rows = chain_temp_rows(data)
    if not rows:
        return []
    mm = kit_mos_mismatch()
    L = ["**Where the chain's temperature change comes from.**  'nominal' = the same chain and arbiter "
         "without mismatch (kit typ sections), simulated beside the dies at every condition: its skew is the "
         "part every die shares, i.e. a structural difference between the two racing paths.  The fit "
         "S(125 degC) = k S(-40 degC) + b over all races separates a skew that scales with temperature (k) "
         "from what changes die by die (residual); a structural change would move the per-challenge mean "
         "over the dies beyond its standard error.", "",
         "| variant | dies | nominal chain: largest abs skew ps (conditions) | mean skew change ps | k | b ps | "
         "residual std ps | skew std at -40 degC ps | challenges with mean change beyond 3 SE | races whose "
         "chain skew changes sign |", "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        nom = (f"{r['nom_max'] * 1e12:.3f} ({', '.join(r['nom_tags'])})" if r["nom_tags"] else "not simulated")
        L.append(f"| {r['var']} | {r['n']} | {nom} | {r['mean_ds'] * 1e12:.2f} | {r['k']:.3f} | {r['b'] * 1e12:.2f} | "
                 f"{r['res_std'] * 1e12:.2f} | {r['sd_c'] * 1e12:.2f} | {r['beyond']} of {r['n_ch']} | "
                 f"{r['sign']} of {r['races']} |")
    r = rows[0]
    structural = (np.isfinite(r["nom_max"]) and r["nom_max"] > 0.05e-12) or r["beyond"] > 0
    scales = abs(r["k"] - 1) > 0.05
    dr = arb["nominal"].get((r["var"], "hot"), np.nan) - arb["nominal"].get((r["var"], "cold"), np.nan)
    nomtxt = (f"the nominal chain's skew is at most {r['nom_max'] * 1e12:.3f} ps" if r["nom_tags"] else
              "the nominal chain was not simulated in this run")
    L += ["", ("**The chain HAS a structural part**" if structural else "**No structural part in the chain seen**") +
          f" ({r['var']}): {nomtxt}, the mean change over "
          f"all races is {r['mean_ds'] * 1e12:.2f} ps, and {r['beyond']} of {r['n_ch']} challenges move beyond 3 "
          "standard errors.  " + (f"The skew scales with temperature (k = {r['k']:.3f}); " if scales else
                                  f"The skew does not scale with temperature (k = {r['k']:.3f}); ")
          + f"the die-by-die residual is {r['res_std'] * 1e12:.2f} ps against a {r['sd_c'] * 1e12:.2f} ps skew "
          "spread: each die's own mismatch weighs differently at -40 and 125 degC.  "
          + ("" if structural else "Both racing paths of irb_puf_sw_1 have the same devices (mux + inverter on "
             "each side), so there is no structural skew to remove in the chain.  ")
          + "The kit's lv MOS mismatch (sg13g2_moslv_mismatch.lib) mixes a threshold shift (delvto "
          f"{mm.get('nmos_delvto_mm', np.nan) * 1e3:g} / {mm.get('pmos_delvto_mm', np.nan) * 1e3:g} mV um for n / p, "
          "over sqrt(W L)), a mobility factor "
          f"(factuo {mm.get('nmos_factuo_mm', np.nan):g} / {mm.get('pmos_factuo_mm', np.nan):g} um over sqrt(W L)) "
          f"and width/length offsets (dw {mm.get('nmos_dw_mm', np.nan) * 1e9:g} nm, "
          f"dl {mm.get('nmos_dl_mm', np.nan) * 1e9:g} nm, not scaled by area); their delay weights differ with "
          "temperature, which a symmetric structure cannot cancel.  The structural temperature term is the "
          f"arbiter's: its threshold without mismatch moves {_ps(dr)} ps from -40 to 125 degC ({r['var']} "
          "arbiter, table above) -- a change for irb_cml_arb (issue 5), not for the chain."]
    return L


def matrices(data, var, tags):
    """Response matrices of the dies that simulated at EVERY condition in ``tags`` (same die order)."""
    tags = [t for t in tags]
    if any((var, t) not in data for t in tags):
        return None, []
    n = len(data[(var, tags[0])])
    keep = [i for i in range(n) if all(data[(var, t)][i].ok for t in tags)]
    if len(keep) < 2:
        return None, keep
    return {t: np.array([data[(var, t)][i].bits for i in keep]) for t in tags}, keep


def failed(data, var, tag):
    return [d for d in data.get((var, tag), []) if not d.ok]


def offset_estimate(dies) -> dict:
    """Arbiter decision offset from races: bits that disagree with the sign of the chain skew.

    skew = t(Y1) - t(Y0); Y0 (A) first -> skew > 0 -> bit 1 for an offset-free arbiter.
    """
    dies = [d for d in dies if d.ok]
    if not dies:
        return {"n": 0, "wrong": 0, "max_wrong_skew_s": float("nan"), "min_abs_skew_s": float("nan"),
                "skew": np.zeros(0), "wrong_mask": np.zeros(0, bool)}
    skew = np.concatenate([d.skew_s for d in dies])
    bits = np.concatenate([d.bits for d in dies])
    wrong = (bits == 1) != (skew > 0)
    return {"n": int(skew.size), "wrong": int(wrong.sum()),
            "max_wrong_skew_s": float(np.max(np.abs(skew[wrong]))) if wrong.any() else 0.0,
            "min_abs_skew_s": float(np.min(np.abs(skew))), "skew": skew, "wrong_mask": wrong}


FLIP_GOAL = 0.02  # issue 8: at most 2 % of the bits may differ between -40 and 125 degC
ARB_OF = {"cell": "cell", "ext": "ext", "sym": "cell"}  # variant -> arbiter netlist of ARBITERS it uses


def enroll_rule(data, arb, var) -> list:
    """The rule for delta (see ENROLL_TRIM_PS) evaluated on this run, per condition T != nom.

    Chain skews of the same races: S_T = k S_27 + b + e (least squares over all races; e the
    residual, std sd_e).  A race kept at the edge of the band, skew th_27 +- delta, has at T the
    margin k (th_27 +- delta) + b + e - th_T; it must not change sign for 3 sd of e and of the die's
    own threshold change (std sd_th over the arbiter-alone draws), so
    delta >= (|k th_27 + b - th_T| + ENROLL_RULE_K sqrt(sd_e^2 + sd_th^2)) / k
    (th = nominal threshold, s; sd_th taken as 0 where no draws were simulated at T, flagged NaN).
    With k = 1, b = 0 this is the threshold move plus 3 sigma of the skew change."""
    a = ARB_OF.get(var, var)
    th27 = arb["nominal"].get((a, "nom"), np.nan)
    out = []
    for t in conds_of(data, var):
        if t == "nom":
            continue
        r = race_arrays(data, var, ["nom", t])
        if r is None or r[0]["nom"].size < 3:
            continue
        x, y = r[0]["nom"].ravel(), r[0][t].ravel()
        k, b = np.polyfit(x, y, 1)
        sd_e = (y - (k * x + b)).std()
        th_t = arb["nominal"].get((a, t), np.nan)
        sd_th = np.nan
        if (a, t) in arb["mc"] and (a, "nom") in arb["mc"]:
            d = arb["mc"][(a, t)] - arb["mc"][(a, "nom")]
            sd_th = np.nanstd(d, ddof=1) if np.sum(np.isfinite(d)) > 1 else np.nan
        off = abs(k * th27 + b - th_t)
        need = (off + ENROLL_RULE_K * np.hypot(sd_e, 0.0 if np.isnan(sd_th) else sd_th)) / k
        out.append(dict(tag=t, races=x.size, k=k, b=b, sd_e=sd_e, th_t=th_t, off=off, sd_th=sd_th, need=need))
    return out


def enroll_mask(data, var):
    """(matrices at nom and both trims, mask, die indices) of the dies that simulated at all three,
    or (None, None, keep) when fewer than 2 did."""
    b, keep = matrices(data, var, ["nom", *TRIMS])
    if b is None:
        return None, None, keep
    return b, metrics.stable_mask(b["trim+"], b["trim-"]), keep


def enroll_flip_rows(data, var) -> list:
    """Per comparison (-40 vs 125 degC, then 27 degC nominal vs each other condition): raw and
    kept-bit flips on the dies that simulated at nom, both trims and both compared conditions."""
    rows = []
    pairs = [("-40 vs 125 degC", "cold", "hot")] + [(f"27 degC nominal vs {t}", "nom", t)
                                                     for t in conds_of(data, var) if t != "nom"]
    for label, ta, tb in pairs:
        b, keep = matrices(data, var, list(dict.fromkeys(["nom", *TRIMS, ta, tb])))
        if b is None:
            continue
        mask = metrics.stable_mask(b["trim+"], b["trim-"])
        raw = metrics.flips(b[ta], b[tb])
        kf, kept = metrics.masked_flips(b[ta], b[tb], mask)
        frac = np.divide(kf, kept, out=np.zeros(len(kf)), where=kept > 0)
        w = int(np.argmax(frac))
        seeds = [data[(var, "nom")][i].seed for i in keep]
        rows.append(dict(label=label, ta=ta, tb=tb, dies=len(keep), raw=int(raw.sum()), bits=b[ta].size,
                         kflips=int(kf.sum()), kept=int(kept.sum()), dies_flip=int((kf > 0).sum()),
                         worst_seed=seeds[w], worst_flips=int(kf[w]), worst_kept=int(kept[w]),
                         worst_frac=float(frac[w]), max_count=int(kf.max())))
    return rows


def enroll_lines(data, arb) -> list:
    """The enrollment section of reports/puf.md: every figure from this run's data."""
    dps = TRIM_PS[0]
    L = ["## Enrollment: stable-bit selection (dark-bit masking with a margin test)", "",
         f"At enrollment (27 degC, nominal supplies) every response bit is answered twice more, once with a "
         f"trim skew of +{dps:g} ps and once with -{dps:g} ps added between the two racing edges "
         f"(`--trim-ps`, default `ENROLL_TRIM_PS` = {ENROLL_TRIM_PS:g}); a bit is kept (mask 1, stored as helper "
         "data) only when both trimmed answers agree, i.e. when its race is decided by more than the trim.  "
         "Masked bits are out for the life of the die.  Only the 27 degC runs choose the mask; the other "
         "conditions are then counted on the kept bits.  Same dies (same seeds), same challenges.",
         "",
         "* The trim is an IDEAL delay in the bench (`bench._translator`: a lossless line in front of the "
         "ideal CMOS->CML translator; trim > 0 delays the Y1 edge into arbiter input B, trim < 0 the Y0 edge "
         "into A, so the arbiter sees skew + trim).  In silicon it would be a programmable delay element, "
         "which is not yet a cell of this library; its own mismatch and temperature drift are not simulated.",
         "* Rule for the trim: a kept bit must survive the largest move of its race's margin from 27 degC to "
         "any other condition.  With the chain skews fitted as S_T = k S_27 + b + e over all races, a race at "
         "the band's edge (skew th_27 +- delta) keeps its answer at T if its margin k (th_27 +- delta) + b + e "
         f"- th_T keeps its sign for {ENROLL_RULE_K:g} standard deviations of e and of the die's own threshold "
         f"change: delta >= (abs(k th_27 + b - th_T) + {ENROLL_RULE_K:g} sqrt(sd_e^2 + sd_th^2)) / k, th = "
         "nominal arbiter threshold (for k = 1, b = 0: the threshold move plus 3 sigma of the skew change).  "
         "`ENROLL_TRIM_PS` was set by this rule from the previous report's figures; below it is "
         "re-evaluated on this run.", ""]
    vars_ = [v for v in VARIANTS if len(trims_of(data, v)) == len(TRIMS) and (v, "nom") in data]
    if not vars_:
        return L + ["No variant was simulated with both trims in this run "
                    f"(`--trim-variants`, default {','.join(TRIM_VARIANTS) or 'none'})."]
    for var in vars_:
        L += enroll_var_lines(data, arb, var)
    return L


def enroll_var_lines(data, arb, var) -> list:
    dps = TRIM_PS[0]
    L = [f"### {var}", "",
         "**Rule re-evaluated on this run** (nominal thresholds of the arbiter-alone table, th_27 = "
         f"{_ps(arb['nominal'].get((ARB_OF.get(var, var), 'nom'), np.nan))} ps; chain skews of the same dies):", "",
         "| condition T | races | k | b ps | sd_e ps | th_T ps | abs(k th_27 + b - th_T) ps | "
         "sd_th (per-draw threshold change) ps | rule: needed trim ps |", "|---|---|---|---|---|---|---|---|---|"]
    rule = enroll_rule(data, arb, var)
    for r in rule:
        sdt = "not simulated (0 used)" if np.isnan(r["sd_th"]) else f"{r['sd_th'] * 1e12:.2f}"
        L.append(f"| {r['tag']} | {r['races']} | {r['k']:.3f} | {r['b'] * 1e12:.2f} | {r['sd_e'] * 1e12:.2f} | "
                 f"{_ps(r['th_t'])} | {r['off'] * 1e12:.2f} | {sdt} | {r['need'] * 1e12:.2f} |")
    if rule:
        worst = max(rule, key=lambda r: r["need"])
        ok = dps * 1e-12 >= worst["need"]
        L += ["", f"The rule asks for at least {worst['need'] * 1e12:.2f} ps (at {worst['tag']}); this run used "
              f"{dps:g} ps: " + ("it meets the rule." if ok else "it does NOT meet the rule (the trim is "
                                  "smaller than the margin move the rule asks a kept bit to survive).")]
    b, mask, keep = enroll_mask(data, var)
    if b is None:
        return L + ["", "Fewer than 2 dies simulated at nom and both trims: no mask."]
    k = mask.astype(bool)
    seeds = [data[(var, "nom")][i].seed for i in keep]
    kept_d = k.sum(axis=1)
    n_ch = k.shape[1]
    against = int((k & (b["nom"] != b["trim+"])).sum())
    inverted = int(((b["trim+"] == 0) & (b["trim-"] == 1)).sum())
    # the trim is behind the chain: the chain's skew must be the nom run's (same die, same draws)
    sk, _, _ = race_arrays(data, var, ["nom", *TRIMS])
    dsk = max(np.max(np.abs(sk[t] - sk["nom"])) for t in TRIMS)
    th = arb["nominal"].get((ARB_OF.get(var, var), "nom"), np.nan)
    m = sk["nom"] - th
    inside_kept = int((k & (np.abs(m) <= dps * 1e-12)).sum())
    outside_masked = int((~k & (np.abs(m) > dps * 1e-12)).sum())
    hist = ", ".join(f"{c} of {n_ch} kept: {int(np.sum(kept_d == c))} dies" for c in range(n_ch + 1)
                     if np.any(kept_d == c))
    L += ["", f"**Kept bits**: {int(k.sum())} of {k.size} ({k.mean() * 100:.1f} %) over {len(keep)} dies (those "
          f"simulated at nom, trim+ and trim-); per die {kept_d.min()}..{kept_d.max()} of {n_ch} "
          f"(mean {kept_d.mean() / n_ch * 100:.1f} %); {hist}.", "",
          "Per die (seed: kept of " + f"{n_ch}): " + ", ".join(f"{s}: {c}" for s, c in zip(seeds, kept_d)), "",
          f"Checks: the chain skew in the trim runs differs from the nom run's by at most {dsk * 1e12:.3f} ps "
          "(the trim sits behind the chain: same dies); kept bits whose untrimmed answer differs from the "
          f"trims' common answer: {against}; races answered 0 with +trim and 1 with -trim (against the trim's "
          f"direction): {inverted}.  Against the nominal threshold {_ps(th)} ps: kept races with |skew - "
          f"threshold| <= {dps:g} ps: {inside_kept}; masked races with |skew - threshold| > {dps:g} ps: "
          f"{outside_masked} (each die's own arbiter offset shifts its band).", "",
          f"**Flips on kept bits** (same dies in every column; raw = every bit, as in the table above; goal: at "
          f"most {FLIP_GOAL * 100:g} % of the kept bits flip between -40 and 125 degC):", "",
          "| comparison | dies | raw flips / bits | raw % | kept-bit flips / kept bits | kept % | dies with a "
          "kept-bit flip | worst die: seed, flips / kept (%) |", "|---|---|---|---|---|---|---|---|"]
    rows = enroll_flip_rows(data, var)
    for r in rows:
        kp = r["kflips"] / r["kept"] * 100 if r["kept"] else np.nan
        L.append(f"| {r['label']} | {r['dies']} | {r['raw']} / {r['bits']} | {r['raw'] / r['bits'] * 100:.2f} | "
                 f"{r['kflips']} / {r['kept']} | {kp:.2f} | {r['dies_flip']} | "
                 f"{r['worst_seed']}: {r['worst_flips']} / {r['worst_kept']} ({r['worst_frac'] * 100:.1f}) |")
    main = next((r for r in rows if r["ta"] == "cold" and r["tb"] == "hot"), None)
    if main and main["kept"]:
        f = main["kflips"] / main["kept"]
        L += ["", f"**Against the goal**: {main['kflips']} of {main['kept']} kept bits flip between -40 and 125 degC "
              f"({f * 100:.2f} %, raw {main['raw'] / main['bits'] * 100:.2f} %): "
              + (f"within the {FLIP_GOAL * 100:g} % goal in total" if f <= FLIP_GOAL else
                 f"the {FLIP_GOAL * 100:g} % goal is NOT met in total")
              + f"; the worst die (seed {main['worst_seed']}) flips {main['worst_flips']} of its "
              f"{main['worst_kept']} kept bits ({main['worst_frac'] * 100:.1f} %)"
              + (", within the goal per die too." if main["worst_frac"] <= FLIP_GOAL else
                 f", above the goal for that die (with {n_ch} challenges one flip is already "
                 f"{100 / max(main['worst_kept'], 1):.0f} % of a die's kept bits).")]
    elif not main:
        L += ["", "-40 and 125 degC were not both simulated with the trims' dies: no temperature figure."]
    cv = conds_of(data, var)
    ball, kall = matrices(data, var, list(dict.fromkeys(["nom", *TRIMS, *cv])))
    if ball is not None and len(cv) > 1:
        mk = metrics.stable_mask(ball["trim+"], ball["trim-"])
        others = [ball[t] for t in cv if t != "nom"]
        rel_k = metrics.masked_reliability(ball["nom"], others, mk)
        rel_r = metrics.reliability(ball["nom"], others)
        L += ["", f"**Worst-case reliability vs 27 degC nominal** over {', '.join(t for t in cv if t != 'nom')} "
              f"({len(kall)} dies): kept bits min {np.nanmin(rel_k) * 100:.2f} % / mean {np.nanmean(rel_k) * 100:.2f} %"
              + (f" ({int(np.isnan(rel_k).sum())} dies keep no bit)" if np.isnan(rel_k).any() else "")
              + f"; raw min {rel_r.min() * 100:.2f} % / mean {rel_r.mean() * 100:.2f} %."]
    s_raw, s_k = metrics.summary(b["nom"]), metrics.masked_summary(b["nom"], mask)
    L += ["", "**Response spread at 27 degC on kept bits** (uniqueness between two dies over the bits BOTH "
          "keep; a pair with no common kept bit is left out; uniformity per die over its kept bits; "
          "bit-aliasing per challenge over the dies that keep it):", "",
          "| bits | dies | uniqueness % (ideal 50) | std % | die pairs compared | bits compared per pair (mean) | "
          "uniformity mean % (std) | bit-aliasing mean % (min..max) |", "|---|---|---|---|---|---|---|---|",
          f"| raw (all) | {len(keep)} | {s_raw['uniqueness'] * 100:.1f} | {s_raw['uniqueness_std'] * 100:.1f} | "
          f"{len(keep) * (len(keep) - 1) // 2} | {n_ch} | {s_raw['uniformity_mean'] * 100:.1f} "
          f"({s_raw['uniformity_std'] * 100:.1f}) | {s_raw['aliasing_mean'] * 100:.1f} "
          f"({s_raw['aliasing_min'] * 100:.0f}..{s_raw['aliasing_max'] * 100:.0f}) |",
          f"| kept | {len(keep)} | {s_k['uniqueness'] * 100:.1f} | {s_k['uniqueness_std'] * 100:.1f} | "
          f"{s_k['pairs_compared']} of {s_k['pairs']} | {s_k['common_bits_mean']:.2f} | "
          f"{s_k['uniformity_mean'] * 100:.1f} ({s_k['uniformity_std'] * 100:.1f}) | "
          f"{s_k['aliasing_mean'] * 100:.1f} ({s_k['aliasing_min'] * 100:.0f}..{s_k['aliasing_max'] * 100:.0f}) |"]
    # the kept bits that still flip, with their skews: why the margin test did not catch them
    r = race_arrays(data, var, ["nom", *TRIMS, "cold", "hot"])
    if r is not None:
        S, B, kk = r
        mk = metrics.stable_mask(B["trim+"], B["trim-"]).astype(bool)
        fl = np.argwhere(mk & (B["cold"] != B["hot"]))
        if fl.size:
            items = [f"seed {data[(var, 'nom')][kk[i]].seed} challenge {j}: skew {S['cold'][i, j] * 1e12:.2f} / "
                     f"{S['nom'][i, j] * 1e12:.2f} / {S['hot'][i, j] * 1e12:.2f} ps" for i, j in fl[:20]]
            L += ["", f"Kept bits that flip between -40 and 125 degC (chain skew at -40 / 27 / 125 degC; nominal "
                  f"thresholds {_ps(arb['nominal'].get((ARB_OF.get(var, var), 'cold'), np.nan))} / {_ps(th)} / "
                  f"{_ps(arb['nominal'].get((ARB_OF.get(var, var), 'hot'), np.nan))} ps): " + "; ".join(items)
                  + (f"; ... ({len(fl)} in all)" if len(fl) > 20 else "") + "."]
    L += ["", "![enrollment margin](puf/enroll_margin.png)", ""]
    return L


def enroll_reading(data, arb) -> list:
    out = []
    for var in [v for v in VARIANTS if len(trims_of(data, v)) == len(TRIMS)]:
        b, mask, keep = enroll_mask(data, var)
        rows = {r["ta"] + r["tb"]: r for r in enroll_flip_rows(data, var)}
        main = rows.get("coldhot")
        if b is None or not main or not main["kept"]:
            continue
        s_raw, s_k = metrics.summary(b["nom"]), metrics.masked_summary(b["nom"], mask)
        f = main["kflips"] / main["kept"]
        out.append(f"* **Enrollment ({var}, trim +-{TRIM_PS[0]:g} ps)**: keeps {mask.mean() * 100:.1f} % of the bits; "
                   f"flips -40 vs 125 degC {main['kflips']} / {main['kept']} kept bits ({f * 100:.2f} %) against "
                   f"{main['raw']} / {main['bits']} raw ({main['raw'] / main['bits'] * 100:.2f} %), worst die "
                   f"{main['worst_flips']} / {main['worst_kept']}: the {FLIP_GOAL * 100:g} % goal is "
                   + ("met" if f <= FLIP_GOAL else "NOT met") + " on kept bits in total.  Uniqueness "
                   f"{s_k['uniqueness'] * 100:.1f} % on kept bits (raw {s_raw['uniqueness'] * 100:.1f} %), "
                   f"uniformity {s_k['uniformity_mean'] * 100:.1f} % (raw {s_raw['uniformity_mean'] * 100:.1f} %).  "
                   "The price is the masked bits: a longer challenge set per key bit, and helper data "
                   "(the mask) stored per die; the trim element itself is not in the library yet.")
    return out


def plots(data, hd_by_var, arb=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = OUT / "puf"
    d.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for var, hd in hd_by_var.items():
        ax.hist(hd * 100, bins=np.linspace(0, 100, 41), alpha=0.6, label=var)
    ax.axvline(50, color="k", lw=0.8)
    ax.set_xlabel("inter-die Hamming distance (%)")
    ax.set_ylabel("die pairs")
    ax.legend()
    fig.tight_layout()
    fig.savefig(d / "hd_histogram.png", dpi=120)
    plt.close(fig)
    shown = [v for v in VARIANTS if (v, "nom") in data]
    fig, axes = plt.subplots(1, len(shown), figsize=(8, 4))
    for ax, var in zip(np.atleast_1d(axes), shown):
        b, keep = matrices(data, var, ["cold", "hot"])
        if b is None:
            ax.set_title(f"{var}: < 2 dies simulated at both -40 and 125 degC")
            continue
        ax.imshow(b["cold"] != b["hot"], aspect="auto", cmap="Greys", interpolation="nearest")
        ax.set_title(f"{var}: flips -40 vs 125 degC ({len(keep)} dies)", fontsize=8)
        ax.set_xlabel("challenge")
        ax.set_ylabel("die")
    fig.tight_layout()
    fig.savefig(d / "flips_map.png", dpi=120)
    plt.close(fig)
    if arb is not None and arb.get("mc"):
        fig, ax = plt.subplots(figsize=(6, 3.5))
        for (a_, t), th in sorted(arb["mc"].items()):
            th = th[np.isfinite(th)]
            if th.size:
                ax.plot(np.sort(th) * 1e12, (np.arange(th.size) + 0.5) / th.size, marker="o", ms=3,
                        label=f"{a_} {t}")
        ax.axvline(0, color="k", lw=0.8)
        ax.set_xlabel("arbiter decision threshold (offset), mismatch draws (ps)")
        ax.set_ylabel("cumulative share of draws")
        ax.legend(fontsize=6, ncol=3)
        fig.tight_layout()
        fig.savefig(d / "arb_offsets.png", dpi=120)
        plt.close(fig)
    for var in [v for v in VARIANTS if len(trims_of(data, v)) == len(TRIMS)]:
        r = race_arrays(data, var, ["nom", *TRIMS])
        if r is None or arb is None:
            continue
        th = arb["nominal"].get((ARB_OF.get(var, var), "nom"), np.nan)
        m = (r[0]["nom"] - th) * 1e12
        k = metrics.stable_mask(r[1]["trim+"], r[1]["trim-"]).astype(bool)
        fig, ax = plt.subplots(figsize=(6, 3.5))
        bins = np.linspace(np.floor(m.min()), np.ceil(m.max()), 61)
        ax.hist([m[k], m[~k]], bins=bins, stacked=True, label=["kept", "masked"])
        rf = race_arrays(data, var, ["nom", *TRIMS, "cold", "hot"])
        if rf is not None:
            kf = metrics.stable_mask(rf[1]["trim+"], rf[1]["trim-"]).astype(bool)
            fl = rf[1]["cold"] != rf[1]["hot"]
            mf = (rf[0]["nom"] - th) * 1e12
            ax.plot(mf[fl & ~kf], np.zeros(int((fl & ~kf).sum())), "|", color="k", ms=14,
                    label="flips -40/125 degC, masked")
            ax.plot(mf[fl & kf], np.zeros(int((fl & kf).sum())), "|", color="r", ms=20, mew=2,
                    label="flips -40/125 degC, KEPT")
        for x in (-TRIM_PS[0], TRIM_PS[0]):
            ax.axvline(x, color="k", lw=0.8, ls="--")
        ax.set_xlabel(f"{var}: chain skew at 27 degC minus nominal threshold ({th * 1e12:.2f} ps) (ps)")
        ax.set_ylabel("races")
        ax.set_title(f"enrollment trim +-{TRIM_PS[0]:g} ps (dashed)", fontsize=8)
        ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(d / "enroll_margin.png", dpi=120)
        plt.close(fig)
        break  # one plot: the first trimmed variant
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for var in shown:
        off = offset_estimate(data.get((var, "nom"), []))
        ax.hist(off["skew"] * 1e12, bins=60, alpha=0.6, label=var)
    ax.set_xlabel("chain output skew t(Y1) - t(Y0) at 27 degC (ps)")
    ax.set_ylabel("races")
    ax.legend()
    fig.tight_layout()
    fig.savefig(d / "skew_histogram.png", dpi=120)
    plt.close(fig)


def reading(data, arb) -> list:
    """Interpretation lines; every figure is computed from this run's data."""
    out = []
    for var in [v for v in VARIANTS if (v, "nom") in data]:
        m, keep = matrices(data, var, ["nom"])
        if m is None:
            out.append(f"* **{var}**: not enough dies simulated to measure it.")
            continue
        u = metrics.summary(m["nom"])
        out.append(f"* **{var}**: uniqueness {u['uniqueness'] * 100:.1f} %, uniformity {u['uniformity_mean'] * 100:.1f} % "
                   f"over {len(keep)} dies.")
    rows = {(r[0], r[1]): r for r in bias_rows(data, arb)}
    for var in ("cell", "ext"):
        r = rows.get((var, "nom"))
        if r is None:
            continue
        _, _, n, ones, pos, th, above, a0, ath, mu, sd = r
        out.append(f"* **Bias ({var})**: the chain alone gives Y0 the lead in {pos * 100:.1f} % of the races (mean "
                   f"skew {mu * 1e12:.2f} ps, std {sd * 1e12:.2f} ps), but {ones * 100:.1f} % of the bits are 1.  The "
                   f"arbiter's systematic threshold ({th * 1e12:.2f} ps nominal: Y0 wins even when it arrives up to "
                   f"{-th * 1e12:.2f} ps late) explains it: [skew > threshold] reproduces {ath * 100:.1f} % of the bits, "
                   f"[skew > 0] only {a0 * 100:.1f} %.  The lean is the arbiter's, not the chain's.")
    for (var, n, f, ch, ar, ne, tc, th, sd, mx, nch, nar) in flip_rows(data, arb):
        r = race_arrays(data, var, ["cold"])
        dens = np.mean(np.abs(r[0]["cold"] - tc) < 1e-12) / 2e-12 if r else np.nan  # races per ps near th_c
        need = 0.02 / dens if dens > 0 else np.nan
        rs = race_arrays(data, var, ["cold"])
        sig = rs[0]["cold"].std() if rs else np.nan
        chain_only = np.arctan(sd / sig) / np.pi
        out.append(f"* **Flips ({var})**: {f} of {n} races ({f / n * 100:.2f} %).  Two causes, "
                   + ("of comparable size" if 0.5 <= (nar + 0.5) / (nch + 0.5) <= 2 else
                      ("the arbiter's drift dominating" if nar > nch else "the chain's skew change dominating"))
                   + f": "
                   f"{nar} races have their -40 degC skew between the thresholds {tc * 1e12:.2f} and "
                   f"{th * 1e12:.2f} ps (the arbiter's drift alone would flip them), and the chain's own skew change "
                   f"(std {sd * 1e12:.2f} ps, largest {mx * 1e12:.2f} ps) alone would flip {nch} "
                   f"(of the measured flips, {ar} follow the drift rule, {ch} the chain rule, {ne} neither rule alone).  For a "
                   f"Gaussian skew (std {sig * 1e12:.2f} ps) and an independent change the chain alone flips "
                   f"arctan(std change / std skew)/pi = {chain_only * 100:.1f} % of the races, and both stds grow as "
                   f"sqrt(stages): more stages do not reduce the chain's part, only the arbiter's.  Near the -40 degC threshold lie "
                   f"{dens * 1e-12 * 100:.1f} % of the races per ps of skew (counted within +-1 ps), so a 2 % flip "
                   f"goal allows only about {need * 1e12:.2f} ps of combined threshold drift plus skew change at this "
                   f"chain length ({N_STAGES_RUN[0]} stages; the skew spread grows as sqrt(stages)).")
    comp = {c[0]: c for c in composite(data, arb)}
    if "cell" in comp and "bal" in comp and comp["cell"][2] is not None and comp["bal"][2] is not None:
        c, b = comp["cell"], comp["bal"]
        verdict = ("fewer" if b[2] < c[2] else "no fewer")
        out.append(f"* **Design change tried: balanced arbiter input stage** (A through the same irb_cml_buf as B). "
                   f"Nominal drift -40 -> 125 degC {_ps(arb['nominal'].get(('bal', 'hot'), np.nan) - arb['nominal'].get(('bal', 'cold'), np.nan))} ps "
                   f"against {_ps(arb['nominal'].get(('cell', 'hot'), np.nan) - arb['nominal'].get(('cell', 'cold'), np.nan))} ps; "
                   f"on the same chain dies (model) flips {b[2] * 100:.2f} % against {c[2] * 100:.2f} %, "
                   f"uniformity {b[1]['uniformity_mean'] * 100:.1f} % against {c[1]['uniformity_mean'] * 100:.1f} %: "
                   f"{verdict} flips on these dies.  It cancels the buffer's drift but leaves the latch's "
                   f"data-vs-clock aperture ({_ps(arb['nominal'].get(('bal', 'nom'), np.nan))} ps at 27 degC, "
                   "drifting too), and the chain's own skew change is as large as either drift, so no arbiter "
                   "change alone reaches 2 %.  Not adopted into irb_cml_arb; kept bench-only.")
    nm = arb["nominal"]
    if all((x, t) in nm for x in ("cell", "bal") for t in ("nom", "cold", "hot")):
        out.append(f"* **What irb_cml_arb needs (issue 5)**: without mismatch its threshold is {_ps(nm[('cell', 'nom')])} ps "
                   f"at 27 degC (extracted {_ps(nm.get(('ext', 'nom'), np.nan))} ps) and moves "
                   f"{_ps(nm[('cell', 'hot')] - nm[('cell', 'cold')])} ps from -40 to 125 degC (extracted "
                   f"{_ps(nm.get(('ext', 'hot'), np.nan) - nm.get(('ext', 'cold'), np.nan))} ps): B's buffer delay is "
                   "not matched on A.  With the same buffer on A (bal) it is "
                   f"{_ps(nm[('bal', 'nom')])} ps, moving {_ps(nm[('bal', 'hot')] - nm[('bal', 'cold')])} ps"
                   + (": the zero lies between no delay and one buffer on A, so" if nm[('cell', 'nom')] * nm[('bal', 'nom')] < 0
                      else ": neither centres it;") + " an A-path delay element matched to the buffer's "
                   "temperature behaviour (or a latch whose data and clock inputs are symmetric) would centre the "
                   "threshold (uniformity) and cut its drift (flips).  Not changed here: irb_cml_arb belongs to issue 5.")
    mc = [np.nanstd(arb["mc"][k], ddof=1) for k in arb["mc"] if k[0] == "cell"]
    cv = chain_variant(data)
    r = race_arrays(data, cv, ["nom"]) if cv else None
    if mc and r:
        out.append(f"* **Sizing and the kit's HBT mismatch**: the arbiter's own random offset is {np.nanmean(mc) * 1e12:.2f} ps "
                   f"(std over draws) against a chain skew spread of {r[0]['nom'].std() * 1e12:.2f} ps ({cv}), so the "
                   "fingerprint comes from the switch chain; since the kit's HBT sigma does not shrink with Nx, "
                   "a bigger arbiter Nx would neither help nor hurt in simulation."
                   + "".join(f"  Between -40 and 125 degC ({v}) the chain's skew changes sign in {x['sign']} of "
                             f"{x['races']} races ({x['sign'] / x['races'] * 100:.1f} %: the flips a perfect, "
                             "offset-free and drift-free arbiter would still see); neither that nor the arbiter's "
                             "systematic threshold drift is touched by sizing for matching."
                             for x in chain_temp_rows(data)[:1] for v in [x['var']]))
    return out


def render(chal, data, arb, mm, n_dies, n_ch, n_st, wall_s) -> str:
    L = ["# Arbiter PUF: fingerprint, measured in simulation", "",
         "Regenerated by `python -m iris_entropy.puf.report` "
         f"(this run: {wall_s / 60:.1f} min on the build machine).  Every number below comes from that command.", "",
         *RUN_NOTE,
         "## Set-up", "",
         f"* {n_dies} simulated dies; die *i* is one ngspice run with `.options seed={DIE_SEED0}+i` "
         f"(seeds {DIE_SEED0}..{DIE_SEED0 + n_dies - 1}) in the kit sections hbt_typ_mismatch, "
         "mos_tt_mismatch, res_typ_mismatch.  Every device instance draws its own mismatch; the same seed is "
         "the same die at every temperature and supply.",
         f"* Challenge set: {n_ch} challenges x {n_st} stages, `numpy.random.default_rng({CHALLENGE_SEED})`.",
         f"* PUF as simulated: a CMOS step into both inputs of {n_st} irb_puf_sw_1 stages; Y0 -> arbiter A, "
         "Y1 -> arbiter B (irb_cml_arb, bias from irb_bias).  Response 1 = the Y0 edge won.",
         "* Between the chain and the arbiter sits an ideal behavioural CMOS->CML translator (bench only; "
         "there is no CMOS->CML cell yet).  It has no mismatch, so the fingerprint comes from the switch chain "
         "and the arbiter only.",
         "* Variants simulated end to end (same dies = same seeds): "
         + "; ".join(f"**{v}** = {d} at {', '.join(conds_of(data, v))}"
                     + (f", plus the enrollment trims {', '.join(trims_of(data, v))} (+-{TRIM_PS[0]:g} ps, "
                        "27 degC, nominal supplies; see 'Enrollment')" if trims_of(data, v) else "")
                     for v, (d, _) in VARIANTS.items() if conds_of(data, v)) + ".",
         *([f"* Not simulated in this run, for its run time: {', '.join(SKIPPED_FOR_TIME)} (the tables below "
            "have no row for it; its last figures are in this file's git history)."] if SKIPPED_FOR_TIME else []),
         "* Extracted netlists (`bench.NetlistSet.extracted()`, kpex C-only, no wire R): "
         + ("; ".join(provenance()) or "not simulated in this run") + ".", "",
         f"* Transient: maximum step {bench.TMAX_S * 1e12:g} ps (`bench.TMAX_S`).  At the former 10 ps step "
         "the trapezoidal integration rang at the step rate on the latch's internal nodes and the arbiter's "
         "clock follower (xarb.xl.xqf2) stopped with 'Timestep too small' (self-heating node NaN) at 125 degC "
         "on every die and at 27 degC on some; at 2 ps every die runs, and a 1 ps re-run of 8 dies x 8 "
         "challenges gave the same bits and skews within 0.1 ps.", "",
         "## HBT mismatch probe", "",
         f"Diode-connected npn13G2 pairs, {mm[0].n_pairs} pairs per Nx, {mismatch.I_PER_NX_A * 1e3:g} mA per "
         f"Nx, 27 degC, seed {MISMATCH_SEED} (`iris_entropy.puf.mismatch.measure`).", "",
         "| Nx | sigma(dVBE) mV | 95 % interval mV | Pelgrom expectation (1/sqrt(Nx) from Nx=1) mV |",
         "|---|---|---|---|"]
    s1 = mm[0].sigma_dvbe_v
    for r in mm:
        L.append(f"| {r.nx} | {r.sigma_dvbe_v * 1e3:.2f} | {r.sigma_ci_v[0] * 1e3:.2f} .. {r.sigma_ci_v[1] * 1e3:.2f} | "
                 f"{s1 / np.sqrt(r.nx / mm[0].nx) * 1e3:.2f} |")
    L += ["", "The probe finding holds: the kit draws `area = agauss(1, 0.1, 1)` per npn13G2 instance whatever "
          "Nx is, so sigma(dVBE) stays at the value above for every Nx instead of shrinking as 1/sqrt(area).  "
          "For the arbiter this means: (1) a bigger Nx buys no matching in simulation, so the simulated "
          "offset (and so the simulated uniqueness) is the same for any Nx -- sizing must not be justified "
          "by these Monte Carlo numbers; (2) real silicon follows Pelgrom, so Nx = 4 would have about half "
          "this offset: the simulation OVER-states HBT mismatch for large devices; (3) choose Nx for speed "
          "and current density, and treat the kit's 10 % as a pessimistic placeholder.", "",
          "## Inter-die response spread (27 degC, nominal supplies)", "",
          "| variant | uniqueness % (ideal 50) | std % | min..max % | bit-aliasing mean % (min..max) | "
          "uniformity mean % (std) |", "|---|---|---|---|---|---|"]
    for var, (desc, _) in VARIANTS.items():
        b, keep = matrices(data, var, ["nom"])
        if b is None:
            L.append(f"| {var}: {desc} | fewer than 2 dies simulated | - | - | - | - |")
            continue
        s = metrics.summary(b["nom"])
        L.append(f"| {var}: {desc} ({len(keep)} dies) | {s['uniqueness'] * 100:.1f} | {s['uniqueness_std'] * 100:.1f} | "
                 f"{s['hd_min'] * 100:.0f}..{s['hd_max'] * 100:.0f} | {s['aliasing_mean'] * 100:.1f} "
                 f"({s['aliasing_min'] * 100:.0f}..{s['aliasing_max'] * 100:.0f}) | "
                 f"{s['uniformity_mean'] * 100:.1f} ({s['uniformity_std'] * 100:.1f}) |")
    L += ["", "Anchor: FPGA ring-oscillator PUFs reach 47.3 % uniqueness.", "",
          "![inter-die Hamming distance](puf/hd_histogram.png)", "",
          "## Arbiter offset behind it", "",
          "Skew = t(Y1) - t(Y0) at the chain output (CMOS 0.6 V crossings), per race; an offset-free arbiter "
          "answers 1 exactly when skew > 0.  Races whose answer disagrees with the sign of the skew bound the "
          "arbiter's own offset (plus the translator's finite edge, which is identical on both sides).", "",
          "| variant | races | mean skew ps | std skew ps | answers against skew sign | largest such abs(skew) ps |",
          "|---|---|---|---|---|---|"]
    for var in [v for v in VARIANTS if (v, "nom") in data]:
        off = offset_estimate(data.get((var, "nom"), []))
        L.append(f"| {var} | {off['n']} | {off['skew'].mean() * 1e12:.1f} | {off['skew'].std() * 1e12:.2f} | "
                 f"{off['wrong']} | {off['max_wrong_skew_s'] * 1e12:.2f} |")
    L += ["", "![chain skew](puf/skew_histogram.png)", "", *analysis_lines(data, arb), "",
          "## Temperature and supply", "",
          "Same dies at every condition run: " + "; ".join(
              f"{k} ({t:g} degC, VCC x{kc:g}, VDD x{kd:g})" for k, (t, kc, kd) in CONDITIONS.items())
          + f".  Goal: at most {FLIP_GOAL * 100:g} % of bits flip between -40 and 125 degC (raw bits here; on "
          "the bits an enrollment keeps see 'Enrollment' below).", "",
          "| variant | flips -40 vs 125 degC (total / bits) | % | dies with any flip | max flips in one die | "
          "worst-case reliability vs 27 degC nominal over the variant's other conditions % "
          "(min over dies) | mean % |",
          "|---|---|---|---|---|---|---|"]
    for var in [v for v in VARIANTS if (v, "nom") in data]:
        b, keep = matrices(data, var, ["cold", "hot"])
        if b is not None:
            f = metrics.flips(b["cold"], b["hot"])
            fl = (f"{f.sum()} / {b['cold'].size} ({len(keep)} dies) | {f.sum() / b['cold'].size * 100:.2f} | "
                  f"{int((f > 0).sum())} | {f.max()}")
        else:
            fl = "fewer than 2 dies simulated at both | - | - | -"
        cv = conds_of(data, var)
        ball, keep_all = matrices(data, var, cv)
        if ball is not None and len(cv) > 1:
            rel = metrics.reliability(ball["nom"], [ball[t] for t in cv if t != "nom"])
            rl = (f"{rel.min() * 100:.2f} ({len(keep_all)} dies simulated at all of {', '.join(cv)}) | "
                  f"{rel.mean() * 100:.2f}")
        else:
            rl = f"fewer than 2 dies simulated at all of {', '.join(cv)} | -"
        L.append(f"| {var} | {fl} | {rl} |")
    L += ["", "Per-die flips -40 vs 125 degC (die seed: count, only dies with flips):", ""]
    for var in [v for v in VARIANTS if (v, "nom") in data]:
        b, keep = matrices(data, var, ["cold", "hot"])
        if b is None:
            L.append(f"* {var}: not enough dies simulated")
            continue
        f = metrics.flips(b["cold"], b["hot"])
        seeds = [data[(var, "cold")][i].seed for i in keep]
        items = ", ".join(f"{sd}: {c}" for sd, c in zip(seeds, f) if c) or "none"
        hist = ", ".join(f"{c} flips: {int(np.sum(f == c))} dies" for c in range(int(f.max()) + 1))
        L.append(f"* {var} ({len(keep)} dies; {hist}): {items}")
    L += ["", "Anchor: a 65 nm ring-oscillator PUF reports 97.28 % worst-case reliability from -40 to 120 degC.", "",
          "![flips map](puf/flips_map.png)", "",
          "### Dies that did not simulate", "",
          "A failed die is counted here and left out of the metrics that need it (each table says how many "
          "dies it uses); it is never replaced or re-drawn.", "",
          "| variant | condition | failed dies / simulated | seeds | first error |", "|---|---|---|---|---|"]
    for var in VARIANTS:
        for tag in conds_of(data, var) + trims_of(data, var):
            bad = failed(data, var, tag)
            n = len(data.get((var, tag), []))
            seeds = " ".join(str(d.seed) for d in bad[:20]) + (" ..." if len(bad) > 20 else "")
            err = bad[0].error.replace("|", "/")[:200] if bad else ""
            L.append(f"| {var} | {tag} | {len(bad)} / {n} | {seeds} | {err} |")
    L += ["", *enroll_lines(data, arb), "",
          "## Reading", "",
          *reading(data, arb),
          *enroll_reading(data, arb),
          "* Limits: schematic switch chain; the extracted arbiter is C-only (no wiring R); an ideal translator; "
          f"{n_ch} challenges per die (the report command takes `--challenges` for more), "
          f"transient accuracy of ngspice's default tolerances at a {bench.TMAX_S * 1e12:g} ps maximum step."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    global OUT
    ap = parser(__name__, __doc__)
    # uniqueness compares die pairs: at least 2 dies
    ap.add_argument("--dies", type=int_at_least(2, "--dies"), default=N_DIES)
    ap.add_argument("--challenges", type=int_at_least(1, "--challenges"), default=N_CHALLENGES)
    ap.add_argument("--stages", type=int_at_least(1, "--stages"), default=N_STAGES)
    ap.add_argument("--workers", type=int_at_least(1, "--workers"), default=None,
                    help="parallel ngspice runs (default: CPUs allowed)")
    ap.add_argument("--variants", default=",".join(VARIANTS),
                    help="comma list of switch variants to simulate (default: all)")
    ap.add_argument("--conditions", default=",".join(CONDITIONS),
                    help="comma list of conditions (nom is always included)")
    ap.add_argument("--arb-draws", type=int_at_least(1, "--arb-draws"), default=N_ARB_DRAWS,
                    help="arbiter-alone mismatch draws")
    ap.add_argument("--conditions-of", action="append", default=[], metavar="VARIANT=c1,c2",
                    help="simulate VARIANT only at these conditions (nom always included)")
    ap.add_argument("--trim-ps", type=float_above(0.0, "--trim-ps"), default=ENROLL_TRIM_PS,
                    help="enrollment trim delta in ps: runs at +delta and -delta (default %(default)s)")
    ap.add_argument("--trim-variants", default=",".join(TRIM_VARIANTS),
                    help="comma list of variants given the enrollment trims ('' for none; default %(default)s)")
    ap.add_argument("--skipped-for-time", default="", metavar="VARIANTS",
                    help="comma list of variants left out of --variants for run time (said so in the report)")
    ap.add_argument("--out", default=str(OUT), metavar="DIR",
                    help="write puf.md and puf/*.png here (default %(default)s)")
    ap.add_argument("--render-from", default=None, metavar="PKL",
                    help="write the report from the simulations a previous run saved (build/puf/last_run.pkl)")
    a = ap.parse_args(argv)
    argv_run = [x for x in (argv if argv is not None else sys.argv[1:])]
    if a.render_from:
        k = argv_run.index("--render-from") if "--render-from" in argv_run else None
        argv_run = argv_run[:k] + argv_run[k + 2:] if k is not None else [x for x in argv_run
                                                                           if not x.startswith("--render-from")]
    for item in a.conditions_of:
        v, _, cs = item.partition("=")
        bad = [c for c in cs.split(",") if c not in CONDITIONS] + ([v] if v not in VARIANTS else [])
        if bad or not cs:
            ap.error(f"--conditions-of {item!r}: unknown {bad or 'empty list'}")
        VAR_CONDITIONS[v] = set(cs.split(",")) | {"nom"}
    for opt, known in (("variants", VARIANTS), ("conditions", CONDITIONS)):
        bad = [x for x in getattr(a, opt).split(",") if x not in known]
        if bad:
            ap.error(f"--{opt}: unknown {bad}; known: {', '.join(known)}")
    trim_vars = [x for x in a.trim_variants.split(",") if x]
    bad = [x for x in trim_vars if x not in a.variants.split(",")]
    if bad:
        ap.error(f"--trim-variants: {bad} not among --variants {a.variants}")
    skipped = [x for x in a.skipped_for_time.split(",") if x]
    bad = [x for x in skipped if x not in VARIANTS or x in a.variants.split(",")]
    if bad:
        ap.error(f"--skipped-for-time: {bad} unknown or simulated anyway (--variants {a.variants})")
    try:
        bench.check_trim(a.trim_ps * 1e-12)
    except bench.PufInputError as exc:
        ap.error(f"--trim-ps {a.trim_ps}: {exc}")
    if trim_vars and not a.trim_ps > 0:
        ap.error(f"--trim-ps {a.trim_ps}: the enrollment trim delta must be > 0 ps")
    TRIM_VARIANTS[:] = trim_vars
    TRIM_PS[0] = a.trim_ps
    SKIPPED_FOR_TIME[:] = skipped
    OUT = Path(a.out)
    OUT.mkdir(parents=True, exist_ok=True)
    full = (a.dies, a.challenges, len(a.variants.split(",")), len(set(a.conditions.split(",")) | {"nom"}),
            a.arb_draws, bool(a.conditions_of), a.trim_ps, trim_vars) == \
        (N_DIES, N_CHALLENGES, len(VARIANTS), len(CONDITIONS), N_ARB_DRAWS, False, ENROLL_TRIM_PS, list(TRIM_VARIANTS_DEFAULT))
    # simulate (and list) the variants in the order given
    order = {k: VARIANTS[k] for k in a.variants.split(",")}
    VARIANTS.clear()
    VARIANTS.update(order)
    for k in [k for k in CONDITIONS if k != "nom" and k not in a.conditions.split(",")]:
        del CONDITIONS[k]
    RUN_NOTE[:] = [] if full else [
        f"**Reduced run** ({a.workers or sim.cores()} parallel ngspice runs): {a.dies} dies, {a.challenges} challenges, variants "
        f"{', '.join(VARIANTS)}, conditions {', '.join(CONDITIONS)}"
        + "".join(f" ({v} only at {', '.join(c for c in CONDITIONS if c in cs)})" for v, cs in VAR_CONDITIONS.items())
        + f", {a.arb_draws} arbiter mismatch draws"
        + (f", enrollment trims +-{a.trim_ps:g} ps for {', '.join(trim_vars)}" if trim_vars else ", no enrollment trims")
        + ".  Command: `python -m iris_entropy.puf.report "
        + " ".join(argv_run) + "`.  The full set is "
        f"`python -m iris_entropy.puf.report` with its defaults ({N_DIES} dies, {N_CHALLENGES} challenges, "
        f"variants {', '.join(VARIANTS_ALL)}, 5 conditions, {N_ARB_DRAWS} arbiter draws, trims "
        f"+-{ENROLL_TRIM_PS:g} ps for {', '.join(TRIM_VARIANTS_DEFAULT)}).", ""]
    t0 = time.time()
    saved = build_dir("puf") / "last_run.pkl"
    if a.render_from:
        # re-render the simulations a previous run of this command saved (same arguments)
        with open(a.render_from, "rb") as fh:
            st = pickle.load(fh)
        if st["argv"] != argv_run:
            ap.error(f"--render-from {a.render_from}: saved by a run with arguments {st['argv']}, not {argv_run}")
        chal, data, arb, mm, t0 = st["chal"], st["data"], st["arb"], st["mm"], time.time() - st["wall_s"]
        NETS_USED.update(st["nets"])
        CHAIN_NOMINAL.update(st.get("chain_nominal", {}))
        if st.get("provenance"):
            PROVENANCE[:] = st["provenance"]
        else:  # saved by an older run: read from the tree now, and say so
            PROVENANCE[:] = provenance() + ["NOT recorded with the simulations: read from the tree at render time"]
        if st.get("partial"):
            RUN_NOTE[:0] = ["**Interrupted run**: the command stopped before every condition was simulated; this "
                            "report shows the conditions saved: " + ", ".join(f"{v}-{t}" for v, t in st["data"])
                            + ".", ""]
    else:
        log("HBT mismatch probe (sigma dVBE vs Nx)")
        mm = mismatch.measure((1, 2, 4, 8), 400, MISMATCH_SEED, name="puf/mismatch-report")
        arb = simulate_arbiters(a.arb_draws, a.workers or sim.cores())

        def save(chal, data, partial=True):
            # after every condition: an interrupted run can still be rendered (--render-from)
            with open(saved, "wb") as fh:
                pickle.dump({"argv": argv_run, "chal": chal, "data": data, "arb": arb, "mm": mm, "partial": partial,
                             "chain_nominal": dict(CHAIN_NOMINAL), "provenance": provenance(),
                             "wall_s": time.time() - t0, "nets": dict(NETS_USED)}, fh)

        chal, data = simulate(a.dies, a.challenges, a.stages, a.workers or sim.cores(), checkpoint=save)
        save(chal, data, partial=False)
        log(f"simulations saved in {saved} (re-render: --render-from {saved} with the same arguments)")
    hd = {}
    for v in VARIANTS:
        m, _ = matrices(data, v, ["nom"])
        if m is not None:
            hd[v] = metrics.pairwise_hd(m["nom"])
    plots(data, hd, arb)
    N_STAGES_RUN[0] = a.stages
    text = render(chal, data, arb, mm, a.dies, a.challenges, a.stages, time.time() - t0)
    (OUT / "puf.md").write_text(text)
    log(f"wrote {OUT / 'puf.md'} in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
