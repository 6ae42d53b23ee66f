"""Regenerate reports/hbt_core.md and reports/hbt_core/*.csv.

    python -m iris_entropy.cml.report            (prints progress)

Every number in the report comes from the runs made here (schematic netlists:
the committed CDL converted for ngspice), at hbt_typ/bcs/wcs x -40/27/125 degC,
VCC nominal (and +-5 % for the VCE table and the tail currents).
"""
from __future__ import annotations

import csv
import itertools
import math
import time
from pathlib import Path

import numpy as np

from ..command import int_at_least, parser
from ..build import REPO
from . import benches as B
from . import design, netlist

REPORT_MD = REPO / "reports" / "hbt_core.md"
REPORT_DIR = REPO / "reports" / "hbt_core"
COMMAND = "python -m iris_entropy.cml.report"

STD_CELLS = ("irb_cml_buf", "irb_cml_latch", "irb_cml_latch_ka", "irb_cml_div2_ka",
             "irb_cml_ro5", "irb_cml_arb", "irb_cml2cmos")

# toggle-rate search: input clock / square-wave frequency, bisection in log f
TOGGLE_ENTITIES = ("irb_cml_buf", "irb_cml_latch", "irb_cml_div2_ka")
TOGGLE_LO_GHZ, TOGGLE_HI_GHZ, TOGGLE_STEPS = 20.0, 200.0, 6   # resolution (10)^(1/64): ~4 %
# arbiter skew sweep (ps, B edge minus A edge: positive = A first)
ARB_SWEEP_PS = tuple(round(float(s), 2) for s in np.arange(-6.0, 6.01, 0.5))
# keep-alive sweep: tail current as a fraction of the peak-fT current (typ, 27 degC)
KA_FRACTIONS = (0.15, 0.20, 0.30, 0.40, 0.50, 0.60)
KA_CUTS_PCT = (10.0, 20.0, 30.0)


def log(msg: str) -> None:
    print(f"[hbt report {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def corners_temps():
    return list(itertools.product(design.CORNERS, design.TEMPS_C))


# ------------------------------------------------------------------ arbiter
def arb_smallest_skew_ps(q_by_skew: dict[float, float]) -> float:
    """Smallest s (ps, from the sweep grid) such that every race with skew >= s
    gives A-first and every race with skew <= -s gives B-first, fully resolved."""
    grid = sorted(abs(s) for s in q_by_skew if s != 0)
    for s in grid:
        ok = all(B.arb_resolved(q, sk * 1e-12) for sk, q in q_by_skew.items() if abs(sk) >= s - 1e-9 and sk != 0)
        if ok:
            return s
    return float("nan")


# ------------------------------------------------------------------ runs
def standard_specs(vccs=None) -> list[B.Spec]:
    specs = []
    for vcc in vccs or design.supplies_v():
        for corner, temp in corners_temps():
            for cell in STD_CELLS:
                kw = {"skews_s": [s * 1e-12 for s in ARB_SWEEP_PS]} if cell == "irb_cml_arb" else {}
                specs.append(B.std_spec(cell, corner, temp, vcc, **kw))
    return specs


def toggle_spec(ent: str, corner: str, temp: float, f_ghz: float) -> B.Spec:
    """One toggle-rate trial at input frequency f_ghz (nominal supply)."""
    per_ps = 1e3 / f_ghz
    common = {"PERIOD": f"{per_ps:.4g}p", "TRISE": f"{min(5.0, per_ps / 4):.3g}p",
              "TSTEP": f"{min(0.5, per_ps / 40):.3g}p"}
    if ent == "irb_cml_buf":
        return B.Spec("buf", "irb_cml_buf", corner, temp, params={**common, "TSTOP": f"{12 * per_ps:.4g}p"},
                      variant="tog_buf")
    dut = "tb_div2_latch" if ent == "irb_cml_latch" else None
    return B.Spec("div2", ent, corner, temp, params={**common, "TSTOP": f"{28 * per_ps:.4g}p", "N_CHECK": 12},
                  dut=dut, variant=f"tog_{ent}")


def toggle_pass(ent: str, run: B.Run) -> bool:
    if ent == "irb_cml_buf":
        per = B.parse_period(run.spec.params["PERIOD"])
        t0 = 4 * per
        return min(run.swing_v("out_p", t0), run.swing_v("out_n", t0)) >= design.SWING_MIN_V
    return B.measure_div2(run)["divides"]


def toggle_search(workers=None) -> dict:
    """Highest passing input frequency per (entity, corner, temperature): a check
    at TOGGLE_LO_GHZ, then bisection in log-frequency up to TOGGLE_HI_GHZ."""
    keys = [(e, c, t) for e in TOGGLE_ENTITIES for c, t in corners_temps()]
    lo = {k: TOGGLE_LO_GHZ for k in keys}
    hi = {k: TOGGLE_HI_GHZ for k in keys}
    runs = B.run_specs([toggle_spec(*k, TOGGLE_LO_GHZ) for k in keys], workers=workers)
    alive = [k for k, r in zip(keys, runs) if toggle_pass(k[0], r)]
    result = {k: float("nan") for k in keys}
    for i in range(TOGGLE_STEPS):
        mids = {k: math.sqrt(lo[k] * hi[k]) for k in alive}
        log(f"toggle bisection step {i + 1}/{TOGGLE_STEPS}: {len(alive)} searches")
        runs = B.run_specs([toggle_spec(*k, round(mids[k], 2)) for k in alive], workers=workers)
        for k, r in zip(alive, runs):
            if toggle_pass(k[0], r):
                lo[k] = mids[k]
            else:
                hi[k] = mids[k]
    for k in alive:
        result[k] = lo[k]
    return result


def ka_specs() -> list[tuple[str, float, B.Spec]]:
    """Latch delay versus bias fraction (typ, 27 degC), reference mirror in the bench."""
    from ..hbt.ft import peak_ft_current_ma

    ipk_ma = peak_ft_current_ma(1, 27.0, "hbt_typ", design.VCE_SWITCH_V)
    out = []
    for frac in KA_FRACTIONS:
        iref = frac * ipk_ma * 1e-3
        inst = (f"IREF VCC VBIAS {iref:.6g}\n"
                "XQREF VBIAS VBIAS EREF 0 npn13G2 Nx=1\n"
                "XRREF EREF 0 0 rppd w=2u l=1.55u b=0")
        variants = [("latch", None)] + [(f"ka{c:g}", c) for c in KA_CUTS_PCT]
        for label, cut in variants:
            cell = "irb_cml_latch" if cut is None else "irb_cml_latch_ka"
            overrides = {} if cut is None else {"irb_cml_latch_ka": netlist.latch_ka_cdl(cut)}
            spec = B.std_spec(cell, "hbt_typ", 27.0, overrides=overrides,
                              variant=f"kasweep_{label}_f{frac:g}", params={"BIAS_INST": inst})
            out.append((label, frac, spec))
    return out


def cut_specs() -> list[tuple[float, B.Spec]]:
    """Keep-alive latch at each cut, every corner/temperature, with irb_bias."""
    out = []
    for cut in (0.0,) + KA_CUTS_PCT:
        for corner, temp in corners_temps():
            out.append((cut, B.std_spec("irb_cml_latch_ka", corner, temp, overrides={
                "irb_cml_latch_ka": netlist.latch_ka_cdl(cut)}, variant=f"cut{cut:g}")))
    return out


# ------------------------------------------------------------------ writing
def fmt(v, nd=2) -> str:
    if v is None or (isinstance(v, float) and math.isnan(v)):
        return "-"
    return f"{v:.{nd}f}"


def write_csv(path: Path, header: list[str], rows: list[list]) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(header)
        w.writerows(rows)


def md_table(header: list[str], rows: list[list[str]]) -> str:
    """A markdown table, with the command that regenerates it named beside it."""
    lines = [f"*Table regenerated by `{COMMAND}`.*", "",
             "| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = parser(__name__, __doc__)
    ap.add_argument("--workers", type=int_at_least(1, "--workers"), default=None, help="parallel ngspice runs (default: all cores)")
    ap.add_argument("--post-extraction", action="store_true",
                    help="only rewrite the post-extraction section from the committed CSVs (no simulation)")
    args = ap.parse_args(argv)
    if args.post_extraction:
        try:
            refresh_post_extraction()
        except (FileNotFoundError, ValueError) as e:
            print(f"error: {e}")
            return 2
        log(f"rewrote the post-extraction section of {REPORT_MD.relative_to(REPO)}")
        return 0
    t_start = time.time()
    from ..hbt.ft import peak_ft_current_ma

    netlist.write_latch_ka()  # the committed default cut, regenerated from the template

    # 1) standard runs: every cell, corner, temperature, supply
    specs = standard_specs()
    log(f"standard benches: {len(specs)} runs (7 cells x 9 corner/temperatures x 3 supplies)")
    runs = B.run_specs(specs, workers=args.workers)
    std = {}
    vce_rows, fail = [], []
    for r in runs:
        s = r.spec
        key = (s.cell, s.corner, s.temp_c, s.vcc_v)
        if s.bench == "arb":
            m = B.measure_arb(r, [x * 1e-12 for x in ARB_SWEEP_PS])
            m["q_by_skew"] = dict(zip(ARB_SWEEP_PS, m["q_v"]))
            m["smallest_skew_ps"] = arb_smallest_skew_ps(m["q_by_skew"])
        else:
            m = B.MEASURES[s.bench](r)
            fail += B.failures(r, m)
        std[key] = m
        for dev, v in r.vce():
            vce_rows.append((s.cell, dev.removeprefix("xdut."), s.corner, s.temp_c, s.vcc_v, v))
    log(f"standard benches done ({len(fail)} check failures)")

    # 2) toggle rates
    log(f"toggle rates: bisection {TOGGLE_LO_GHZ:g}-{TOGGLE_HI_GHZ:g} GHz, {TOGGLE_STEPS} steps")
    toggle = toggle_search(args.workers)
    n_toggle = len(toggle) * (TOGGLE_STEPS + 1)
    log("toggle rates done")

    # 3) keep-alive: cut sweep over corners, and bias-fraction sweep at typ 27 degC
    cspecs = cut_specs()
    kspecs = ka_specs()
    log(f"keep-alive: {len(cspecs)} cut runs + {len(kspecs)} bias-fraction runs")
    cruns = B.run_specs([s for _, s in cspecs] + [s for _, _, s in kspecs], workers=args.workers)
    cut_meas = {}
    for (cut, s), r in zip(cspecs, cruns[:len(cspecs)]):
        cut_meas[(cut, s.corner, s.temp_c)] = B.measure_latch(r)
    ka_meas = {}
    for (label, frac, s), r in zip(kspecs, cruns[len(cspecs):]):
        ka_meas[(label, frac)] = B.measure_latch(r)
    log("keep-alive done")

    write_all(std, vce_rows, toggle, cut_meas, ka_meas, fail, peak_ft_current_ma, time.time() - t_start,
              len(specs) + n_toggle + len(cspecs) + len(kspecs))
    log(f"wrote {REPORT_MD.relative_to(REPO)} and {REPORT_DIR.relative_to(REPO)}/ in {time.time() - t_start:.0f} s")
    return 0


def write_all(std, vce_rows, toggle, cut_meas, ka_meas, fail, peak_ft_current_ma, elapsed_s, n_runs):
    nominal = design.VCC_V
    ct = corners_temps()
    ct_hdr = [f"{c.removeprefix('hbt_')} {t:g}°C" for c, t in ct]
    md: list[str] = []
    md.append("# HBT CML core cells: circuit-level results\n")
    md.append(f"Regenerated by `{COMMAND}` ({n_runs} ngspice runs, {elapsed_s / 60:.0f} min on this machine). "
              "Schematic netlists (the committed CDL of `cells/`, converted for ngspice), kit models, "
              "corners hbt_typ/bcs/wcs (paired with res_typ/bcs/wcs and mos_tt/ff/ss), "
              "every run with `.options warn=1` and any safe-operating-area warning treated as a failure. "
              "Benches: `spice/hbt/*.spice`; CSV beside this page in `reports/hbt_core/`.\n")
    if fail:
        md.append("## Check failures\n")
        md += [f"- {f}" for f in fail]
        md.append("")

    # --- supply and VCE
    vmin, vnom, vmax = design.supplies_v()
    md.append("## Supply\n")
    md.append(f"**VCC = {design.VCC_V:g} V ± {design.VCC_TOL:.0%}** ({vmin:g}–{vmax:g} V) for every HBT CML cell; "
              f"irb_cml2cmos also takes the row cells' VDD = {design.VDD_V:g} V.\n")
    md.append("Why: a latch stacks its load swing (0.3 V), the upper pair, the clock pair (whose base sits one "
              "emitter-follower Vbe below VCC) and a degenerated tail mirror (~0.2 V on its rppd). At −40 °C the two "
              "Vbe are ~0.95 V each, so the tail needs VCC ≳ 2.4 V to stay out of saturation at the low end; at the "
              "high end the tail's VCE grows with VCC while BVCEO (1.4 V min in the kit's process spec) caps it. "
              "2.6 V ± 5 % keeps every tail at VCE ≥ ~0.4 V cold/low and every device below 1.4 V hot/high. "
              "One-level cells (buffer, ring stages) drop the clock pair's Vbe in a 1 kΩ resistor (RC) so their tail "
              "sees the same collector voltage as a latch tail.\n")
    # VCE table
    worst: dict = {}
    for cell, dev, corner, temp, vcc, v in vce_rows:
        k = (cell, dev, corner, temp)
        if k not in worst or v > worst[k][0]:
            worst[k] = (v, vcc)
    rows = [[cell, dev, corner, f"{temp:g}", f"{v:.3f}", f"{vcc:g}", f"{design.VCE_BAR_V - v:.3f}"]
            for (cell, dev, corner, temp), (v, vcc) in sorted(worst.items())]
    write_csv(REPORT_DIR / "vce_max.csv",
              ["cell", "device", "corner", "temp_c", "vce_max_v", "at_vcc_v", "margin_to_1v4_v"], rows)
    per_cell = {}
    for (cell, dev, corner, temp), (v, vcc) in worst.items():
        if cell not in per_cell or v > per_cell[cell][0]:
            per_cell[cell] = (v, dev, corner, temp, vcc)
    md.append("### Maximum VCE\n")
    md.append("Over the operating point and the whole transient of each cell's bench, every npn13G2 of the cell, "
              f"{len(ct)} corner/temperatures × VCC {vmin:g}/{vnom:g}/{vmax:g} V. Full table (device × corner × "
              "temperature → max VCE, margin): `reports/hbt_core/vce_max.csv`. Worst device per cell:\n")
    md.append(md_table(["cell", "worst device", "corner", "T (°C)", "VCC (V)", "max VCE (V)", "margin to 1.4 V"],
                       [[c, d, co, f"{t:g}", f"{vc:g}", f"{v:.3f}", f"{design.VCE_BAR_V - v:.3f}"]
                        for c, (v, d, co, t, vc) in sorted(per_cell.items())]))
    # cell x corner x temperature: max over the cell's devices and VCC -5/0/+5 %
    md.append(f"\nMax VCE (V) and margin to {design.VCE_BAR_V:g} V per cell × corner × temperature "
              "(worst device, worst supply):\n")
    grid = {}
    for (cell, dev, corner, temp), (v, vcc) in worst.items():
        grid[(cell, corner, temp)] = max(grid.get((cell, corner, temp), 0.0), v)
    md.append(md_table(["cell"] + [f"{c.removeprefix('hbt_')} {t:g}°C" for c, t in ct],
                       [[cell] + [f"{grid[(cell, c, t)]:.3f} ({design.VCE_BAR_V - grid[(cell, c, t)]:+.3f})"
                                  for c, t in ct] for cell in sorted(per_cell)]))
    mono = _vce_monotone(vce_rows)
    md.append(f"\nVCE max rises with VCC for {mono[0]} of {mono[1]} device × corner × temperature entries "
              "(the tests check VCE at VCC + 5 %). No run printed a safe-operating-area warning "
              "(any would have stopped this report).\n")

    # --- bias
    md.append("## Bias: irb_bias and the tail currents\n")
    md.append("irb_bias is a Vbe multiplier (one npn13G2, three rppd): VBIAS = (1 + R1/R2)·Vbe. Each tail mirror "
              "(npn13G2 Nx=1 over 235 Ω rppd) then carries ≈ (R1/R2)·Vbe/R_E: it falls with temperature as Vbe "
              "does, tracking the peak-fT current, and the swing I·R_L does not depend on the resistor corner "
              "(same rppd everywhere).\n")
    md.append(f"Peak-fT current from `reports/delay_model/peak_ft.csv` (Nx=1, VCE = {design.VCE_SWITCH_V:g} V, "
              "the lowest VCE in that table; our switches run at VCE ≈ 0.6–1.0 V where the peak-fT current is "
              "somewhat lower, so the true fraction is somewhat higher than shown). "
              f"Targets: every tail below {design.TAIL_PEAK_FT_MAX:.0%} and above the stated minimum "
              f"{design.TAIL_PEAK_FT_MIN:.0%} of it, all cells, all supplies.\n")
    trows, tcsv = [], []
    for corner, temp in ct:
        ipk = peak_ft_current_ma(1, temp, corner, design.VCE_SWITCH_V)
        tails = [i for (cell, co, te, vcc), m in std.items() if co == corner and te == temp
                 for i in m.get("i_tail_ma", [])]
        buf_nom = std[("irb_cml_buf", corner, temp, nominal)]
        lo, hi = min(tails), max(tails)
        trows.append([corner, f"{temp:g}", fmt(buf_nom["vbias_v"], 3), fmt(buf_nom["i_tail_ma"][0], 3),
                      fmt(lo, 3), fmt(hi, 3), fmt(ipk, 3), f"{lo / ipk:.0%}–{hi / ipk:.0%}"])
        tcsv.append([corner, temp, buf_nom["vbias_v"], buf_nom["i_tail_ma"][0], lo, hi, ipk, lo / ipk, hi / ipk])
    write_csv(REPORT_DIR / "tail_currents.csv", ["corner", "temp_c", "vbias_v", "i_tail_buf_ma", "i_tail_min_ma",
                                                  "i_tail_max_ma", "i_peak_ft_ma", "frac_min", "frac_max"], tcsv)
    md.append(md_table(["corner", "T (°C)", "VBIAS (V)", "buf tail (mA)", "min tail (mA)", "max tail (mA)",
                        "peak-fT I (mA)", "fraction"], trows))
    md.append("\n(min/max over every tail of every cell and VCC ± 5 %; `reports/hbt_core/tail_currents.csv`.)\n")

    # --- per cell tables
    md.append("## Cells at nominal supply\n")
    md.append(f"Stated swing: single-ended ≥ {design.SWING_MIN_V:g} V (nominal {design.SWING_NOM_V:g} V) and "
              f"≤ {design.SWING_MAX_V:g} V at every corner/temperature (settled levels: 95th − 5th percentile); "
              f"for the cells whose output is a keep-alive latch ({', '.join(design.KA_CELLS)}) "
              f"≥ {design.swing_min_v('irb_cml_latch_ka'):.3f} V, because in hold the sample pair's trickle follows D "
              "and takes back cut × swing (reference 000 §5). "
              "Stimuli come through a bench CML driver and every output drives a fan-out-of-one load "
              "(`spice/hbt/tb_lib.spice`).\n")

    def row(label, fn):
        return [label] + [fn(c, t) for c, t in ct]

    cell_rows = []
    g = lambda cell: (lambda c, t: std[(cell, c, t, nominal)])
    cell_rows.append(row("buf swing (V)", lambda c, t: fmt(g("irb_cml_buf")(c, t)["swing_v"], 3)))
    cell_rows.append(row("buf tail (mA)", lambda c, t: fmt(g("irb_cml_buf")(c, t)["i_tail_ma"][0], 3)))
    cell_rows.append(row("buf delay (ps)", lambda c, t: fmt(g("irb_cml_buf")(c, t)["delay_ps"])))
    cell_rows.append(row("buf max toggle (GHz)", lambda c, t: fmt(toggle[("irb_cml_buf", c, t)], 1)))
    for cell in ("irb_cml_latch", "irb_cml_latch_ka"):
        short = "latch" if cell == "irb_cml_latch" else "latch_ka"
        cell_rows.append(row(f"{short} swing (V)", lambda c, t, cell=cell: fmt(g(cell)(c, t)["swing_v"], 3)))
        cell_rows.append(row(f"{short} tail (mA)", lambda c, t, cell=cell: fmt(g(cell)(c, t)["i_tail_ma"][0], 3)))
        cell_rows.append(row(f"{short} CLK→Q (ps)", lambda c, t, cell=cell: fmt(g(cell)(c, t)["clk_q_ps"])))
    cell_rows.append(row("latch max toggle (GHz)¹", lambda c, t: fmt(toggle[("irb_cml_latch", c, t)], 1)))
    cell_rows.append(row("div2_ka swing (V)", lambda c, t: fmt(g("irb_cml_div2_ka")(c, t)["swing_v"], 3)))
    cell_rows.append(row("div2_ka max toggle (GHz)¹", lambda c, t: fmt(toggle[("irb_cml_div2_ka", c, t)], 1)))
    cell_rows.append(row("ro5 frequency (GHz)", lambda c, t: fmt(g("irb_cml_ro5")(c, t)["f_ghz"], 1)))
    cell_rows.append(row("ro5 swing (V)", lambda c, t: fmt(g("irb_cml_ro5")(c, t)["swing_v"], 3)))
    cell_rows.append(row("arb smallest skew (ps)²", lambda c, t: fmt(g("irb_cml_arb")(c, t)["smallest_skew_ps"], 1)))
    cell_rows.append(row("cml2cmos delay (ps)", lambda c, t: fmt(g("irb_cml2cmos")(c, t)["delay_ps"], 0)))
    cell_rows.append(row("cml2cmos duty (%)", lambda c, t: fmt(100 * g("irb_cml2cmos")(c, t)["duty"], 1)))
    cell_rows.append(row("cml2cmos OUT low/high (V)", lambda c, t: f"{g('irb_cml2cmos')(c, t)['out_min_v']:.2f}/"
                         f"{g('irb_cml2cmos')(c, t)['out_max_v']:.2f}"))
    md.append(md_table(["quantity"] + ct_hdr, cell_rows))
    write_csv(REPORT_DIR / "cells.csv", ["quantity"] + [f"{c}_{t:g}" for c, t in ct], cell_rows)
    md.append(f"\n¹ Highest input clock of a master-slave divide-by-2 that still divides with the stated swing "
              f"(bisection {TOGGLE_LO_GHZ:g}–{TOGGLE_HI_GHZ:g} GHz to ~4 %); for irb_cml_latch the divider is two "
              "reference latches wired as in irb_cml_div2_ka (`spice/hbt/tb_div2_latch.spice`); the buffer's figure "
              "is the highest square-wave frequency at which its output still reaches the stated swing.  \n"
              f"² Smallest |skew| such that every race at that skew or more, on the {ARB_SWEEP_PS[1] - ARB_SWEEP_PS[0]:g} ps "
              f"grid {ARB_SWEEP_PS[0]:g}…{ARB_SWEEP_PS[-1]:g} ps, gives the right answer with full swing "
              f"{B.ARB_DECIDE_S * 1e12:.0f} ps after the later edge; the races run back to back in one transient, "
              f"each {B.ARB_RACE_S * 1e12:.0f} ps after the one before, so none starts from rest (a race after a "
              "pause answers more slowly: reports/hbt_arb_pins.md measures both starts at the block's pins).  \n"
              f"cml2cmos at {1e-9 / B.C2C_PERIOD_S:g} GHz into 5 fF; delay from the input differential crossing to "
              "OUT crossing VDD/2.\n")
    arb_all = [m["smallest_skew_ps"] for (cell, c, t, v), m in std.items() if cell == "irb_cml_arb"]
    md.append(f"**Arbiter: stated smallest resolved skew {max(arb_all):.1f} ps** (worst over all corners, "
              "temperatures and supplies; schematic, races back to back at the drivers' inputs: the library's figure for "
              "any race, from rest too, at the block's pins after R+C extraction is reports/hbt_arb_pins.md's).\n")

    # --- keep-alive
    md.append("## Keep-alive versus the reference latch\n")
    md.append("irb_cml_latch_ka is irb_cml_latch plus two trickle resistors from the upper-pair emitters to the "
              "tail node (reference 000 §4): the cut of the tail current leaves the clock pair and keeps both "
              "upper pairs conducting. Cut generated by `iris_entropy.cml.netlist.latch_ka_cdl(cut_pct)`; the "
              "committed cell is 20 %. Measured cut = 1 − (clock-pair current)/(tail current) at the operating point.\n")
    krows, kcsv = [], []
    for cut in (0.0,) + KA_CUTS_PCT:
        cells = []
        for c, t in ct:
            ref = std[("irb_cml_latch", c, t, nominal)]["clk_q_ps"]
            m = cut_meas[(cut, c, t)]
            sp = (ref - m["clk_q_ps"]) / ref
            cells.append(f"{m['clk_q_ps']:.2f} ({sp:+.0%})")
            kcsv.append([cut, c, t, m["cut_measured"], ref, m["clk_q_ps"], sp])
        krows.append([f"{cut:g} % (measured {np.mean([cut_meas[(cut, c, t)]['cut_measured'] for c, t in ct]):.0%})"]
                     + cells)
    md.append("CLK→Q (ps) of irb_cml_latch_ka and speed-up over irb_cml_latch, with irb_bias:\n")
    md.append(md_table(["cut"] + ct_hdr, krows))
    write_csv(REPORT_DIR / "keep_alive_corners.csv",
              ["cut_pct", "corner", "temp_c", "cut_measured", "latch_clk_q_ps", "ka_clk_q_ps", "speedup"], kcsv)
    frows, fcsv = [], []
    for frac in KA_FRACTIONS:
        ref = ka_meas[("latch", frac)]
        r = [f"{frac:.0%}", fmt(ref["i_tail_ma"][0], 3), fmt(ref["swing_v"], 3), fmt(ref["clk_q_ps"])]
        for cut in KA_CUTS_PCT:
            m = ka_meas[(f"ka{cut:g}", frac)]
            sp = (ref["clk_q_ps"] - m["clk_q_ps"]) / ref["clk_q_ps"]
            if math.isnan(m["clk_q_ps"]):
                r.append("fails³")
            elif math.isnan(sp):
                r.append(f"{m['clk_q_ps']:.2f} (ref. fails³)")
            else:
                r.append(f"{m['clk_q_ps']:.2f} ({sp:+.0%})")
            fcsv.append([frac, cut, ref["i_tail_ma"][0], ref["clk_q_ps"], m["clk_q_ps"], sp])
        frows.append(r)
    md.append("\nAgainst bias fraction (hbt_typ, 27 °C; the bench replaces irb_bias by a mirror reference fed with "
              "fraction × peak-fT current; R_L is the cell's, so the swing scales with the current):\n")
    md.append(md_table(["tail / peak-fT I", "tail (mA)", "swing (V)", "latch CLK→Q (ps)"]
                       + [f"ka {c:g} % CLK→Q (speed-up)" for c in KA_CUTS_PCT], frows))
    md.append(f"\n³ No CLK→Q figure: the latch does not pass its own check there (Q at the stated swing, "
              f"≥ {design.SWING_MIN_V:g} V reference / ≥ {design.swing_min_v('irb_cml_latch_ka'):.3f} V keep-alive, "
              "agreeing with D before the next edge) -- at low tail current the swing I·R_L is near or below that minimum.\n")
    write_csv(REPORT_DIR / "keep_alive_bias.csv",
              ["fraction", "cut_pct", "i_tail_ma", "latch_clk_q_ps", "ka_clk_q_ps", "speedup"], fcsv)

    # --- comparison with the probe
    typ = ("hbt_typ", 27.0)
    md.append("\n## Against the ideal-source probe\n")
    md.append("A probe with ideal tail sources and ideal wires at 40 % of peak-fT current measured about 6 ps CLK→Q "
              "and 98 GHz toggle. Ours, with real mirrors, irb_bias, the clock emitter followers inside the latch "
              "and a fan-out-of-one load, at hbt_typ 27 °C: "
              f"CLK→Q {std[('irb_cml_latch', *typ, nominal)]['clk_q_ps']:.1f} ps (reference latch), "
              f"{std[('irb_cml_latch_ka', *typ, nominal)]['clk_q_ps']:.1f} ps (keep-alive 20 %); "
              f"divider toggle {fmt(toggle[('irb_cml_latch', *typ)], 1)} GHz (reference) / "
              f"{fmt(toggle[('irb_cml_div2_ka', *typ)], 1)} GHz (irb_cml_div2_ka); tail "
              f"{std[('irb_cml_latch', *typ, nominal)]['i_tail_ma'][0]:.2f} mA.\n")
    md += post_extraction_md()
    REPORT_MD.parent.mkdir(parents=True, exist_ok=True)
    REPORT_MD.write_text("\n".join(md) + "\n")


# ---------------------------------------------------------------- after extraction
POST_BEGIN = "<!-- post-extraction section: python -m iris_entropy.cml.report --post-extraction -->"
POST_END = "<!-- end of post-extraction section -->"
RC_CSV = REPO / "reports" / "hbt_extracted_rc" / "rc_vs_conly.csv"
TOGGLE_CSV = REPO / "reports" / "hbt_extracted" / "toggle.csv"
# (cell, schematic row of cells.csv, figure of rc_vs_conly.csv, digits)
POST_ROWS = (
    ("irb_cml_buf", "buf swing (V)", "swing_v", 3), ("irb_cml_buf", "buf tail (mA)", "i_tail_ma", 3),
    ("irb_cml_buf", "buf delay (ps)", "delay_ps", 2),
    ("irb_cml_latch", "latch swing (V)", "swing_v", 3), ("irb_cml_latch", "latch tail (mA)", "i_tail_ma", 3),
    ("irb_cml_latch", "latch CLK→Q (ps)", "clk_q_ps", 2),
    ("irb_cml_latch_ka", "latch_ka swing (V)", "swing_v", 3),
    ("irb_cml_latch_ka", "latch_ka tail (mA)", "i_tail_ma", 3),
    ("irb_cml_latch_ka", "latch_ka CLK→Q (ps)", "clk_q_ps", 2),
    ("irb_cml_div2_ka", "div2_ka swing (V)", "swing_v", 3),
    ("irb_cml_ro5", "ro5 frequency (GHz)", "f_ghz", 2), ("irb_cml_ro5", "ro5 swing (V)", "swing_v", 3),
    ("irb_cml2cmos", "cml2cmos delay (ps)", "delay_ps", 1),
)
TOGGLE_ROWS = (("irb_cml_buf", "buf max toggle (GHz)"), ("irb_cml_latch", "latch max toggle (GHz)¹"),
               ("irb_cml_div2_ka", "div2_ka max toggle (GHz)¹"))


def _read_csv(path: Path, what: str) -> list[dict]:
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: {what}")
    with open(path, newline="") as fh:
        return list(csv.DictReader(fh))


def post_extraction_md() -> list[str]:
    """Schematic and post-extraction columns side by side, every corner/temperature, read from
    the committed CSVs of the three commands named in the section (no simulation here)."""
    ct = [(c, t) for c in design.CORNERS for t in design.TEMPS_C]
    sch = {r["quantity"]: r for r in _read_csv(REPORT_DIR / "cells.csv", "run python -m iris_entropy.cml.report")}
    rc: dict = {}
    for r in _read_csv(RC_CSV, "run python -m iris_entropy.blocks.extracted_rc"):
        rc[(r["cell"], r["corner"], float(r["temp_c"]), r["figure"])] = (float(r["c_only"]), float(r["r_plus_c"]))
    tog: dict = {}
    for r in _read_csv(TOGGLE_CSV, "run python -m iris_entropy.blocks.extracted"):
        if r["kind"] == "ext" and r["bias"] == "irb_bias":
            tog[(r["entity"], r["corner"], float(r["temp_c"]))] = float(r["max_toggle_ghz"])
    head = "| quantity | " + " | ".join(f"{c.removeprefix('hbt_')} {t:g}°C" for c, t in ct) + " |"
    md = ["", POST_BEGIN, "## After extraction, beside the schematic", "",
          "Each cell: schematic / C-only extracted / **R+C extracted** (kpex; R+C is the layout as drawn, wire "
          "resistance included, checked at every corner by tests/test_hbt_extracted_rc.py; C-only is checked "
          "at both supplies by tests/test_hbt_extracted.py and is what lib/hbt/ and the datasheets give). "
          "Schematic columns from `reports/hbt_core/cells.csv` (`python -m iris_entropy.cml.report`), extracted "
          "ones from `reports/hbt_extracted_rc/rc_vs_conly.csv` (`python -m iris_entropy.blocks.extracted_rc`); "
          "maximum toggle after extraction (C-only, where it was searched) from `reports/hbt_extracted/toggle.csv` "
          "(`python -m iris_entropy.blocks.extracted`). Nominal VCC, same benches as above.", "",
          head, "|---|" + "---|" * len(ct)]
    for cell, q, fig, nd in POST_ROWS:
        cols = []
        for c, t in ct:
            s_v = sch[q][f"{c}_{t:g}"]
            a, b = rc.get((cell, c, t, fig), (float("nan"), float("nan")))
            cols.append(f"{s_v} / {fmt(a, nd)} / **{fmt(b, nd)}**")
        md.append(f"| {q} | " + " | ".join(cols) + " |")
    for cell, q in TOGGLE_ROWS:
        cols = [f"{sch[q][f'{c}_{t:g}']} / {fmt(tog.get((cell, c, t), float('nan')), 1)} / -" for c, t in ct]
        md.append(f"| {q} | " + " | ".join(cols) + " |")
    md += ["", "'-': not searched on that extraction (the toggle search runs the divider bisection per corner; "
           "the C-only search covers the corners of reports/hbt_extracted.md). The irb_cml_div2_ka goal and "
           "what limits it: reports/hbt_extracted.md, 'Maximum toggle'.", POST_END]
    return md


def refresh_post_extraction() -> None:
    """Rewrite only the post-extraction section of reports/hbt_core.md from the CSVs."""
    if not REPORT_MD.is_file():
        raise FileNotFoundError(f"{REPORT_MD} is missing: run python -m iris_entropy.cml.report")
    text = REPORT_MD.read_text()
    new = "\n".join(post_extraction_md()[1:])
    if POST_BEGIN in text and POST_END in text:
        a, b = text.index(POST_BEGIN), text.index(POST_END) + len(POST_END)
        REPORT_MD.write_text(text[:a] + new + text[b:])
    else:   # a report written before the section existed: the full run puts it last, so does this
        REPORT_MD.write_text(text.rstrip("\n") + "\n\n" + new + "\n")


def _vce_monotone(vce_rows) -> tuple[int, int]:
    by = {}
    for cell, dev, corner, temp, vcc, v in vce_rows:
        by.setdefault((cell, dev, corner, temp), {})[vcc] = v
    n = ok = 0
    for d in by.values():
        if len(d) == 3:
            n += 1
            a, b, c = (d[k] for k in sorted(d))
            ok += int(a <= b + 1e-3 and b <= c + 1e-3)
    return ok, n


if __name__ == "__main__":
    raise SystemExit(main())
