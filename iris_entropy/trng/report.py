"""Regenerate reports/trng.md and its plots: ``python -m iris_entropy.trng.report``.

Options: ``--workers N`` (ngspice processes at once, default 4), ``--periods-ns T``
(length of each noisy ring transient, default 4.5 ns), ``--quick`` (27 degC only,
shorter transients: a smoke run, not the report's figures).  Seeds are fixed
and written into the report.
"""
from __future__ import annotations

import argparse
import math
import pickle
import sys
import time

import numpy as np

from .. import sim
from ..build import REPO, build_dir
from . import entropy, jitter, model

TEMPS_C = (-40.0, 27.0, 125.0)
SCALES = (3.0, 10.0)            # trnoise amplitude scales (scale 0 = the noiseless waveform run)
RING_SEED = 11                  # .options seed of the noisy ring transients
BITS_SEED = 2025                # numpy seed of the model bit streams
IDEAL_SEED = 99                 # numpy seed of the ideal fair-coin reference
TARGET_BITS = 0.99
N_RAW = 400_000                 # raw bits per simulated stream
OUT = REPO / "reports"
CHAIN_T_S = 3e-9
CHAIN_F_CLK_HZ = 1e9


def log(msg: str) -> None:
    print(f"[trng {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def _run_jobs(jobs, workers):
    t0 = time.time()
    res = sim.run_many(jobs, workers=workers)
    log(f"  {len(jobs)} ngspice runs done in {time.time() - t0:.0f} s")
    return res


def ring_plan(temps):
    """(temp, scale) of the noisy ring transients: two scales at 27 degC (linearity), the largest elsewhere."""
    plan = []
    for t in temps:
        for sc in (SCALES if t == 27.0 else SCALES[-1:]):
            plan.append((t, sc))
    return plan


def measure(temps, t_ring_s, workers):
    out = {"temps": list(temps)}
    log("trnoise PSD calibration, stage noise (.noise + .ac, buffer and transparent latch) and noiseless "
        "ring waveforms, per temperature ...")
    cal = jitter.calibrate_job()
    jobs, keys = [cal], [("cal",)]
    for t in temps:
        for cell in ("irb_cml_buf", "irb_cml_latch"):
            jobs.append(jitter.noise_job(cell, t))
            keys.append(("noise", cell, t))
        jobs.append(jitter.waveform_job(t))
        keys.append(("wave", t))
    res = _run_jobs(jobs, workers)
    out["cal"] = jitter.parse_calibration(res[0])
    log(f"  trnoise measured/expected variance {out['cal']['ratio']:.3f} (+- {out['cal']['rel_se']:.3f})")
    out["noise"] = {(k[1], k[2]): jitter.parse_noise(r, k[1]) for k, r in zip(keys, res) if k[0] == "noise"}
    out["wave"] = {k[1]: jitter.parse_waveform(r) for k, r in zip(keys, res) if k[0] == "wave"}
    kinds = jitter.stage_kinds()
    out["si"] = {t: [out["noise"][(k, t)].si for k in kinds] for t in temps}
    out["var_v"] = {t: [out["noise"][(k, t)].var_v for k in kinds] for t in temps}
    plan = ring_plan(temps)
    log("noisy ring transients, " + ", ".join(f"{t:g} degC x{sc:g}" for t, sc in plan)
        + f", {t_ring_s * 1e9:g} ns each ...")
    jobs = [jitter.ring_job(out["si"][t], sc, t_ring_s, RING_SEED, t) for t, sc in plan]
    res = _run_jobs(jobs, workers)
    out["rings"] = {("ring", t, sc): jitter.parse_ring(r, sc, RING_SEED) for (t, sc), r in zip(plan, res)}
    return out


def fit_scale(m, t):
    """sigma^2 = floor^2 + b scale^2; floor from the noiseless run.  27 degC: least squares over
    the scales (linearity check); elsewhere from the single scale.  sigma at scale 1 = sqrt(b)."""
    floor = m["wave"][t].sigma_floor_s
    pts = [(0.0, floor)] + [(sc, m["rings"][("ring", t, sc)].sigma_s) for sc in SCALES
                             if ("ring", t, sc) in m["rings"]]
    s = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts]) ** 2
    A = np.vstack([np.ones_like(s), s ** 2]).T
    (a, b), *_ = np.linalg.lstsq(A, v, rcond=None)
    pred = A @ np.array([a, b])
    dev = float(np.max(np.abs(np.sqrt(np.maximum(pred[1:], 0)) / np.sqrt(v[1:]) - 1))) if len(pts) > 2 else float("nan")
    per_scale = {sc: m["rings"][("ring", t, sc)].sigma_s / sc for sc in SCALES if ("ring", t, sc) in m["rings"]}
    return {"floor_s": floor, "sigma1_s": math.sqrt(max(b, 0.0)), "max_rel_dev": dev, "per_scale": per_scale}


def design(m):
    """Per temperature: jitter both ways, design sampling period, entropy bounds."""
    rows = {}
    q_vn = model.q_for_vn_min_entropy(TARGET_BITS)
    for t in m["temps"]:
        fit = fit_scale(m, t)
        per = m["wave"][t].period_s
        sig_b = jitter.slope_sigma_period(m["wave"][t], m["var_v"][t])
        sig = min(fit["sigma1_s"], sig_b)  # the smaller: the conservative one for entropy
        rows[t] = {"period_s": per, "fit": fit, "sigma_a_s": fit["sigma1_s"], "sigma_b_s": sig_b,
                   "sigma_s": sig, "t_min_s": model.t_sample_for_q(q_vn, per, sig)}
    # one sampling period for every temperature: the worst, rounded up to 1-2-5
    need = max(r["t_min_s"] for r in rows.values())
    exp = math.floor(math.log10(need))
    for mant in (1, 2, 5, 10):
        if mant * 10 ** exp >= need:
            ts = mant * 10 ** exp
            break
    for t, r in rows.items():
        q = model.quality_factor(r["period_s"], r["sigma_s"], ts)
        r.update(q=q, h_raw=model.min_entropy_lower_bound(q), h_vn=model.vn_min_entropy_lower_bound(q),
                 h_shannon=model.shannon_lower_bound(q), bias_raw=model.max_conditional_bias(q))
    return ts, rows


def bit_streams(ts, rows):
    out = {}
    for i, (t, r) in enumerate(rows.items()):
        raw = model.simulate_raw_bits(r["period_s"], r["sigma_s"], ts, N_RAW, seed=BITS_SEED + i)
        vn = entropy.von_neumann(raw)
        ideal = np.random.default_rng(IDEAL_SEED).integers(0, 2, vn.size).astype(np.uint8)
        out[t] = {"raw": raw, "vn": vn, "h_raw": entropy.min_entropy(raw), "h_vn": entropy.min_entropy(vn),
                  "h_ideal": entropy.min_entropy(ideal), "bias_raw": entropy.bias(raw), "bias_vn": entropy.bias(vn)}
    return out


def plots(m, ts, rows, d):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(6, 4))
    n_max = min(len(m["rings"][("ring", t, max(SCALES))].edges_s) for t in m["temps"]) // 4
    ns = np.unique(np.round(np.logspace(0, math.log10(max(n_max, 2)), 15)).astype(int))
    for t in m["temps"]:
        big = max(SCALES)
        rr = m["rings"][("ring", t, big)]
        acc = rr.accumulated(ns) / big
        (pt,) = ax.loglog(ns, acc * 1e15, "o", ms=3, label=f"{t:g} degC (transient x{big:g}, divided by {big:g})")
        ax.loglog(ns, rows[t]["sigma_a_s"] * np.sqrt(ns) * 1e15, "-", lw=0.8, color=pt.get_color())
    ax.set_xlabel("number of periods N")
    ax.set_ylabel("sigma of t(k+N) - t(k) at scale 1 (fs)")
    ax.set_title("jitter accumulation (lines: sigma_T sqrt(N))")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(d / "jitter_accumulation.png", dpi=120)
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(6, 4))
    tsv = np.logspace(math.log10(ts) - 1.5, math.log10(ts) + 0.5, 40)
    for t in m["temps"]:
        r = rows[t]
        qs = [model.quality_factor(r["period_s"], r["sigma_s"], x) for x in tsv]
        ax.semilogx(tsv * 1e9, [model.min_entropy_lower_bound(q) for q in qs], "-", label=f"raw bound {t:g} degC")
        ax.semilogx(tsv * 1e9, [model.vn_min_entropy_lower_bound(q) for q in qs], "--", label=f"VN bound {t:g} degC")
    r = rows[27.0] if 27.0 in rows else next(iter(rows.values()))
    pts = tsv[::6]
    est = []
    for i, x in enumerate(pts):
        raw = model.simulate_raw_bits(r["period_s"], r["sigma_s"], x, 200_000, seed=BITS_SEED + 100 + i)
        est.append(entropy.min_entropy(entropy.von_neumann(raw))["min"])
    ax.semilogx(pts * 1e9, est, "ks", ms=4, label="SP 800-90B-style estimate, VN out (27 degC model bits)")
    ax.axvline(ts * 1e9, color="k", lw=0.6)
    ax.axhline(TARGET_BITS, color="r", lw=0.6)
    ax.set_xlabel("sampling period (ns)")
    ax.set_ylabel("min-entropy (bits per bit)")
    ax.set_ylim(0, 1.02)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(d / "entropy_vs_sampling.png", dpi=120)
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for (cell, t), n in sorted(m["noise"].items(), key=lambda kv: (kv[0][1], kv[0][0])):
        ax.loglog(n.f_hz, np.sqrt((n.sv / n.z_ohm) ** 2) * 1e12, label=f"{cell} {t:g} degC")
    ax.axvspan(*jitter.WHITE_BAND_HZ, color="0.9")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("S_i^(1/2) = S_v^(1/2)/|Z| (pA/sqrt(Hz))")
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(d / "stage_noise.png", dpi=120)
    plt.close(fig)


def _wall(m) -> str:
    parts = []
    for key, what in (("sim_wall_s", "noise + ring runs"), ("chain_wall_s", "chain run")):
        parts.append(f"{what} {m[key] / 60:.1f} min" if key in m else f"{what}: not recorded in this cache")
    return ", ".join(parts) + " (the build machine was loaded by other simulations)"


def chain_lines(m) -> list:
    c = m.get("chain")
    if c is None:
        return ["Not simulated in this run."]
    bits = "".join(str(b) for b in c["bits"])
    L = [f"Noiseless transient, {CHAIN_T_S * 1e9:g} ns, sampling clock {CHAIN_F_CLK_HZ / 1e9:g} GHz "
         "(`jitter.chain_deck`).", "",
         "| ring f GHz | irb_cml2cmos OUT min..max V (VDD 1.2 V) | full CMOS swing | sampled bits |",
         "|---|---|---|---|",
         f"| {c['ring_f_hz'] / 1e9:.2f} | {c['cm_min_v']:.3f}..{c['cm_max_v']:.3f} | "
         f"{'yes' if c['cm_full_swing'] else 'NO'} | {bits} |", ""]
    if not c["cm_full_swing"]:
        L.append("**Finding:** irb_cml2cmos cannot follow the ring at its own frequency: its output does not "
                 "reach the CMOS rails, so irb_samp_dff_1 does not see the ring's phase and the entropy "
                 "figures above are NOT delivered by the chain as drawn.  The ring must be sampled in the CML "
                 "domain (an irb_cml_latch clocked by the sampling clock, then irb_cml2cmos at the sampling "
                 "rate), or be divided down first -- note a divide-by-2^k keeps the absolute jitter but "
                 "divides Q by 4^k, so the sampling period would grow by 4^k for the same entropy.")
    return L


def render(m, ts, rows, bits, wall_s, t_ring_s) -> str:
    cal = m["cal"]
    L = ["# Jitter entropy source: ring jitter, entropy, throughput", "",
         "Regenerated by `python -m iris_entropy.trng.report` (`--reuse` re-renders from the saved "
         f"simulations in build/trng/measure.pkl).  Simulation wall time: {_wall(m)}; this rendering "
         f"{wall_s:.0f} s.  Every number and plot below comes from that command; seeds are listed in the text.", "",
         "Chain: irb_cml_ro5 -> irb_cml2cmos -> irb_samp_dff_1 -> irb_vn_1.  Schematic CDL of each cell, "
         "typical corner, VCC 2.6 V, kit models in ngspice 45.", "",
         "## Method", "",
         "ngspice puts no device noise into a transient.  The noise is taken from small-signal analysis and "
         "turned into period jitter two independent ways:", "",
         "1. **Stage noise.** One ring stage (irb_cml_buf; and irb_cml_latch transparent, which is stage 1) with "
         "a balanced input at the CML mid level -- its switching point, where the ring's transitions happen -- "
         "loaded by a buffer input.  `.noise` gives the differential output noise density S_v(f); `.ac` with a "
         "unit current between the outputs gives the transimpedance Z(f); S_i = S_v/|Z|^2 is the stage's "
         f"equivalent differential noise current (all its devices).  It is white over {jitter.WHITE_BAND_HZ[0]:g}.."
         f"{jitter.WHITE_BAND_HZ[1]:g} Hz (checked: the run fails if it varies by more than 1.5x); the median is used.",
         "2. **(a) Transient with trnoise.** The cell's own CDL with one `trnoise` current source added across "
         f"each of the {len(jitter.stage_kinds())} stage outputs (sample interval NT = {jitter.NT_S * 1e12:g} ps, "
         f"amplitude NA = scale * sqrt(S_i / (2 NT))), {t_ring_s * 1e9:g} ns per run, seed {RING_SEED}.  Period = "
         "interval between rising differential zero crossings.  Runs at scale "
         + ", ".join(f"{s:g}" for s in SCALES) + "; sigma^2 = floor + b * scale^2 is fitted and sigma(scale 1) = "
         "sqrt(b) (scale 0 measures the numerical floor; the fit's worst deviation checks linearity).",
         "3. **(b) Slope estimate (McNeill / Abidi style).** From the same `.noise` run, the stationary "
         "differential noise variance at a stage output, sigma_v^2 = integral of S_v^2 over f >= 100 kHz; from "
         "a noiseless transient of the ring, the mean differential slope |dv/dt| at each stage's zero crossings. "
         "Each stage output crosses zero twice per period and each crossing is delayed by sigma_v/slope, the "
         "crossings taken as independent: sigma_T^2 = sum_stages 2 sigma_v^2 / slope^2.  (A kick-based "
         "Hajimiri ISF is coded in `jitter.isf_job`; it needs ~1600 ring periods per temperature and was not "
         "affordable on the loaded build machine for this report.)",
         "", "Assumptions: white (thermal + shot) noise only -- flicker is left out, as an entropy bound must "
         "not count on it; the cyclostationary noise is represented by its value at the switching point (the "
         "timing is set there, but it is an approximation shared by (a) and (b), so the two methods cross-check "
         "the conversion to jitter, not the noise density); (b) further assumes the noise at successive crossings "
         "is uncorrelated, which is marginal at 28 GHz (the stage bandwidth is comparable to the crossing rate); the bias generator's "
         "noise is common-mode (tails), and is not counted; sampling-clock jitter (which would only add "
         "entropy) is not counted; the sampler is ideal.", "",
         "trnoise PSD convention check (`jitter.calibrate`: trnoise source into a 100 ps RC): measured / "
         f"expected output variance = {cal['ratio']:.3f} (statistical standard error {cal['rel_se']:.3f}).", "",
         "## Stage noise", "",
         "| temp degC | stage | S_i^(1/2) pA/sqrt(Hz) | S_v^(1/2) at 1 GHz nV/sqrt(Hz) | magnitude of Z at 1 GHz ohm |",
         "|---|---|---|---|---|"]
    for t in m["temps"]:
        for cell in ("irb_cml_buf", "irb_cml_latch"):
            n = m["noise"][(cell, t)]
            k = int(np.argmin(np.abs(n.f_hz - 1e9)))
            L.append(f"| {t:g} | {cell} | {n.in_a_rthz * 1e12:.2f} | {n.sv[k] * 1e9:.2f} | {n.z_ohm[k]:.0f} |")
    L += ["", "## Period jitter", "",
          "| temp degC | period ps | f GHz | numerical floor fs (noiseless) | (a) sigma_T / scale, per scale "
          "(fs) | (a) sigma_T at scale 1 fs | fit worst dev % | (b) slope sigma_T fs | (b)/(a) | "
          "sigma_v latch / buffer mV | slope latch / buffer mV/ps |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for t in m["temps"]:
        r = rows[t]
        f = r["fit"]
        per_scale = ", ".join(f"x{sc:g}: {v * 1e15:.1f}" for sc, v in f["per_scale"].items())
        wv = m["wave"][t]
        kinds = jitter.stage_kinds()
        lat, buf = kinds.index("irb_cml_latch"), kinds.index("irb_cml_buf")
        dev = "-" if math.isnan(f["max_rel_dev"]) else f"{f['max_rel_dev'] * 100:.1f}"
        L.append(f"| {t:g} | {r['period_s'] * 1e12:.2f} | {1e-9 / r['period_s']:.2f} | {f['floor_s'] * 1e15:.1f} | "
                 f"{per_scale} | {r['sigma_a_s'] * 1e15:.1f} | {dev} | {r['sigma_b_s'] * 1e15:.1f} | "
                 f"{r['sigma_b_s'] / r['sigma_a_s']:.2f} | {math.sqrt(m['var_v'][t][lat]) * 1e3:.2f} / "
                 f"{math.sqrt(m['var_v'][t][buf]) * 1e3:.2f} | {wv.slope_v_per_s[lat] * 1e-12 * 1e3:.1f} / "
                 f"{wv.slope_v_per_s[buf] * 1e-12 * 1e3:.1f} |")
    n_per = min(len(r.periods_s) for r in m["rings"].values())
    L += ["", f"Each transient holds >= {n_per} periods, so a measured sigma carries about "
          f"{100 / math.sqrt(2 * n_per):.1f} % statistical error.  The accumulation plot checks the "
          "white-noise assumption: sigma of t(k+N) - t(k) follows sigma_T sqrt(N) (at large N few independent "
          "windows remain in ~100 periods, so the points scatter there).", "",
          "![jitter accumulation](trng/jitter_accumulation.png)", "",
          "Linearity: at 27 degC sigma^2 = floor^2 + b scale^2 is fitted over the noiseless run and two scales "
          "(worst deviation in the table); at -40 and 125 degC one scale is run and the same law is assumed "
          "(a reduced set, because of the machine load).", "",
          "![stage noise](trng/stage_noise.png)", "",
          "## Entropy and throughput", "",
          "Stochastic model (`iris_entropy.trng.model`, Baudet et al.): between samples t_s apart the phase "
          "gains Gaussian variance Q = (sigma_T/T)^2 t_s/T (periods^2); the conditional bias of each raw bit "
          "is bounded by the damped square-wave harmonics.  The von Neumann bound takes the worst pair of "
          "conditional probabilities (duty +- eps), so it does not assume independent raw bits.  The smaller "
          "of the two sigma_T (a), (b) is used.  Duty cycle 1/2 (differential ring).", "",
          f"Design: the sampling period is the smallest 1-2-5 value at which the von Neumann output bound "
          f"reaches {TARGET_BITS} bits at every temperature: **t_s = {ts * 1e9:g} ns** "
          f"(sampling clock {1e-6 / ts:g} MHz).", "",
          "| temp degC | sigma_T used fs | t_s needed ns | Q at t_s | raw bias bound | raw min-entropy bound | "
          "Shannon bound | VN-output min-entropy bound | raw rate Mbit/s | VN output rate Mbit/s (mean) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for t in m["temps"]:
        r = rows[t]
        L.append(f"| {t:g} | {r['sigma_s'] * 1e15:.1f} | {r['t_min_s'] * 1e9:.1f} | {r['q']:.3f} | {r['bias_raw']:.2e} | "
                 f"{r['h_raw']:.4f} | {r['h_shannon']:.4f} | {r['h_vn']:.4f} | {1e-6 / ts:.3f} | {0.25e-6 / ts:.3f} |")
    L += ["", "VN output rate: a pair of raw bits emits one bit with probability 2p(1-p) = 1/2 for p = 1/2, "
          "so the mean output rate is f_s/4.", "",
          f"Simulated raw bits ({N_RAW} per temperature, from the model with the sigma_T above, numpy seed "
          f"{BITS_SEED}+i) through the SP 800-90B-style estimators (`iris_entropy.trng.entropy`), beside an ideal "
          f"fair coin of the same length (numpy seed {IDEAL_SEED}) -- the collision estimator's own 99 % "
          "confidence margin limits what any finite stream can score:", "",
          "| temp degC | stream | bits | bias P(1)-1/2 | MCV | collision | Markov | min | ideal coin, same length: "
          "MCV / collision / Markov / min |", "|---|---|---|---|---|---|---|---|---|"]
    for t in m["temps"]:
        b = bits[t]
        ide = b["h_ideal"]
        for lab, key, hk, bk in (("raw", "raw", "h_raw", "bias_raw"), ("after VN", "vn", "h_vn", "bias_vn")):
            h = b[hk]
            ideal_txt = (f"{ide['mcv']:.3f} / {ide['collision']:.3f} / {ide['markov']:.3f} / {ide['min']:.3f}"
                         if key == "vn" else "")
            L.append(f"| {t:g} | {lab} | {b[key].size} | {b[bk]:+.4f} | {h['mcv']:.3f} | {h['collision']:.3f} | "
                     f"{h['markov']:.3f} | {h['min']:.3f} | {ideal_txt} |")
    L += ["", "Reading: at the design t_s every estimate sits at the level the ideal coin of the same length "
          "reaches (the collision estimator's margin is the limit, not the source).  In the plot, the "
          "estimates at short sampling periods lie ABOVE the model bound and jump about with t_s/T: the "
          "estimators cannot see the deterministic phase step between samples, so they over-state the entropy of "
          "an under-sampled ring.  The design therefore rests on the model bound, and the estimators are a "
          "consistency check only.", "",
          "![entropy vs sampling period](trng/entropy_vs_sampling.png)", "",
          "## The chain as drawn", "",
          *chain_lines(m), "",
          "## Limits and what remains", "",
          "* Schematic netlists: no wiring capacitance; the extracted ring will be slower and its jitter "
          "different -- rerun with the PEX netlists.",
          "* Noise at the switching point stands for the cyclostationary noise (both methods share it).",
          "* Flicker noise, supply and substrate coupling and injection locking between the ring and "
          "the sampling clock are not modelled; deterministic coupling reduces the entropy and must be "
          "checked on silicon (the 0.99 bound is for the white-noise model only).",
    ]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--workers", type=int, default=4)
    ap.add_argument("--periods-ns", type=float, default=4.5)
    ap.add_argument("--quick", action="store_true")
    ap.add_argument("--reuse", action="store_true", help="re-render from build/trng/measure.pkl (no simulation)")
    a = ap.parse_args(argv)
    if a.workers < 1 or not (a.periods_ns > 2):
        ap.error("--workers must be >= 1 and --periods-ns > 2")
    t0 = time.time()
    temps = (27.0,) if a.quick else TEMPS_C
    t_ring = (2e-9 if a.quick else a.periods_ns * 1e-9)
    cache = build_dir("trng") / ("measure-quick.pkl" if a.quick else "measure.pkl")
    if a.reuse:
        if not cache.exists():
            ap.error(f"--reuse: no saved measurement at {cache}")
        m = pickle.loads(cache.read_bytes())
        log(f"reusing the simulations saved in {cache}")
    else:
        m = measure(temps, t_ring, a.workers)
        m["sim_wall_s"] = time.time() - t0
        cache.write_bytes(pickle.dumps(m))
    if "chain" not in m:
        log(f"whole chain (ring -> irb_cml2cmos -> irb_samp_dff_1), noiseless, {CHAIN_T_S * 1e9:g} ns ...")
        t_c = time.time()
        res = sim.run(jitter.chain_deck(CHAIN_T_S, CHAIN_F_CLK_HZ), name="trng/chain", timeout_s=6000)
        m["chain"] = jitter.chain_check(res, CHAIN_F_CLK_HZ)
        m["chain_wall_s"] = time.time() - t_c
        cache.write_bytes(pickle.dumps(m))
    ts, rows = design(m)
    log(f"design sampling period {ts * 1e9:g} ns")
    for t, r in rows.items():
        log(f"  {t:g} degC: T {r['period_s'] * 1e12:.2f} ps, sigma (a) {r['sigma_a_s'] * 1e15:.1f} fs, "
            f"(b) {r['sigma_b_s'] * 1e15:.1f} fs, VN bound {r['h_vn']:.4f}")
    log("model bit streams through the estimators ...")
    bits = bit_streams(ts, rows)
    log("plots ...")
    plots(m, ts, rows, build_dir("trng", "quick-plots") if a.quick else OUT / "trng")
    text = render(m, ts, rows, bits, time.time() - t0, t_ring)
    dest = build_dir("trng") / "trng-quick.md" if a.quick else OUT / "trng.md"
    dest.write_text(text)
    log(f"wrote {dest} in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
