"""What it takes for the R+C extracted HBT blocks to pass at the slow hot corner:
``python -m iris_entropy.blocks.rc_margin`` writes reports/hbt_rc_margin.md (CSV and plot in
reports/hbt_rc_margin/).

Before their tail paths were shortened (router.plan.short_tail_path) irb_cml_div2_ka did
not divide and irb_cml_arb did not resolve its smallest stated skew at hbt_wcs 125 degC on
the R+C netlists (reports/hbt_extracted_rc.md); this study found where the loss sat, and on
the current layouts shows the margin left.  The levers, measured on the same standard
benches (iris_entropy.blocks.extracted.std_batch settings):

* **wire R**: every resistor of every R+C netlist (the blocks and the extracted irb_bias)
  scaled by a factor -- what a layout with fewer or wider via stacks would have to reach;
* **tail-path R**: the same scaling on the tail path's resistors only (ground and the
  tail-mirror emitter nets), all of them or only their via cuts -- where the loss sits and
  whether more cuts alone would do;
* **tail current**: irb_bias replaced by the bench mirror (``extracted._mirror``) set to a
  fraction of the npn13G2 peak-fT current at that corner and temperature, on the R+C
  netlists as drawn -- what a re-biased design would have to carry; hbt_bcs -40 degC is run
  too because the swing window's ceiling (0.4 V) binds there.
"""
from __future__ import annotations

import csv
import dataclasses
import re
import time
from pathlib import Path

import numpy as np

from ..command import parser
from .. import sim
from ..cml import benches as B
from ..cml import design
from ..errors import IrisError
from ..router.plan import GROUND_NAMES
from . import extracted as E
from .extracted_rc import measures

REPORT_MD = Path(__file__).resolve().parents[2] / "reports" / "hbt_rc_margin.md"
REPORT_DIR = REPORT_MD.with_suffix("")
COMMAND = "python -m iris_entropy.blocks.rc_margin"
CELLS = ("irb_cml_buf", "irb_cml_latch", "irb_cml_div2_ka", "irb_cml_arb")
R_SCALES = (1.0, 0.5, 0.35, 0.25)
VIA_CUT_OHM = 9.0   # kpex's resistance of one Via1/Via2 cut (the kit's RPV), ohm
TAIL_CELLS = ("irb_cml_buf", "irb_cml_div2_ka", "irb_cml_arb")
TAIL_FRACS = (0.33, 0.36, 0.40, 0.45, 0.50)
SLOW_HOT = ("hbt_wcs", 125.0)
LEVER_TAIL = "tail-path R scale"
LEVER_CUTS = "tail-path cut R scale"
FAST_COLD = ("hbt_bcs", -40.0)
_R_LINE = re.compile(r"^(R\S*\s+\S+\s+\S+\s+)(\S+)(.*)$", re.S)


def scale_resistors(text: str, scale: float, what: str = "netlist", select=None) -> str:
    """``text`` with the value of every R element line multiplied by ``scale`` (> 0); with
    ``select(node_a, node_b, ohm) -> bool``, only the lines it selects."""
    if not scale > 0:
        raise IrisError(f"{what}: resistor scale must be > 0, got {scale!r}")
    out, n = [], 0
    for line in text.splitlines(keepends=True):
        m = _R_LINE.match(line)
        if m:
            try:
                v = float(m.group(2))
            except ValueError:
                raise IrisError(f"{what}: resistor line with a non-numeric value: {line.strip()!r}") from None
            a, b = m.group(1).split()[1:3]
            if select is None or select(a, b, v):
                line = f"{m.group(1)}{v * scale!r}{m.group(3)}"
                n += 1
        out.append(line)
    if n == 0:
        raise IrisError(f"{what}: no resistor lines to scale (is it an R+C netlist?)")
    return "".join(out)


def tail_path_nets(x: E.Extracted) -> frozenset[str]:
    """The nets the tail currents flow through: ground and every tail-mirror emitter net
    (an npn13G2 whose base is on VBIAS)."""
    emitters = {x.net(d[1][2]) for d in E.tail_devices(x)}
    grounds = {p for p in x.pins if p.upper() in GROUND_NAMES}
    return frozenset(emitters | grounds)


# which resistors a lever scales: every one, or those of the tail path (all, or only its cuts)
SELECTIONS = ("all", "tail path", "tail-path cuts")


def _selector(x: E.Extracted, selection: str):
    if selection == "all":
        return None
    nets = tail_path_nets(x)
    if selection == "tail path":
        return lambda a, b, v: x.net(a) in nets or x.net(b) in nets
    if selection == "tail-path cuts":
        return lambda a, b, v: (x.net(a) in nets or x.net(b) in nets) and v == VIA_CUT_OHM
    raise IrisError(f"unknown resistor selection {selection!r}; known: {', '.join(SELECTIONS)}")


def scaled(x: E.Extracted, scale: float, selection: str = "all") -> E.Extracted:
    """A copy of R+C netlist ``x`` with its wire resistance scaled (written beside it):
    every resistor, or those of ``selection`` (one of SELECTIONS)."""
    if "R+C" not in x.note:
        raise IrisError(f"{x.name}: not an R+C extraction ({x.path})")
    select = _selector(x, selection)
    if scale == 1.0:
        return x
    tag = {"all": "r", "tail path": "t", "tail-path cuts": "v"}[selection]
    path = x.path.with_name(f"{x.name}_ext_{tag}{scale:g}.spice")
    path.write_text(scale_resistors(x.path.read_text(), scale, str(x.path), select))
    return dataclasses.replace(x, path=path)


def _spec(cell: str, corner: str, temp_c: float) -> B.Spec:
    kw = {"skews_s": E.ARB_SKEWS_S} if cell == "irb_cml_arb" else {}
    return E.ext_std_spec(cell, corner, temp_c, **kw)


def run_sweeps() -> list[dict]:
    """Every (lever, value, cell, corner, temp) run; one row each with its measures."""
    jobs, keys, specs = [], [], []
    for scale in R_SCALES:
        bias = scaled(E.extracted("irb_bias", rc=True), scale)
        for cell in CELLS:
            s = _spec(cell, *SLOW_HOT)
            s.variant += f"_r{scale:g}"
            jobs.append(E.ext_job(s, scaled(E.extracted(cell, rc=True), scale), bias, label="rcm_r"))
            specs.append(s)
            keys.append(("wire R scale", scale, cell) + SLOW_HOT)
    for selection, lever in (("tail path", LEVER_TAIL), ("tail-path cuts", LEVER_CUTS)):
        for scale in R_SCALES[1:]:
            for cell in TAIL_CELLS:
                s = _spec(cell, *SLOW_HOT)
                s.variant += f"_{selection.replace(' ', '_')}{scale:g}"
                jobs.append(E.ext_job(s, scaled(E.extracted(cell, rc=True), scale, selection),
                                      E.extracted("irb_bias", rc=True), label="rcm_t"))
                specs.append(s)
                keys.append((lever, scale, cell) + SLOW_HOT)
    bias = E.extracted("irb_bias", rc=True)
    for frac in TAIL_FRACS:
        for corner, temp in (SLOW_HOT, FAST_COLD):
            for cell in CELLS:
                s = _spec(cell, corner, temp)
                s.params["BIAS_INST"] = E._mirror(frac, temp, corner)
                s.variant += f"_f{frac:g}"
                jobs.append(E.ext_job(s, E.extracted(cell, rc=True), bias, label="rcm_f"))
                specs.append(s)
                keys.append(("tail, fraction of peak-fT current", frac, cell, corner, temp))
    # a failing bench is a result here (the table says FAIL), not an error of this command
    jobs = [dataclasses.replace(j, soa_is_error=False) for j in jobs]
    res = sim.run_many(jobs, keep_errors=True)
    rows = []
    for (lever, value, cell, corner, temp), spec, r in zip(keys, specs, res):
        rows.append({"lever": lever, "value": value, "cell": cell, "corner": corner, "temp_c": temp,
                     **measures(B.Run(spec, r))})
    return rows


def _verdict(row: dict) -> str:
    if row.get("error"):
        return "no result: " + row["error"].splitlines()[-1][:60]
    return "pass" if not row["fails"] else "FAIL: " + "; ".join(
        f.split(": ", 1)[-1] if isinstance(f, str) else str(f) for f in row["fails"])


def _fig(row: dict) -> str:
    if row["cell"] == "irb_cml_arb":
        if "q_bfirst_v" not in row:
            return "-"
        return f"Q {row['q_bfirst_v']:+.3f} / {row['q_afirst_v']:+.3f} V"
    parts = []
    if "i_tail_ma" in row:
        parts.append(f"tail {row['i_tail_ma']:.3f} mA")
    if "swing_v" in row:
        parts.append(f"swing {row['swing_v']:.3f} V")
    for k, unit in (("delay_ps", "ps"), ("clk_q_ps", "ps CLK-Q")):
        if k in row and np.isfinite(row[k]):
            parts.append(f"{row[k]:.2f} {unit}")
    return ", ".join(parts) or "-"


def _plot(rows: list[dict], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
    for i, lever in enumerate(("wire R scale", "tail, fraction of peak-fT current")):
        for cell, mk in (("irb_cml_div2_ka", "o"), ("irb_cml_buf", "s"), ("irb_cml_latch", "^")):
            pts = [(r["value"], r["swing_v"]) for r in rows if r["lever"] == lever and r["cell"] == cell
                   and (r["corner"], r["temp_c"]) == SLOW_HOT and "swing_v" in r]
            if pts:
                ax[i].plot(*zip(*sorted(pts)), marker=mk, label=cell)
        arb = [(r["value"], min(abs(r["q_bfirst_v"]), r["q_afirst_v"])) for r in rows
               if r["lever"] == lever and r["cell"] == "irb_cml_arb" and (r["corner"], r["temp_c"]) == SLOW_HOT
               and "q_bfirst_v" in r]
        if arb:
            ax[i].plot(*zip(*sorted(arb)), marker="x", label="irb_cml_arb weakest |Q|")
        ax[i].axhline(design.swing_min_v("irb_cml_div2_ka"), color="grey", ls=":", lw=1)
        ax[i].axhline(design.swing_min_v("irb_cml_arb"), color="grey", ls="--", lw=1)
        ax[i].set_xlabel(lever)
        ax[i].set_ylabel("V, hbt_wcs 125 C, R+C")
        ax[i].grid(alpha=0.3)
    ax[0].invert_xaxis()
    ax[1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def _write(rows: list[dict], elapsed_s: float) -> None:
    with open(REPORT_DIR / "sweeps.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        keys = ("lever", "value", "cell", "corner", "temp_c", "i_tail_ma", "swing_v", "delay_ps", "clk_q_ps",
                "q_bfirst_v", "q_afirst_v")
        w.writerow(keys + ("verdict",))
        for r in rows:
            w.writerow([r.get(k, "") for k in keys] + [_verdict(r)])
    _plot(rows, REPORT_DIR / "margin.png")

    def table(lever, corner_temps):
        out = ["| value | corner | T C | cell | figures | checks |", "|---|---|---|---|---|---|"]
        for r in rows:
            if r["lever"] == lever and (r["corner"], r["temp_c"]) in corner_temps:
                out.append(f"| {r['value']:g} | {r['corner']} | {r['temp_c']:g} | {r['cell']} | {_fig(r)} | "
                           f"{_verdict(r)} |")
        return out

    def all_pass(lever, value, corner_temps):
        sel = [r for r in rows if r["lever"] == lever and r["value"] == value
               and (r["corner"], r["temp_c"]) in corner_temps]
        return bool(sel) and all(_verdict(r) == "pass" for r in sel)

    r_ok = [v for v in R_SCALES if all_pass("wire R scale", v, (SLOW_HOT,))]
    t_ok = [v for v in R_SCALES[1:] if all_pass(LEVER_TAIL, v, (SLOW_HOT,))]
    c_ok = [v for v in R_SCALES[1:] if all_pass(LEVER_CUTS, v, (SLOW_HOT,))]
    f_ok = [v for v in TAIL_FRACS if all_pass("tail, fraction of peak-fT current", v, (SLOW_HOT, FAST_COLD))]
    L = ["# HBT blocks on R+C: what passing at the slow hot corner takes", "",
         f"Regenerated by `{COMMAND}` ({elapsed_s / 60:.1f} min on {E._n_cores()}; every run in "
         "`reports/hbt_rc_margin/sweeps.csv`). Netlists: the R+C extraction of reports/hbt_extracted_rc.md "
         "(kpex RC mode, EmWind as a recognition layer) of the committed layouts; benches: the extracted "
         f"standard benches (irb_cml_div2_ka clocked at {1e-9 / B.DIV_PERIOD_S:g} GHz, iris_entropy.cml.benches; "
         f"arbiter at +-{design.ARB_SKEW_MIN_PS:g} ps, answer at least {design.swing_min_v('irb_cml_arb'):g} V). "
         "Dotted line in the plot: the divider's minimum swing; dashed: the arbiter's.", "",
         "![swing and arbiter answer against the two levers](hbt_rc_margin/margin.png)", "",
         "## Lever 1: wire resistance", "",
         "Every resistor of the R+C netlists of the block and of its irb_bias multiplied by the scale "
         "(1 = as drawn; 9 ohm per Via1/Via2 cut, the kit's own RPV).", ""]
    L += table("wire R scale", (SLOW_HOT,))
    L += ["", "## Where the wire R acts: the tail path", "",
          "Lever 1 again, on the resistors of the tail path only: the ground net and every tail-mirror "
          "emitter net (npn13G2 with its base on VBIAS, to its degeneration rppd); the block's other "
          "nets and irb_bias as drawn. First every resistor of those nets, then only their Via1/Via2 "
          f"cuts ({VIA_CUT_OHM:g} ohm each): what more cuts per via, with the metal as drawn, would give.",
          ""]
    L += table(LEVER_TAIL, (SLOW_HOT,))
    L += [""]
    L += table(LEVER_CUTS, (SLOW_HOT,))
    L += ["", "## Lever 2: tail current", "",
          "irb_bias replaced by the bench mirror (reference npn13G2 over the same 235 ohm rppd) at a fraction "
          "of the peak-fT current of that corner and temperature; netlists as drawn. hbt_bcs -40 degC shows "
          "the swing ceiling (0.4 V) the same fraction meets at the fast cold corner. The mirror's reference "
          "current is ideal and knows the corner (it is set from the peak-fT current extracted at that corner "
          "and temperature, iris_entropy.hbt.ft): a re-biased irb_bias has to land inside the passing band "
          "with its own temperature and corner spread.", ""]
    L += table("tail, fraction of peak-fT current", (SLOW_HOT, FAST_COLD))
    L += ["", "## Result", "",
          ("Wire R: every bench passes at hbt_wcs 125 degC only with the wire resistance scaled to "
           f"{max(r_ok):g} or below of the drawn layout's." if r_ok else
           "Wire R: no scale tried makes every bench pass at hbt_wcs 125 degC."),
          ("Tail path: every bench of " + ", ".join(TAIL_CELLS) + " passes at hbt_wcs 125 degC with the "
           f"tail path's resistance scaled to {max(t_ok):g} or below (the rest as drawn)." if t_ok else
           "Tail path: no scale of the tail path's resistance tried makes every bench pass."),
          ("Tail-path cuts: every bench passes with the cut resistance scaled to "
           f"{max(c_ok):g} or below (metal as drawn)." if c_ok else
           "Tail-path cuts: no scale of the tail path's cut resistance tried (down to "
           f"{min(R_SCALES):g}, i.e. {1 / min(R_SCALES):g} x the cuts) makes every bench pass: its metal "
           "has to be wider or shorter too."),
          ("Tail current: every bench passes at both hbt_wcs 125 degC and hbt_bcs -40 degC with the tail at "
           + ", ".join(f"{v:g}" for v in f_ok) + " of the peak-fT current." if f_ok else
           "Tail current: no fraction tried passes at both hbt_wcs 125 degC and hbt_bcs -40 degC "
           "(too little current fails the slow hot corner, too much the swing ceiling at the fast cold one)."),
          ""]
    REPORT_MD.write_text("\n".join(L))


def main(argv=None) -> int:
    ap = parser(__name__, __doc__, "write reports/hbt_rc_margin.md")
    ap.parse_args(argv)
    t0 = time.time()
    REPORT_DIR.mkdir(parents=True, exist_ok=True)
    print(f"[rc_margin] extracting R+C netlists", flush=True)
    for c in CELLS + ("irb_bias",):
        E.extracted(c, rc=True)
    n = len(R_SCALES) * len(CELLS) + 2 * (len(R_SCALES) - 1) * len(TAIL_CELLS) + 2 * len(TAIL_FRACS) * len(CELLS)
    print(f"[rc_margin] running {n} benches "
          f"({time.time() - t0:.0f} s)", flush=True)
    rows = run_sweeps()
    print(f"[rc_margin] benches done ({time.time() - t0:.0f} s)", flush=True)
    _write(rows, time.time() - t0)
    print(f"[rc_margin] wrote {REPORT_MD} ({time.time() - t0:.0f} s)", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
