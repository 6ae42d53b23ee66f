"""Liberty of the eight HBT blocks, from ngspice runs on their extracted (C-only) netlists.

``python -m iris_entropy.blocks.liberty`` writes ``lib/hbt/iris_entropy_hbt_<corner>.lib``
for hbt_typ at -40/27/125 degC and hbt_wcs at 125 degC (VCC 2.6 V).

What each number is (all on the kpex CC-mode netlists of iris_entropy.blocks.extracted,
capacitances only -- no wire resistance, see there):

* pin ``capacitance``: input pins, AC 1 GHz, Im(Y)/(2 pi f) seen by the pin's source with
  the block at its DC state (each _P input high = VCC, _N low = VCC - 0.3 V), VBIAS
  from the extracted irb_bias.  VBIAS itself is an analog bias input and is not given
  a capacitance (it is driven by irb_bias, not by a logic net).
* timing: one scalar per arc, from the same standard bench as the checks
  (iris_entropy.cml.benches std_spec: 5 ps input edges from a CML driver, fan-out of
  one CML buffer): cell_rise/cell_fall are the mean differential-crossing delays,
  rise/fall_transition the 20-80 % single-ended output edges.  Differential pins are
  paired with ``complementary_pin``; arcs are given on the _P pins (the _N pins are the
  same arcs, inverted).  Latch: CLK_P rising_edge -> Q_P; divider: CLK_P falling_edge ->
  OUT_P (its output latch is the slave, transparent while CLK_P is low).
  irb_cml_ro5 (an oscillator), irb_cml_arb (a race resolver: its output is
  a decision, not a delay) and irb_bias have no timing arcs.
* ``cell_leakage_power`` is the static supply power VCC x ICC (plus VDD x IDD for
  irb_cml2cmos), and the user attribute ``static_supply_current_ma`` gives ICC.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .. import sim, spec
from ..build import REPO
from ..cml import benches as B
from ..cml import design, netlist
from . import extracted as E
from .cells import built

LIB_DIR = REPO / "lib" / "hbt"
CORNERS = spec.load().hbt_corners   # spec/library.toml [[hbt_corner]]
COMMAND = "python -m iris_entropy.blocks.liberty"
RECHAR_TOL = 0.02   # the committed numbers agree with a fresh characterisation within 2 %
AC_F_HZ = 1e9
SW_V = 0.3


def corner_name(corner: str, temp_c: float) -> str:
    """'hbt_typ', -40 -> 'typ_m40C'."""
    return f"{corner.removeprefix('hbt_')}_{'m' if temp_c < 0 else ''}{abs(temp_c):g}C"


def lib_path(corner: str, temp_c: float) -> Path:
    return LIB_DIR / f"iris_entropy_hbt_{corner_name(corner, temp_c)}.lib"


def pininfo(cell: str) -> dict[str, str]:
    m = re.search(r"(?m)^\*\.PININFO\s+(.*)$", netlist.cell_cdl(cell))
    return dict(p.split(":") for p in m.group(1).split())


def static_deck(cell: str) -> tuple[str, list[str]]:
    """Operating point (ICC) and one AC run per logic input (pin capacitance)."""
    x, bias = E.extracted(cell), E.extracted("irb_bias")
    info = pininfo(cell)
    ins = [p for p, d in info.items() if d == "I" and p != "VBIAS"]
    nodes, src = [], []
    for p in x.pins:
        if p == "VCC":
            nodes.append("VCCD")
        elif p == "VDD":
            nodes.append("VDDD")
        elif p == "VSS":
            nodes.append("0")
        else:
            nodes.append(p)
    for p in ins:
        level = 0.0 if p.endswith("_P") else SW_V
        src.append(f"VI_{p} VCC {p} DC {level:g} AC 0")
    lines = [f".include {B.BENCH_DIR / 'tb_lib.spice'}", f".include {bias.path}", f".include {x.path}",
             f"VCC VCC 0 {design.VCC_V:g}", f"VCCD VCCD 0 {design.VCC_V:g}", f"VDDD VDDD 0 {design.VDD_V:g}"]
    if cell != "irb_bias":
        lines.append("XBIAS VBIAS VCC 0 irb_bias")
    lines += src
    lines.append(f"XDUT {' '.join(nodes)} {cell}")
    ctl = [".control", "op", "let icc = -i(vccd)", "print icc", "let idd = -i(vddd)", "print idd"]
    for p in ins:
        for q in ins:
            ctl.append(f"alter @vi_{q.lower()}[acmag] = {1 if q == p else 0}")
        ctl += [f"ac lin 1 {AC_F_HZ:g} {AC_F_HZ:g}",
                f"let cin_{p.lower()} = -imag(i(vi_{p.lower()})) / (2 * 3.141592653589793 * {AC_F_HZ:g})",
                f"print cin_{p.lower()}"]
    ctl += ["quit", ".endc"]
    return "\n".join(lines + ctl) + "\n", ins


def _edges_20_80(t, y, t_from):
    """Mean 20-80 % rise and fall times (s) of a single-ended waveform after t_from."""
    w = t >= t_from
    lo, hi = np.percentile(y[w], 5), np.percentile(y[w], 95)
    a, b = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
    tt, yy = t[w], y[w]
    ra, rb = B.crossings(tt, yy, a, rising=True), B.crossings(tt, yy, b, rising=True)
    fb, fa = B.crossings(tt, yy, b, rising=False), B.crossings(tt, yy, a, rising=False)
    rise = [float(rb[rb > x][0] - x) for x in ra if np.any(rb > x)]
    fall = [float(fa[fa > x][0] - x) for x in fb if np.any(fa > x)]
    return (float(np.mean(rise)) if rise else float("nan"), float(np.mean(fall)) if fall else float("nan"))


def _split_delays(run: B.Run, inp, out, rising_in: bool | None, t_from, max_s):
    """Delays from input differential crossings to the next output crossing, split by
    the OUTPUT's direction (rise: out_p - out_n going up)."""
    t = run.t
    tin = B.crossings(t, run.diff(*inp), rising=rising_in)
    tin = tin[tin >= t_from]
    d_out = run.diff(*out)
    up = B.crossings(t, d_out, rising=True)
    dn = B.crossings(t, d_out, rising=False)
    r, f = [], []
    for ti in tin:
        nu, nd = up[up > ti], dn[dn > ti]
        cu = nu[0] - ti if len(nu) else np.inf
        cd = nd[0] - ti if len(nd) else np.inf
        if min(cu, cd) > max_s:
            continue
        (r if cu < cd else f).append(float(min(cu, cd)))
    return (float(np.mean(r)) if r else float("nan"), float(np.mean(f)) if f else float("nan"))


def timing(run: B.Run) -> dict:
    """(arc) -> dict(rise, fall, rtran, ftran) in seconds, for one standard bench run."""
    b = run.spec.bench
    per = B.parse_period(run.spec.params.get("PERIOD", "100p"))
    t0 = B.settle_s(per)
    if b == "buf":
        r, f = _split_delays(run, ("in_p", "in_n"), ("out_p", "out_n"), None, t0, per / 2)
        tr, tf = _edges_20_80(run.t, run.v("out_p"), t0)
        return {("IN_P", "OUT_P", "combinational", "positive_unate"): (r, f, tr, tf)}
    if b == "latch":
        r, f = _split_delays(run, ("clk_p", "clk_n"), ("q_p", "q_n"), True, t0, per / 2)
        tr, tf = _edges_20_80(run.t, run.v("q_p"), t0)
        return {("CLK_P", "Q_P", "rising_edge", None): (r, f, tr, tf)}
    if b == "div2":
        # the slave latch (clock pins swapped) drives OUT: transparent while CLK_P < CLK_N,
        # so OUT moves after CLK_P FALLS; OUT crosses once per clock period, so the crossing
        # that follows a falling edge within one period is that edge's (on R+C at hbt_wcs
        # 125 degC it comes ~21 ps after it, past the 20 ps half period of the 25 GHz bench)
        r, f = _split_delays(run, ("clk_p", "clk_n"), ("out_p", "out_n"), False, t0, per)
        tr, tf = _edges_20_80(run.t, run.v("out_p"), t0)
        return {("CLK_P", "OUT_P", "falling_edge", None): (r, f, tr, tf)}
    if b == "cml2cmos":
        t = run.t
        tin = B.crossings(t, run.diff("in_p", "in_n"))
        tin = tin[tin >= t0]
        out = run.v("out")
        up = B.crossings(t, out, design.VDD_V / 2, rising=True)
        dn = B.crossings(t, out, design.VDD_V / 2, rising=False)
        r = [float(up[up > x][0] - x) for x in tin if np.any(up > x) and (not np.any(dn > x) or up[up > x][0] < dn[dn > x][0])]
        f = [float(dn[dn > x][0] - x) for x in tin if np.any(dn > x) and (not np.any(up > x) or dn[dn > x][0] < up[up > x][0])]
        w = t >= t0
        lo, hi = 0.2 * design.VDD_V, 0.8 * design.VDD_V
        ra, rb = B.crossings(t[w], out[w], lo, True), B.crossings(t[w], out[w], hi, True)
        fb, fa = B.crossings(t[w], out[w], hi, False), B.crossings(t[w], out[w], lo, False)
        tr = np.mean([rb[rb > x][0] - x for x in ra if np.any(rb > x)])
        tf = np.mean([fa[fa > x][0] - x for x in fb if np.any(fa > x)])
        return {("IN_P", "OUT", "combinational", "positive_unate"): (np.mean(r), np.mean(f), float(tr), float(tf))}
    return {}


def characterise(corner: str, temp_c: float, label: str = "write") -> dict:
    """Every block at one corner; ``label`` keeps the run folders apart from other callers."""
    cells = [c for c in E.EXT_CELLS]
    std = E.std_batch(design.VCC_V, corners=(corner,), temps=(temp_c,),
                      cells=[c for c in E.CHECK_CELLS if c != "irb_cml_arb"], label=f"lib_{label}")
    jobs, ins = [], {}
    for c in cells:
        deck, ins[c] = static_deck(c)
        jobs.append(sim.Job(deck=deck, corner=corner, temp_c=temp_c, name=f"hbt_lib_{label}/{c}_{corner_name(corner, temp_c)}",
                            raw=False))
    res = sim.run_many(jobs)
    out = {}
    for c, r in zip(cells, res):
        m = r.measures
        caps = {p: m[f"cin_{p.lower()}"] for p in ins[c]}
        if any(not v > 0 for v in caps.values()):
            raise ValueError(f"{c} {corner} {temp_c}: non-positive input capacitance {caps}")
        arcs = {}
        if (c, corner, temp_c) in std:
            arcs = timing(std[(c, corner, temp_c)][0])
            for k, v in arcs.items():
                if not all(np.isfinite(x) and x > 0 for x in v):
                    raise ValueError(f"{c} {corner} {temp_c} arc {k}: {v}")
        out[c] = {"icc": m["icc"], "idd": m.get("idd", 0.0) if c == "irb_cml2cmos" else 0.0,
                  "caps": caps, "arcs": arcs}
    return out


def _complement(p: str) -> str | None:
    if p.endswith("_P"):
        return p[:-2] + "_N"
    if p.endswith("_N"):
        return p[:-2] + "_P"
    return None


def write_lib(corner: str, temp_c: float, data: dict) -> Path:
    path = lib_path(corner, temp_c)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(data, corner, temp_c))
    return path


def render(data: dict, corner: str, temp_c: float) -> str:
    name = f"iris_entropy_hbt_{corner_name(corner, temp_c)}"
    L = [f"/* iris_entropy HBT CML blocks, {corner} {temp_c:g} degC, VCC {design.VCC_V:g} V.",
         f"   Generated by `{COMMAND}` from ngspice runs on the klayout-pex extracted netlists,",
         "   C-ONLY (capacitances; kpex 0.6.12 has no EmWind resistance model, so no wire R).",
         "   Timing: one scalar per arc at the standard bench's 5 ps CML edges and fan-out of one",
         "   CML buffer.  Do not edit. */",
         f"library ({name}) {{",
         "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", "  current_unit : \"1mA\";",
         "  leakage_power_unit : \"1uW\";", "  time_unit : \"1ps\";", "  voltage_unit : \"1V\";",
         "  nom_process : 1;", f"  nom_temperature : {temp_c:g};", f"  nom_voltage : {design.VCC_V:g};",
         f"  voltage_map (VCC, {design.VCC_V:g});", f"  voltage_map (VDD, {design.VDD_V:g});",
         "  voltage_map (VSS, 0);",
         f"  operating_conditions ({corner_name(corner, temp_c)}) {{",
         f"    process : 1;", f"    temperature : {temp_c:g};", f"    voltage : {design.VCC_V:g};", "  }",
         f"  default_operating_conditions : {corner_name(corner, temp_c)};",
         "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
         "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
         "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
         "  define (static_supply_current_ma, cell, float);"]
    for c, d in data.items():
        b = built(c)
        info = pininfo(c)
        pw = design.VCC_V * d["icc"] + design.VDD_V * d["idd"]
        L += [f"  cell ({c}) {{", f"    area : {b.area_um2:g};", "    dont_use : true;",
              f"    cell_leakage_power : {pw * 1e6:.4f};",
              f"    static_supply_current_ma : {d['icc'] * 1e3:.5f};"]
        for p, role in (("VCC", "primary_power"), ("VDD", "primary_power"), ("VSS", "primary_ground")):
            if p in info:
                L += [f"    pg_pin ({p}) {{", f"      pg_type : {role};", f"      voltage_name : \"{p}\";", "    }"]
        power = "VDD" if c == "irb_cml2cmos" else "VCC"
        for p, dirn in info.items():
            if dirn == "B":
                continue
            L += [f"    pin ({p}) {{", f"      direction : {'input' if dirn == 'I' else 'output'};",
                  f"      related_power_pin : \"{'VCC' if dirn == 'I' else power}\";",
                  "      related_ground_pin : \"VSS\";"]
            comp = _complement(p)
            if comp and comp in info:
                L.append(f"      complementary_pin : \"{comp}\";")
            if p in d["caps"]:
                L.append(f"      capacitance : {d['caps'][p] * 1e12:.6f};")
            if p == "VBIAS":
                L.append("      /* analog bias (irb_bias); not a logic pin */")
            if dirn == "I" and p.startswith("CLK") and c in ("irb_cml_latch", "irb_cml_latch_ka", "irb_cml_div2_ka"):
                L.append("      clock : true;")
            for (frm, to, ttype, sense), (r, f, tr, tf) in d["arcs"].items():
                if to != p:
                    continue
                L += ["      timing () {", f"        related_pin : \"{frm}\";", f"        timing_type : {ttype};"]
                if sense:
                    L.append(f"        timing_sense : {sense};")
                for key, v in (("cell_rise", r), ("cell_fall", f), ("rise_transition", tr), ("fall_transition", tf)):
                    L += [f"        {key} (scalar) {{", f"          values (\"{v * 1e12:.3f}\");", "        }"]
                L.append("      }")
            L.append("    }")
        L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    from ..command import parser

    parser(__name__, __doc__).parse_args(argv)
    for corner, temp in CORNERS:
        p = write_lib(corner, temp, characterise(corner, temp))
        print(f"wrote {p}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
