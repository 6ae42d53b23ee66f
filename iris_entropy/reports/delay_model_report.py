"""Regenerate reports/delay_model.md, its CSVs and plots (`make delay-model`).

Everything in the report is computed here from fresh simulations; nothing is
typed in.  Progress goes to stdout.
"""
from __future__ import annotations

import csv
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ..build import REPO  # noqa: E402
from .. import sim  # noqa: E402
from ..hbt import ft, latch_sim, smallsignal, study  # noqa: E402

REPORT = REPO / "reports" / "delay_model.md"
OUT = REPO / "reports" / "delay_model"
REGEN = "`make delay-model`"


def _say(msg: str) -> None:
    print(f"delay-model: {msg}", flush=True)


def _write_csv(path: Path, header: list[str], rows: list[list]) -> None:
    with path.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(header)
        w.writerows(rows)


def _g(x, digits=4) -> str:
    return f"{x:.{digits}g}"


# --- fT ---------------------------------------------------------------------------------

def plot_ft(curves: list[ft.FtCurve], path: Path) -> None:
    fig, axes = plt.subplots(1, 3, figsize=(11, 3.4), sharey=True)
    for c in curves:
        if c.corner == "hbt_typ" and c.temp_c == 27.0 and c.vce_v == 1.5:
            axes[0].semilogx(c.ic_a * 1e3 / c.nx, c.ft_hz / 1e9, label=f"Nx={c.nx}")
        if c.nx == 1 and c.corner == "hbt_typ" and c.vce_v == 1.5:
            axes[1].semilogx(c.ic_a * 1e3, c.ft_hz / 1e9, label=f"{c.temp_c:g} °C")
        if c.nx == 1 and c.temp_c == 27.0 and c.vce_v == 1.5:
            axes[2].semilogx(c.ic_a * 1e3, c.ft_hz / 1e9, label=c.corner)
    for ax, title in zip(axes, ("27 °C, typ, VCE 1.5 V", "Nx=1, typ, VCE 1.5 V", "Nx=1, 27 °C, VCE 1.5 V")):
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("IC per Nx (mA)" if ax is axes[0] else "IC (mA)")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    axes[0].set_ylabel("fT (GHz)")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# --- hybrid-pi check --------------------------------------------------------------------

def hpi_section(check: dict) -> tuple[str, list[list]]:
    hp = check["hybrid_pi"]
    rows = [[_g(f), _g(abs(d)), _g(abs(m)), _g(abs(abs(m) / abs(d) - 1), 3)]
            for f, d, m in zip(check["f_hz"], check["h21_device"], check["h21_model"])]
    p = [("gm", hp.gm_s * 1e3, "mS", "VBIC op `gm`"), ("rπ", hp.rpi_ohm, "Ω", "1 / op `gpi`"),
         ("rb = rbx + rbi", hp.rb_ohm, "Ω", "rbx: card, T-mapped; rbi: 1 / op `gx`"),
         ("re", hp.re_ohm, "Ω", "card `re`, T-mapped (xre)"),
         ("rc = rcx + rci", hp.rc_ohm, "Ω", "card `rcx`, `rci`, T-mapped"),
         ("Cπ (junction + diffusion)", hp.cpi_f * 1e15, "fF", "op `cbe` (+ overlap cbeo %.3g fF)" % (hp.cbeo_f * 1e15)),
         ("Cbci", hp.cbci_f * 1e15, "fF", "op `cbc`"),
         ("Cbcx", hp.cbcx_f * 1e15, "fF", "op `cbcx` + `cbep` (+ overlap cbco %.3g fF)" % (hp.cbco_f * 1e15)),
         ("Ccs", hp.ccs_f * 1e15, "fF", "op `cbcp` (collector-substrate)"),
         ("device temperature", hp.temp_dev_c, "°C", "ambient + thermal node `xq1.t`")]
    lines = ["| parameter | value | unit | obtained from |", "|---|---|---|---|"]
    lines += [f"| {n} | {_g(v)} | {u} | {how} |" for n, v, u, how in p]
    return "\n".join(lines), rows


def plot_hpi(check: dict, path: Path) -> None:
    fig, ax = plt.subplots(figsize=(5, 3.2))
    f = check["f_hz"] / 1e9
    ax.loglog(f, abs(check["h21_device"]), "o", ms=3, label="npn13G2 (kit VBIC)")
    ax.loglog(f, abs(check["h21_model"]), "-", label="hybrid-π from extracted values")
    ax.set_xlabel("f (GHz)")
    ax.set_ylabel("|h21|")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# --- latch ------------------------------------------------------------------------------

def plot_delay(conv: list[study.Row], path: Path) -> None:
    fig, axes = plt.subplots(1, 3, figsize=(11, 3.4), sharey=True)
    for ax, t in zip(axes, study.TEMPS_C):
        rows = sorted((r for r in conv if r.temp_c == t and r.corner == "hbt_typ"), key=lambda r: r.fraction)
        x = [r.fraction * 100 for r in rows]
        ax.loglog(x, [r.sim_ps for r in rows], "o", label="simulation")
        ax.loglog(x, [r.model_ps for r in rows], "-", label="model (1a-1d + 2i)")
        ax.loglog(x, [r.model_large_signal_ps for r in rows], ":", label="model, large-signal Cπ")
        ax.loglog(x, [r.model_no_load_ps for r in rows], "--", label="model without 2i")
        ax.set_title(f"{t:g} °C, typ, Nx=1", fontsize=9)
        ax.set_xlabel("I_tail / I(peak fT) (%)")
        ax.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("CLK→Q delay (ps)")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def plot_keep(table: list[dict], path: Path) -> None:
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.2), sharey=True)
    for k in study.KEEP_K:
        rows = [r for r in table if r["k"] == k]
        x = [r["fraction"] * 100 for r in rows]
        axes[0].plot(x, [r["speedup_equal_i"] * 100 for r in rows], "o-", label=f"k={k * 100:g} %")
        axes[1].plot(x, [r["speedup_equal_swing"] * 100 for r in rows], "o-", label=f"k={k * 100:g} %")
    for ax, title in zip(axes, ("equal total current", "equal held swing")):
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("I_total / I(peak fT) (%)")
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("speed-up vs conventional (%)")
    axes[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def _pct(x: float) -> str:
    return f"{x * 100:+.1f} %"


def main(workers: int | None = None) -> None:
    workers = workers or sim.cores()
    OUT.mkdir(parents=True, exist_ok=True)
    t_start = time.monotonic()
    timings = {}

    _say("fT sweep")
    t0 = time.monotonic()
    curves = ft.run_sweeps(workers=workers, progress=_say)
    peaks = ft.write_tables(curves)
    plot_ft(curves, OUT / "ft_vs_ic.png")
    timings["fT sweep"] = time.monotonic() - t0

    _say("hybrid-pi check")
    t0 = time.monotonic()
    hpi_ie_a = ft.peak_ft_current_ma(1, 27.0, "hbt_typ", 1.0) * 1e-3 * 0.4
    check = smallsignal.validate(nx=1, ie_a=hpi_ie_a, vce_v=1.0, temp_c=27.0, corner="hbt_typ", tag="report/hpi")
    hpi_table, hpi_rows = hpi_section(check)
    _write_csv(OUT / "hybrid_pi_check.csv", ["f_hz", "h21_device", "h21_hybrid_pi", "rel_err"], hpi_rows)
    plot_hpi(check, OUT / "hybrid_pi_check.png")
    timings["hybrid-pi check"] = time.monotonic() - t0

    _say("latch simulations and model")
    t0 = time.monotonic()
    conv, keep = study.run_all(workers=workers, progress=_say)
    timings["latch simulations + model"] = time.monotonic() - t0
    _write_csv(OUT / "latch_delay.csv",
               ["temp_c", "corner", "fraction_of_peak_ft_current", "i_tail_ma", "r_load_ohm", "sim_ps", "model_ps",
                "model_err", "model_large_signal_cpi_ps", "model_without_load_term_ps", "model_c_load_ff",
                "swing_hold_mv", "vce_max_v"],
               [[f"{r.temp_c:g}", r.corner, f"{r.fraction:.4g}", f"{r.i_total_ma:.4g}", f"{r.r_load_ohm:.5g}",
                 f"{r.sim_ps:.4g}", f"{r.model_ps:.4g}", f"{r.err:+.4f}", f"{r.model_large_signal_ps:.4g}",
                 f"{r.model_no_load_ps:.4g}", f"{r.model_c_load_ff:.4g}", f"{r.swing_hold_mv:.4g}",
                 f"{r.vce_max_v:.4g}"] for r in conv])
    plot_delay(conv, OUT / "delay_vs_bias.png")
    ktab = study.keep_table(conv, keep)
    _write_csv(OUT / "keep_alive.csv",
               ["k", "fraction_of_peak_ft_current", "conventional_ps", "keep_alive_ps", "held_swing_mv",
                "speedup_equal_current", "keep_alive_equal_swing_ps", "held_swing_equal_swing_mv",
                "speedup_equal_swing"],
               [[f"{r['k']:g}", f"{r['fraction']:g}", f"{r['conv_ps']:.4g}", f"{r['ka_ps']:.4g}",
                 f"{r['swing_mv']:.4g}", f"{r['speedup_equal_i']:+.4f}", f"{r['ka_eq_swing_ps']:.4g}",
                 f"{r['swing_eq_mv']:.4g}", f"{r['speedup_equal_swing']:+.4f}"] for r in ktab])
    plot_keep(ktab, OUT / "keep_alive.png")

    total_s = time.monotonic() - t_start
    timings["whole regeneration"] = total_s
    write_markdown(peaks, check, hpi_table, conv, ktab, timings, workers)
    _say(f"wrote {REPORT.relative_to(REPO)} in {total_s / 60:.1f} min")


def write_markdown(peaks, check, hpi_table, conv, ktab, timings, workers) -> None:
    hp = check["hybrid_pi"]
    L = []
    a = L.append
    a("# npn13G2 characterisation and the CML latch delay model\n")
    a("Generated by `make delay-model` (`python -m iris_entropy.cli delay-model`); every number below "
      "comes from simulations run by that command (ngspice 45, IHP SG13G2 kit models). "
      "**Self-heating is on** in every simulation (kit default `selft=1`): devices run at ambient "
      "plus their own temperature rise.\n")
    a("## 1. fT versus collector current\n")
    a("Bench `spice/delay/ft_bench.spice`: emitter current forced (log sweep "
      f"{ft.IE_MIN_PER_NX_A * 1e6:g} µA·Nx … {ft.IE_MAX_PER_NX_A * 1e3:g} mA·Nx, "
      f"{ft.N_POINTS} points), collector held at VCE above the emitter, "
      f"fT = f·|h21| at f = {smallsignal.bench.FT_PROBE_HZ / 1e9:g} GHz. Peak by a parabola in log IC "
      "through the three highest points. One ngspice run per (Nx, VCE, T, corner), the bias points in a "
      "`foreach`/`alter` loop.\n")
    a(f"![fT](delay_model/ft_vs_ic.png)\n")
    a(f"Peak fT and the current at peak fT, VCE = 1.5 V (all VCE in `reports/delay_model/peak_ft.csv`; "
      f"regenerate: {REGEN}):\n")
    a("| Nx | T (°C) | corner | IC at peak (mA) | peak fT (GHz) |")
    a("|---|---|---|---|---|")
    for r in peaks:
        if r["vce_v"] == "1.5":
            a(f"| {r['nx']} | {r['temp_c']} | {r['corner']} | {r['ic_peak_ma']} | {r['ft_peak_ghz']} |")
    a("")
    a("Python: `iris_entropy.hbt.ft.peak_ft_current_ma(nx, temp_c, corner, vce_v=1.5)` reads the CSV.\n")

    a("## 2. Small-signal parameters\n")
    a("`iris_entropy.hbt.smallsignal`: operating-point quantities of the VBIC element plus card values "
      "(read with `showmod`, so corner multipliers and Nx scaling are included) mapped to the device "
      "temperature with VBIC's R(T) = R(Tnom)·(T/Tnom)^X. At Nx = 1, 27 °C, typ, VCE = 1.0 V, "
      f"IC = {hp.ic_a * 1e3:.3g} mA (40 % of the peak-fT current):\n")
    a(hpi_table + "\n")
    a(f"A linear hybrid-π netlist built from these values, on the same bench, against the device "
      f"(1–100 GHz, `reports/delay_model/hybrid_pi_check.csv`, regenerate: {REGEN}): largest |h21| error "
      f"**{check['max_rel_err'] * 100:.2f} %**, largest phase error {check['max_phase_err_deg']:.2f}° "
      "(requirement: 10 %).\n")
    a("![h21](delay_model/hybrid_pi_check.png)\n")

    a("## 3. Latch delay: model against simulation\n")
    ls = latch_sim
    a("Bench `spice/delay/latch_bench.spice` (`iris_entropy.hbt.latch_sim`): conventional series-gated "
      f"CML D-latch, six npn13G2 Nx = {study.NX}, rppd loads sized for {ls.SWING_V * 1e3:g} mV single-ended "
      "swing at 27 °C (width from the kit's current-density figure, length from a calibration simulation), "
      f"ideal tail source, VCC = {ls.VCC_V:g} V, clock {ls.V_LS_V:g} V below the data levels with a "
      f"{ls.T_EDGE_S * 1e12:g} ps edge, data behind R_load, fanout one identical latch held transparent. "
      "CLK→Q at the crossing of the differential signals. "
      f"Every device's VCE is checked < {ls.VCE_LIMIT_V:g} V over the whole transient, and any kit SOA warning fails "
      f"the run (largest VCE seen: {max(r.vce_max_v for r in conv):.3f} V). Bias normalised to the peak-fT "
      f"current of Nx = 1 at VCE = {study.VCE_NORM_V:g} V at the same temperature and corner. "
      "Self-heating makes the result depend slightly on the thermal history before the clock edge: "
      f"every point uses the same fixed phases ({latch_sim.PHASE_S * 1e9:g} ns each, devices starting at "
      "the temperatures of the transparent state).\n")
    a("Model (`iris_entropy.hbt.delay_model.latch_delay`): t_pd = ln 2 · (τπl + τbcxl + τbcil + τcsl + "
      "τload), the paper's (1a)–(1d) for the clock pair and (2i) R_load·C_load, junction capacitances "
      "scaled by the Hodges–Jackson K over the swing, small-signal values at balance (I_tail/2 per "
      "device), the load resistor's own capacitance from the kit model.\n")
    a("![delay](delay_model/delay_vs_bias.png)\n")
    a(f"Model error (model/sim − 1), typical corner (`reports/delay_model/latch_delay.csv`, regenerate: {REGEN}):\n")
    fr = study.FRACTIONS
    a("| T (°C) | " + " | ".join(f"{f * 100:g} %" for f in fr) + " |")
    a("|---|" + "---|" * len(fr))
    for t in study.TEMPS_C:
        d = {round(r.fraction, 4): r for r in conv if r.temp_c == t and r.corner == "hbt_typ"}
        a(f"| {t:g} sim (ps) | " + " | ".join(f"{d[round(f, 4)].sim_ps:.3g}" for f in fr) + " |")
        a(f"| {t:g} error | " + " | ".join(_pct(d[round(f, 4)].err) for f in fr) + " |")
    a("")
    s_main = study.model_error_summary(conv)
    s_ls = study.model_error_summary(conv, "model_large_signal_ps")
    s_nl = study.model_error_summary(conv, "model_no_load_ps")
    goal_ok = abs(s_main["all"]) <= study.MODEL_TOL
    a(f"Largest error from 10 % to 100 % of the peak-fT current (regenerate: {REGEN}):\n")
    a("| model | −40 °C | 27 °C | 125 °C | all | goal ±15 % |")
    a("|---|---|---|---|---|---|")
    for name, s in (("(1a)–(1d) + (2i), Cπ at balance (used)", s_main),
                    ("same, Cπ as large-signal charge / swing", s_ls),
                    ("without the load term (2i)", s_nl)):
        ok = "met" if abs(s["all"]) <= study.MODEL_TOL else "missed"
        a(f"| {name} | {_pct(s[-40.0])} | {_pct(s[27.0])} | {_pct(s[125.0])} | {_pct(s['all'])} | {ok} |")
    a("")
    a(f"The goal is {'met' if goal_ok else 'missed'}. The paper reports about 10 % discrepancy at high bias; "
      f"ours at 100 % is " + ", ".join(
          f"{_pct(next(r.err for r in conv if r.temp_c == t and r.corner == 'hbt_typ' and abs(r.fraction - 1) < 1e-6))} "
          f"({t:g} °C)" for t in study.TEMPS_C) + ".\n")
    spot = [r for r in conv if r.corner != "hbt_typ"]
    a(f"Corner spot check, 27 °C (regenerate: {REGEN}):\n")
    a("| corner | bias | sim (ps) | model (ps) | error |")
    a("|---|---|---|---|---|")
    for r in spot:
        a(f"| {r.corner} | {r.fraction * 100:.0f} % | {r.sim_ps:.3g} | {r.model_ps:.3g} | {_pct(r.err)} |")
    a("")

    a("## 4. The paper's observations, checked\n")
    a(f"Speeds are 1/delay of the simulated latch, typical corner (regenerate: {REGEN}).\n")
    a("| # | paper's claim | ours | verdict |")
    a("|---|---|---|---|")
    r40 = {t: study.speed_ratio(conv, t, 0.4, 1.0) for t in study.TEMPS_C}
    g60 = {t: study.speed_ratio(conv, t, 1.0, 0.6) - 1 for t in study.TEMPS_C}
    v1 = "holds" if all(abs(v - 0.8) <= 0.05 for v in r40.values()) else "does not hold"
    a("| 1 | 40 % of peak-fT current gives about 80 % of the top speed (speed at 100 %) | "
      + ", ".join(f"{v * 100:.0f} % ({t:g} °C)" for t, v in r40.items()) + f" | {v1} (criterion: 75–85 %) |")
    v2 = "holds" if all(v < 0.10 for v in g60.values()) else "does not hold"
    a("| 2 | little speed gain above 60 % | speed gain 60 % → 100 %: "
      + ", ".join(f"{v * 100:.0f} % ({t:g} °C)" for t, v in g60.items()) + f" | {v2} (criterion: gain < 10 %) |")
    low = [r for r in ktab if r["k"] > 0 and r["fraction"] <= 0.3 + 1e-9]
    best_i = max(low, key=lambda r: r["speedup_equal_i"])
    best_s = max(low, key=lambda r: r["speedup_equal_swing"])
    any_s = any(r["speedup_equal_swing"] > 0 for r in low)
    all_i = all(r["speedup_equal_i"] > 0 for r in low)
    any_i = any(r["speedup_equal_i"] > 0 for r in low)
    v3 = ("holds at equal current" if all_i else ("holds at equal current only for some k" if any_i
                                                  else "does not hold at equal current"))
    v3 += ("; at equal swing as well" if all(r["speedup_equal_swing"] > 0 for r in low)
           else ("; at equal swing only for some k / bias" if any_s else "; not at equal swing"))
    a(f"| 3 | keep-alive speeds the latch at 10–30 % bias (paper: about 11 %) | best at 10–30 %: "
      f"{_pct(best_i['speedup_equal_i'])} at equal current (k = {best_i['k'] * 100:g} %, "
      f"{best_i['fraction'] * 100:g} %), {_pct(best_s['speedup_equal_swing'])} at equal held swing "
      f"(k = {best_s['k'] * 100:g} %, {best_s['fraction'] * 100:g} %) | {v3} |")
    a("")
    typ27 = sorted((r for r in conv if r.temp_c == 27.0 and r.corner == "hbt_typ"), key=lambda r: r.fraction)
    a(f"Why 1 and 2 differ here: the swing is held constant, so R_load = swing / I, and the model's C_load "
      f"grows only from {typ27[0].model_c_load_ff:.3g} fF to {typ27[-1].model_c_load_ff:.3g} fF over "
      f"{typ27[0].fraction * 100:g}–{typ27[-1].fraction * 100:g} % (27 °C; column `model_c_load_ff` of "
      "`latch_delay.csv`): the load term keeps falling almost as 1/I up to the peak-fT current. A flat "
      "delay above 60 % needs capacitances that grow in proportion to the current (diffusion charge) to "
      "dominate the output node, which they do not in this latch with Nx = 1.\n")
    a("### Keep-alive\n")
    a("Lower-pair tail cut to (1 − k)·I, each upper pair fed a constant k·I/2 (same total current). "
      "The trickle through the off data/latch transistor lowers the held swing; the equal-swing columns "
      "re-run the keep-alive latch with its loads scaled up so its held swing equals the conventional one "
      f"(`reports/delay_model/keep_alive.csv`, regenerate: {REGEN}).\n")
    a("| k | bias | conventional (ps) | keep-alive (ps) | held swing (mV) | speed-up, equal current | "
      "keep-alive, equal swing (ps) | held swing (mV) | speed-up, equal swing |")
    a("|---|---|---|---|---|---|---|---|---|")
    for r in ktab:
        if r["k"] == 0:
            continue
        a(f"| {r['k'] * 100:g} % | {r['fraction'] * 100:g} % | {r['conv_ps']:.3g} | {r['ka_ps']:.3g} | "
          f"{r['swing_mv']:.0f} | {_pct(r['speedup_equal_i'])} | {r['ka_eq_swing_ps']:.3g} | "
          f"{r['swing_eq_mv']:.0f} | {_pct(r['speedup_equal_swing'])} |")
    conv_sw = [r["swing_mv"] for r in ktab if r["k"] == 0]
    a(f"\nConventional held swing: {min(conv_sw):.0f}–{max(conv_sw):.0f} mV.\n")
    a("![keep-alive](delay_model/keep_alive.png)\n")
    a("## 5. Run time\n")
    a(f"On this machine with {workers} parallel ngspice processes (shared with other jobs, so indicative):\n")
    a("| step | minutes |")
    a("|---|---|")
    for k, v in timings.items():
        a(f"| {k} | {v / 60:.1f} |")
    a("")
    REPORT.write_text("\n".join(L) + "\n")
