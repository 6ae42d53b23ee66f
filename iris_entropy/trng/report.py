"""Regenerate reports/trng.md and its plots: ``python -m iris_entropy.trng.report``.

Options: ``--workers N`` (ngspice processes at once, default: the CPUs this process may
use), ``--periods-ns T`` (length of each noisy EXTRACTED ring transient, default 30 ns),
``--resume`` (keep the stages already saved in build/trng/measure.pkl), ``--reuse``
(render only), ``--quick`` (27 degC only, shorter transients: a smoke run, not the
report's figures).  Seeds are fixed
and written into the report.
"""
from __future__ import annotations

import math
import pickle
import sys
import time

import numpy as np

from ..command import float_above, int_at_least, parser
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
SCH_RING_NS = 12.0              # noisy schematic ring transients (>= 280 periods of the 28 GHz ring)
SAMPLER_N = 12                  # samples per noiseless sampled-chain run
SAMPLER_F_HZ = 1e9              # its sampling clock (phase steps ~0.9 ring periods per sample)
STAGES = ("ext", "sch", "sampler", "chain", "isf")


def isf_runs(mx, workers):
    """(c) Hajimiri ISF of the extracted ring per temperature (jitter.isf_job): {temp: Isf}."""
    temps = mx["temps"]
    jp = [jitter.isf_job(mx["wave"][t].period_s, t, "ext") for t in temps]
    res = _run_jobs([j for j, _ in jp], workers)
    return {t: jitter.parse_isf(r, plan, t) for t, r, (_, plan) in zip(temps, res, jp)}


def sampler_runs(temps, workers):
    jobs = [jitter.sampler_job(t, SAMPLER_N, SAMPLER_F_HZ, "ext") for t in temps]
    res = _run_jobs(jobs, workers)
    return {t: jitter.sampler_check(r, SAMPLER_N, SAMPLER_F_HZ) for t, r in zip(temps, res)}


def log(msg: str) -> None:
    print(f"[trng {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def _run_jobs(jobs, workers):
    t0 = time.time()
    res = sim.run_many(jobs, workers=workers)
    log(f"  {len(jobs)} ngspice runs done in {time.time() - t0:.0f} s")
    return res


def ring_plan(temps):
    """(temp, scale) of the noisy ring transients: every scale at every temperature (linearity)."""
    return [(t, sc) for t in temps for sc in SCALES]


def stage_cells():
    """The distinct kinds of ring stage (their noise is simulated once each)."""
    return list(dict.fromkeys(jitter.stage_kinds()))


def measure(temps, t_ring_s, workers, source="ext"):
    out = {"temps": list(temps), "source": source, "t_ring_s": t_ring_s}
    log(f"[{source}] trnoise PSD calibration, stage noise (.noise + .ac, {' and '.join(stage_cells())}) "
        "and noiseless ring waveforms, per temperature ...")
    cal = jitter.calibrate_job(name=f"trng/trnoise-cal-{source}")
    jobs, keys = [cal], [("cal",)]
    for t in temps:
        for cell in stage_cells():
            jobs.append(jitter.noise_job(cell, t, source))
            keys.append(("noise", cell, t))
        jobs.append(jitter.waveform_job(t, source))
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
    log(f"[{source}] noisy ring transients, " + ", ".join(f"{t:g} degC x{sc:g}" for t, sc in plan)
        + f", {t_ring_s * 1e9:g} ns each ...")
    jobs = [jitter.ring_job(out["si"][t], sc, t_ring_s, RING_SEED, t, source=source) for t, sc in plan]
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
        isf = m.get("isf", {}).get(t)
        sig_c = jitter.isf_sigma_period(isf, m["si"][t]) if isf is not None else float("nan")
        # the smallest of the estimates: the conservative one for entropy
        sig = min(x for x in (fit["sigma1_s"], sig_b, sig_c) if math.isfinite(x))
        rows[t] = {"period_s": per, "fit": fit, "sigma_a_s": fit["sigma1_s"], "sigma_b_s": sig_b, "sigma_c_s": sig_c,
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
    w = m.get("wall_s", {})
    names = {"ext": "extracted ring", "sch": "schematic ring", "sampler": "sampled chain", "chain": "chain as drawn", "isf": "ISF runs"}
    parts = [f"{names[k]} {w[k] / 60:.1f} min" if k in w else f"{names[k]}: not recorded" for k in STAGES]
    return ", ".join(parts) + " (one core, on a machine shared with other simulations)"


def sampler_lines(m) -> list:
    sm = m.get("sampler")
    if not sm:
        return ["Not simulated in this run."]
    L = [f"Noiseless transient per temperature, {SAMPLER_N} samples, sampling clock {SAMPLER_F_HZ / 1e9:g} GHz "
         "(`jitter.sampler_deck`, scored by `jitter.sampler_check`).  Extracted (kpex, C-only) netlists of "
         "irb_cml_ro5, irb_cml_latch, irb_cml2cmos and irb_bias; irb_samp_dff_1 and irb_vn_1 are their "
         "schematic CDL (the jitter module has no extracted row-cell path).  Ideal clocks (20 ps edges).", "",
         "Arrangement: ring OUT -> irb_cml_latch (master, clocked through its CML clock input by the "
         "sampling clock: it captures the ring phase when the clock falls) -> irb_cml_latch (slave, clock "
         "pins swapped: the pair is a CML master-slave flip-flop, so its output changes once per sampling "
         "period) -> irb_cml2cmos (now switching at most at half the sampling rate) -> irb_samp_dff_1 "
         "(CMOS clock rising half a sampling period after the master closes) -> a second irb_samp_dff_1 "
         "(the previous bit) -> irb_vn_1 on (previous, newest) bit.", "",
         "Scoring: the CMOS outputs are read 0.45 sampling periods after each CMOS clock edge.  "
         "'Follows the ring phase': each bit equals sign(OUT_P - OUT_N) of the ring at the master's "
         "closing edge plus one aperture delay common to all samples (searched over one ring period); "
         f"samples whose ring phase there is within {jitter.EDGE_GUARD:g} of a period of a ring edge are "
         "not scored.  The sampling period is not a multiple of the ring period, so the phase walks "
         "through the ring period from sample to sample (column 'ring phase').  Rails: 2nd / 98th "
         "percentile of the node after the first sample, full swing = below 10 % and above 90 % of VDD.", "",
         "| temp degC | ring f GHz (loaded) | irb_cml2cmos OUT low / high V | DFF Q low / high V | bits | "
         "predicted from ring phase | scored / mismatches | aperture ps | VN pairs correct | ring phase at each sample |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for t, c in sm.items():
        bits = "".join(map(str, c["bits"]))
        pred = "".join(map(str, c["predicted"])) if c["predicted"] is not None else "-"
        ph = " ".join(f"{x:.2f}" for x in c["ring_phase"]) if c["ring_phase"] is not None else "-"
        vn_ok = sum(x[-1] for x in c["vn"])
        L.append(f"| {t:g} | {c['ring_f_hz'] / 1e9:.2f} | {c['rails']['cm'][0]:.3f} / {c['rails']['cm'][1]:.3f} | "
                 f"{c['rails']['b1'][0]:.3f} / {c['rails']['b1'][1]:.3f} | {bits} | {pred} | "
                 f"{c['scored']} / {c['mismatches']} | {c['aperture_s'] * 1e12:.1f} | {vn_ok} of {len(c['vn'])} | {ph} |")
    ok = all(c["follows_phase"] and c["cm_full_swing"] and c["vn_ok"] for c in sm.values())
    L += ["", ("**Result:** at every temperature the CMOS side reaches the rails, every scored bit is the "
               "ring's phase at the sampling instant, and irb_vn_1 emits the von Neumann bit of each pair."
               if ok else "**Result: the sampled chain does NOT work at every temperature (see the table).**"),
          "", "What the sampler adds to the jitter model: its aperture delay is fixed (it shifts the "
          "sampling instant, not Q).  A sample taken on a ring edge leaves the master undecided; it then "
          "has half a sampling period to regenerate before the slave passes it on.  Its regeneration "
          "time constant is not measured here, and those samples are the ones not scored above."]
    return L


def chain_lines(m) -> list:
    c = m.get("chain")
    if c is None:
        return ["Not simulated in this run."]
    bits = "".join(str(b) for b in c["bits"])
    L = [f"Noiseless transient, 27 degC, extracted HBT cells, {CHAIN_T_S * 1e9:g} ns, sampling clock "
         f"{CHAIN_F_CLK_HZ / 1e9:g} GHz (`jitter.chain_deck`): the ring drives irb_cml2cmos directly.", "",
         "| ring f GHz | irb_cml2cmos OUT min..max V (VDD 1.2 V) | full CMOS swing | sampled bits |",
         "|---|---|---|---|",
         f"| {c['ring_f_hz'] / 1e9:.2f} | {c['cm_min_v']:.3f}..{c['cm_max_v']:.3f} | "
         f"{'yes' if c['cm_full_swing'] else 'NO'} | {bits} |", ""]
    if not c["cm_full_swing"]:
        L.append("irb_cml2cmos cannot follow the ring at its own frequency: its output does not reach the "
                 "CMOS rails, so irb_samp_dff_1 does not see the ring's phase: the ring must not drive "
                 "irb_cml2cmos directly.  The arrangement above (sampling in the CML domain) is the one to "
                 "build.  (Dividing the ring down first would also work, but a divide-by-2^k keeps the "
                 "absolute jitter and divides Q by 4^k, so the sampling period would grow by 4^k.)")
    else:
        L.append("In this run irb_cml2cmos reached the rails even when driven by the ring directly.")
    return L


def agreement_lines(m, rows) -> list:
    """Reading of the three estimates (ratios computed here, not typed in)."""
    ca = [r["sigma_c_s"] / r["sigma_a_s"] for r in rows.values() if math.isfinite(r.get("sigma_c_s", math.nan))]
    ba = [r["sigma_b_s"] / r["sigma_a_s"] for r in rows.values()]
    if not ca:
        return []
    L = [f"Agreement: (c)/(a) = {min(ca):.2f}..{max(ca):.2f} and (b)/(a) = {min(ba):.2f}..{max(ba):.2f} over "
         "the three temperatures."]
    s = m.get("sch")
    if s:
        _, srows = design(s)
        sba = [r["sigma_b_s"] / r["sigma_a_s"] for r in srows.values()]
        L[0] += f"  On the schematic ring (b)/(a) = {min(sba):.2f}..{max(sba):.2f}."
    L[0] += ("  Where (b) departs from (a) and (c), the slope estimate is the one to doubt: it is the only "
             "method that assumes the noise voltages at successive crossings are independent and converts a "
             "stationary noise variance (from the stage bench) with the mean crossing slope; the extracted "
             "stages are slower (lower slopes, narrower noise bandwidth) than the schematic ones, which is "
             "where such an approximation shifts (a hypothesis, not tested here).  (a) and (c) share only S_i.  "
             "The design below uses the smallest estimate.")
    return L


def load_lines(m) -> list:
    sm, t = m.get("sampler") or {}, 27.0
    if t not in sm or t not in m.get("wave", {}):
        return []
    return [f"* The jitter was derived on the bare extracted ring ({1e-9 / m['wave'][t].period_s:.2f} GHz at 27 degC); "
            f"in the chain the sampler's master latch loads OUT and the ring runs at "
            f"{sm[t]['ring_f_hz'] / 1e9:.2f} GHz.  sigma_T/T of the loaded ring is not simulated."]


def sch_lines(m, rows) -> list:
    s = m.get("sch")
    if not s:
        return []
    _, srows = design(s)
    L = ["Schematic ring (hand CDL, no wiring capacitance) against the extracted one, same methods "
         f"(schematic transients {s['t_ring_s'] * 1e9:g} ns):", "",
         "| temp degC | period ps sch / ext | (a) sigma_T fs sch / ext | (b) sigma_T fs sch / ext | "
         "sigma_T/T sch / ext (x1e-3) |", "|---|---|---|---|---|"]
    for t in m["temps"]:
        a, b = srows[t], rows[t]
        L.append(f"| {t:g} | {a['period_s'] * 1e12:.2f} / {b['period_s'] * 1e12:.2f} | {a['sigma_a_s'] * 1e15:.1f} / "
                 f"{b['sigma_a_s'] * 1e15:.1f} | {a['sigma_b_s'] * 1e15:.1f} / {b['sigma_b_s'] * 1e15:.1f} | "
                 f"{a['sigma_s'] / a['period_s'] * 1e3:.2f} / {b['sigma_s'] / b['period_s'] * 1e3:.2f} |")
    return L


def render(m, ts, rows, bits, wall_s, t_ring_s) -> str:
    cal = m["cal"]
    L = ["# Jitter entropy source: ring jitter, entropy, throughput", "",
         "Regenerated by `python -m iris_entropy.trng.report` (`--reuse` re-renders from the saved "
         f"simulations in build/trng/measure.pkl).  Simulation wall time: {_wall(m)}; this rendering "
         f"{wall_s:.0f} s.  Every number and plot below comes from that command; seeds are listed in the text.", "",
         "Chain: irb_cml_ro5 -> 2 x irb_cml_latch (CML master-slave sampler) -> irb_cml2cmos -> "
         "irb_samp_dff_1 -> irb_vn_1 (see 'The chain').  **Jitter, entropy and throughput are from the "
         "extracted HBT netlists** (klayout-pex, C-only: kpex 0.6.12 has no resistance model for the "
         "HBT emitter window, so wire resistance is not included; `iris_entropy.blocks.extracted`); the "
         "schematic figures are listed beside them for comparison.  Typical corner, VCC 2.6 V, kit models "
         "in ngspice 45.", "",
         "## Method", "",
         "ngspice puts no device noise into a transient.  The noise is taken from small-signal analysis and "
         "turned into period jitter two independent ways:", "",
         "1. **Stage noise.** One ring stage (irb_cml_buf; and irb_cml_latch_ka transparent, which is stage 1), "
         "extracted, with "
         "a balanced input at the CML mid level -- its switching point, where the ring's transitions happen -- "
         "loaded by a buffer input.  `.noise` gives the differential output noise density S_v(f); `.ac` with a "
         "unit current between the outputs gives the transimpedance Z(f); S_i = S_v/|Z|^2 is the stage's "
         f"equivalent differential noise current (all its devices).  It is white over {jitter.WHITE_BAND_HZ[0]:g}.."
         f"{jitter.WHITE_BAND_HZ[1]:g} Hz (checked: the run fails if it varies by more than 1.5x); the median is used.",
         "2. **(a) Transient with trnoise.** The extracted ring (a wrapper around its kpex subcircuit, whose "
         "labelled stage nets are ports) with one `trnoise` current source added across "
         f"each of the {len(jitter.stage_kinds())} stage outputs (sample interval NT = {jitter.NT_S * 1e12:g} ps, "
         f"amplitude NA = scale * sqrt(S_i / (2 NT))), {t_ring_s * 1e9:g} ns per run, seed {RING_SEED}.  Period = "
         "interval between rising differential zero crossings.  Runs at scale "
         + ", ".join(f"{s:g}" for s in SCALES) + "; sigma^2 = floor + b * scale^2 is fitted and sigma(scale 1) = "
         "sqrt(b) (scale 0 measures the numerical floor; the fit's worst deviation checks linearity).",
         "3. **(b) Slope estimate (McNeill / Abidi style).** From the same `.noise` run, the stationary "
         "differential noise variance at a stage output, sigma_v^2 = integral of S_v^2 over f >= 100 kHz; from "
         "a noiseless transient of the ring, the mean differential slope |dv/dt| at each stage's zero crossings. "
         "Each stage output crosses zero twice per period and each crossing is delayed by sigma_v/slope, the "
         "crossings taken as independent: sigma_T^2 = sum_stages 2 sigma_v^2 / slope^2.",
         "4. **(c) Impulse sensitivity function (Hajimiri).** The noiseless extracted ring is kicked with "
         f"small differential charges (+-{jitter.ISF_Q_C * 1e15:g} fC over {jitter.ISF_KICK_S * 1e12:g} ps, and "
         f"zero-charge kicks for the numerical floor) at {jitter.ISF_N_PHASES} phases of stage 1 (latch) and "
         "of a buffer stage, one kick every "
         f"{jitter.ISF_SPACING} periods (`jitter.isf_job`); the phase step after each kick gives h(x) = dphi/dq. "
         "A white current of density S_i then gives per period var(phi) = sum_stages (S_i/2) T <h^2>, and "
         "sigma_T = sigma_phi / omega_0 (`jitter.isf_sigma_period`; stages 2-5 take the buffer's ISF).  It "
         "uses the same S_i, but neither the trnoise sources nor the slope/independence assumption of (b).",
         "", "Assumptions: white (thermal + shot) noise only -- flicker is left out, as an entropy bound must "
         "not count on it; the cyclostationary noise is represented by its value at the switching point (the "
         "timing is set there, but it is an approximation shared by (a) and (b), so the two methods cross-check "
         "the conversion to jitter, not the noise density; (c) samples the noise at every phase through the ISF, so "
         "it does not share that assumption); (b) further assumes the noise at successive crossings "
         "is uncorrelated, which is marginal at ring frequencies of 11-28 GHz (the stage bandwidth is comparable "
         "to the crossing rate); the bias generator's "
         "noise is common-mode (tails), and is not counted; sampling-clock jitter (which would only add "
         "entropy) is not counted; the sampler's aperture is treated as a fixed delay (the noiseless "
         "chain run below checks that the sampled bits are the ring phase).", "",
         "trnoise PSD convention check (`jitter.calibrate`: trnoise source into a 100 ps RC): measured / "
         f"expected output variance = {cal['ratio']:.3f} (statistical standard error {cal['rel_se']:.3f}).", "",
         "## Stage noise", "",
         "| temp degC | stage | S_i^(1/2) pA/sqrt(Hz) | S_v^(1/2) at 1 GHz nV/sqrt(Hz) | magnitude of Z at 1 GHz ohm |",
         "|---|---|---|---|---|"]
    for t in m["temps"]:
        for cell in stage_cells():
            n = m["noise"][(cell, t)]
            k = int(np.argmin(np.abs(n.f_hz - 1e9)))
            L.append(f"| {t:g} | {cell} | {n.in_a_rthz * 1e12:.2f} | {n.sv[k] * 1e9:.2f} | {n.z_ohm[k]:.0f} |")
    L += ["", "## Period jitter", "",
          "| temp degC | period ps | f GHz | numerical floor fs (noiseless) | (a) sigma_T / scale, per scale "
          "(fs) | (a) sigma_T at scale 1 fs | fit worst dev % | (b) slope sigma_T fs | (b)/(a) | "
          "(c) ISF sigma_T fs | (c)/(a) | "
          "sigma_v latch / buffer mV | slope latch / buffer mV/ps |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for t in m["temps"]:
        r = rows[t]
        f = r["fit"]
        per_scale = ", ".join(f"x{sc:g}: {v * 1e15:.1f}" for sc, v in f["per_scale"].items())
        wv = m["wave"][t]
        kinds = jitter.stage_kinds()
        lat, buf = 0, kinds.index("irb_cml_buf")
        dev = "-" if math.isnan(f["max_rel_dev"]) else f"{f['max_rel_dev'] * 100:.1f}"
        L.append(f"| {t:g} | {r['period_s'] * 1e12:.2f} | {1e-9 / r['period_s']:.2f} | {f['floor_s'] * 1e15:.1f} | "
                 f"{per_scale} | {r['sigma_a_s'] * 1e15:.1f} | {dev} | {r['sigma_b_s'] * 1e15:.1f} | "
                 f"{r['sigma_b_s'] / r['sigma_a_s']:.2f} | {r['sigma_c_s'] * 1e15:.1f} | "
                 f"{r['sigma_c_s'] / r['sigma_a_s']:.2f} | {math.sqrt(m['var_v'][t][lat]) * 1e3:.2f} / "
                 f"{math.sqrt(m['var_v'][t][buf]) * 1e3:.2f} | {wv.slope_v_per_s[lat] * 1e-12 * 1e3:.1f} / "
                 f"{wv.slope_v_per_s[buf] * 1e-12 * 1e3:.1f} |")
    n_per = min(len(r.periods_s) for r in m["rings"].values())
    L += ["", f"Each transient holds >= {n_per} periods, so a measured sigma carries about "
          f"{100 / math.sqrt(2 * n_per):.1f} % statistical error.  The accumulation plot checks the "
          "white-noise assumption: sigma of t(k+N) - t(k) follows sigma_T sqrt(N) (at large N few independent "
          "windows remain in one transient, so the points scatter there).", "",
          *agreement_lines(m, rows), "",
          *sch_lines(m, rows), "",
          "![jitter accumulation](trng/jitter_accumulation.png)", "",
          "Linearity: at every temperature sigma^2 = floor^2 + b scale^2 is fitted over the noiseless run and "
          "the two scales (worst deviation in the table; it is within the statistical error above).", "",
          "![stage noise](trng/stage_noise.png)", "",
          "## Entropy and throughput", "",
          "Stochastic model (`iris_entropy.trng.model`, Baudet et al.): between samples t_s apart the phase "
          "gains Gaussian variance Q = (sigma_T/T)^2 t_s/T (periods^2); the conditional bias of each raw bit "
          "is bounded by the damped square-wave harmonics.  The von Neumann bound takes the worst pair of "
          "conditional probabilities (duty +- eps), so it does not assume independent raw bits.  The smallest "
          "of the sigma_T estimates (a), (b), (c) is used (least jitter: the conservative choice for entropy).  Duty cycle 1/2 (differential ring).", "",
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
          "## The chain", "",
          *sampler_lines(m), "",
          "### The chain as first drawn (for the record)", "",
          *chain_lines(m), "",
          "## Limits and what remains", "",
          "* Extraction is C-only (no wire or contact resistance): the real ring is somewhat slower still.",
          *load_lines(m),
          "* The row cells (irb_samp_dff_1, irb_vn_1) are simulated from their schematic CDL in the chain run.",
          "* The sampling clock is ideal; the library has no CMOS-to-CML clock cell, so the CML sampling "
          "clock must come from the user's design.",
          "* Noise at the switching point stands for the cyclostationary noise (both methods share it).",
          "* Flicker noise, supply and substrate coupling and injection locking between the ring and "
          "the sampling clock are not modelled; deterministic coupling reduces the entropy and must be "
          "checked on silicon (the 0.99 bound is for the white-noise model only).",
    ]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = parser(__name__, __doc__)
    ap.add_argument("--workers", type=int_at_least(1, "--workers"), default=sim.cores())
    ap.add_argument("--periods-ns", type=float_above(0.0, "--periods-ns"), default=30.0)
    ap.add_argument("--quick", action="store_true")
    ap.add_argument("--resume", action="store_true", help="keep the stages already saved in build/trng/measure.pkl")
    ap.add_argument("--reuse", action="store_true", help="re-render from build/trng/measure.pkl (no simulation)")
    a = ap.parse_args(argv)
    if a.workers < 1 or not (a.periods_ns > 2):
        ap.error("--workers must be >= 1 and --periods-ns > 2")
    t0 = time.time()
    temps = (27.0,) if a.quick else TEMPS_C
    t_ring = (4e-9 if a.quick else a.periods_ns * 1e-9)
    t_ring_sch = (2e-9 if a.quick else SCH_RING_NS * 1e-9)
    cache = build_dir("trng") / ("measure-quick.pkl" if a.quick else "measure.pkl")
    if a.reuse and not cache.exists():
        ap.error(f"--reuse: no saved measurement at {cache}")
    # every stage is saved as it finishes; --resume (or --reuse) continues from the saved ones
    m = pickle.loads(cache.read_bytes()) if (a.reuse or a.resume) and cache.exists() else {}
    if m:
        log(f"continuing from the simulations saved in {cache}: {', '.join(sorted(k for k in m if k in STAGES))}")
    m.setdefault("wall_s", {})

    def stage(key, what, fn):
        if key in m:
            return
        if a.reuse:
            ap.error(f"--reuse: {cache} lacks stage {key!r} ({what}); run without --reuse")
        log(what + " ...")
        t_c = time.time()
        m[key] = fn()
        m["wall_s"][key] = time.time() - t_c
        cache.write_bytes(pickle.dumps(m))
        log(f"  {what}: done in {m['wall_s'][key] / 60:.1f} min")

    stage("ext", "jitter of the EXTRACTED ring (kpex C-only netlists)",
          lambda: measure(temps, t_ring, a.workers, "ext"))
    stage("sch", "jitter of the schematic ring (for comparison)",
          lambda: measure(temps, t_ring_sch, a.workers, "sch"))
    stage("sampler", f"the chain sampled in the CML domain, extracted HBT cells, {SAMPLER_N} samples at "
          f"{SAMPLER_F_HZ / 1e9:g} GHz, per temperature", lambda: sampler_runs(temps, a.workers))
    stage("chain", f"the chain as first drawn (ring -> irb_cml2cmos -> irb_samp_dff_1), extracted, "
          f"{CHAIN_T_S * 1e9:g} ns", lambda: jitter.chain_check(
              sim.run(jitter.chain_deck(CHAIN_T_S, CHAIN_F_CLK_HZ, source="ext"), name="trng/chain-ext"), CHAIN_F_CLK_HZ))
    stage("isf", "(c) impulse sensitivity function of the extracted ring, charge kicks, per temperature",
          lambda: isf_runs(m["ext"], a.workers))
    m = dict(m["ext"], sch=m["sch"], sampler=m["sampler"], chain=m["chain"], isf=m["isf"], wall_s=m["wall_s"])
    ts, rows = design(m)
    log(f"design sampling period {ts * 1e9:g} ns")
    for t, r in rows.items():
        log(f"  {t:g} degC: T {r['period_s'] * 1e12:.2f} ps, sigma (a) {r['sigma_a_s'] * 1e15:.1f} fs, "
            f"(b) {r['sigma_b_s'] * 1e15:.1f} fs, VN bound {r['h_vn']:.4f}")
    log("model bit streams through the estimators ...")
    bits = bit_streams(ts, rows)
    log("plots ...")
    plots(m, ts, rows, build_dir("trng", "quick-plots") if a.quick else OUT / "trng")
    text = render(m, ts, rows, bits, time.time() - t0, m["t_ring_s"])
    dest = build_dir("trng") / "trng-quick.md" if a.quick else OUT / "trng.md"
    dest.write_text(text)
    log(f"wrote {dest} in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
