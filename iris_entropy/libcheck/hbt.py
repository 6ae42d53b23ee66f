"""The independent check of the HBT block Liberty (lib/hbt/iris_entropy_hbt_<corner>_<T>C.lib).

Shares nothing with iris_entropy.blocks.liberty (not imported, not copied) beyond reading the
Liberty file.  It takes only the extracted netlists of the HBT flow from
iris_entropy.blocks.extracted.extracted(name).path (kpex C-only; the bias is the extracted
irb_bias) and writes its own ngspice decks:

* stimulus: ideal differential sources at the CML levels (high VCC, low VCC - 0.3 V) with
  5 ps linear edges (0-100 %), the file header's "5 ps CML edges";
* load: every CML output pair drives one extracted irb_cml_buf (the header's fan-out of one
  CML buffer); the CMOS output of irb_cml2cmos drives 5 fF (the file header states no CMOS
  load; 5 fF is the standard bench's, spice/hbt/cml2cmos.spice: about four row-cell gates);
* one extracted irb_bias feeds the block and its loads from its own supply, so the block's
  VCC source carries the block's current alone.

Measured with ngspice .meas in a control block:

* delay: input differential crossing (v(X_P) - v(X_N) = 0) to output differential crossing
  (CMOS output: 50 % of VDD);
* transition: 20-80 % of the output's settled swing, single ended (the _P pin; the CMOS
  output), levels read just before the edge and once it has settled;
* pin capacitance: the charge into one input pin over one edge of its pair (0.3 V,
  its partner moving the other way) until the block has settled (or the next input edge),
  its DC base current taken out, over 0.3 V; each pin's rise and fall averaged, the
  largest over the side-input states the bench visits (a latch's D: transparent and
  holding).  Also reported (``ac_pf``): Im(Y)/(2 pi f) at 1 GHz with every _P input high,
  the small-signal value at one DC state (the characteriser's stated definition);
* supply: VCC current at the DC operating point with every _P input high
  (static_supply_current_ma); cell_leakage_power = VCC x ICC (+ VDD x IDD for irb_cml2cmos);
* timing_type and timing_sense of each arc, from the directions the bench sees: each arc
  event's input edge (rising or falling _P, from the bench's own stimulus) and its output
  edge (the output's settled level after against before; an output that moves less than
  half its swing is no edge and fails).  Input edges of both directions make a
  combinational arc, of one direction a rising_edge or falling_edge arc; the output
  following the input every time is positive_unate, against it every time negative_unate,
  both non_unate (an edge arc with no timing_sense in the file is non_unate, Liberty's
  default).  The file's words must equal the bench's.

``measure(corner, temp_c)`` -> rows (cell, entry, pins, liberty, bench, ratio, ...), values in
ns, pF, mA, mW.  Tolerances: delay and transition 5 %, capacitance 10 %, supply current and
leakage power 10 %.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import sim, spec
from ..verify import limits
from ..build import REPO
from ..errors import IrisError
from . import libfile

SWING_V = 0.3            # CML single-ended swing of the stimulus
EDGE_S = 5e-12           # 0-100 % input edge
CMOS_LOAD_PF = 0.005     # irb_cml2cmos OUT (see module docstring)
AC_HZ = 1e9
SETTLE_MAX_S = 60e-12    # a charge window ends at the next input edge or this long after
TOL = {"cell_rise": 0.05, "cell_fall": 0.05, "rise_transition": 0.05, "fall_transition": 0.05,
       "capacitance": 0.10, "static_supply_current_ma": 0.10, "cell_leakage_power": 0.10}


class HbtBenchError(IrisError):
    """The HBT bench could not be built or measured."""


# ------------------------------------------------------------------ files
def liberty_path(corner: str = "hbt_typ", temp_c: float = 27.0) -> Path:
    """lib/hbt/iris_entropy_hbt_<corner>_<T>C.lib of a corner the spec lists."""
    s = spec.load()
    if (corner, float(temp_c)) not in [(c, float(t)) for c, t in s.hbt_corners]:
        known = ", ".join(f"{c} {t:g} C" for c, t in s.hbt_corners)
        raise HbtBenchError(f"HBT Liberty corner {corner} {temp_c:g} C is not in spec/library.toml ({known})")
    t = int(round(temp_c))
    tag = f"m{-t}" if t < 0 else f"{t}"
    path = REPO / "lib" / "hbt" / f"iris_entropy_hbt_{corner.removeprefix('hbt_')}_{tag}C.lib"
    if not path.is_file():
        raise HbtBenchError(f"{path} missing: the committed HBT Liberty of {corner} {temp_c:g} C")
    return path


def netlist(cell: str) -> Path:
    """The HBT flow's extracted (kpex C-only) netlist of ``cell``: its path only."""
    from ..blocks.extracted import extracted

    return extracted(cell).path


def subckt_pins(path: Path, cell: str) -> tuple[str, ...]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text(), re.M | re.I)
    if not m:
        raise HbtBenchError(f"{path}: no .subckt {cell}")
    return tuple(m.group(1).split())


# ------------------------------------------------------------------ stimulus plans
@dataclass(frozen=True)
class OutEvent:
    """One output edge: the input edge (pair, time) that causes it and the output it moves."""

    related: str          # input pair base name ("IN", "CLK", ...)
    t_in_s: float         # the input edge's centre (its differential crossing)
    out: str              # output pair base name ("OUT", "Q"), or a CMOS pin ("OUT" with cmos)
    t_before_s: float     # the output's level is read here (settled, before the input ramp starts)
    t_after_s: float      # and here (settled after the edge, before the next input ramp)


@dataclass(frozen=True)
class Plan:
    """A cell's transient bench: each input pair's start level (1: _P high) and edge times;
    the output edges that are timing arcs; the stop time."""

    inputs: dict
    events: tuple = ()
    tstop_s: float = 500e-12
    cmos_out: str | None = None
    nodeset: dict = field(default_factory=dict)   # pin -> 1/0 (a bistable block's start state)
    tmax_s: float = 0.1e-12     # delays to ~0.01 ps, transitions to ~0.3 % (checked at 0.05 ps)
    # which arc each Liberty pin carries: (related _P pin, output pin)
    arc: tuple | None = None


PS = 1e-12
PLANS = {
    "irb_cml_buf": Plan({"IN": (0, [100 * PS, 300 * PS])},
                        (OutEvent("IN", 100 * PS, "OUT", 95 * PS, 295 * PS),
                         OutEvent("IN", 300 * PS, "OUT", 295 * PS, 445 * PS)), 450 * PS,
                        arc=("IN_P", "OUT_P")),
    # latch: transparent while CLK_P high.  D toggles transparent (50, 120 ps) and holding
    # (230, 430 ps); CLK rises at 300 ps (Q rises) and 520 ps (Q falls)
    "irb_cml_latch": Plan({"CLK": (1, [180 * PS, 300 * PS, 380 * PS, 520 * PS]),
                           "D": (0, [50 * PS, 120 * PS, 230 * PS, 430 * PS])},
                          (OutEvent("CLK", 300 * PS, "Q", 295 * PS, 375 * PS),
                           OutEvent("CLK", 520 * PS, "Q", 515 * PS, 645 * PS)), 650 * PS,
                          arc=("CLK_P", "Q_P")),
    # divider: OUT toggles after each falling CLK edge (the slave is transparent while CLK_P
    # is low); the arcs are read at the third and fourth toggles, each edge's settled level
    # before the next rising CLK edge puts the slave on hold (a keep-alive hold moves it)
    "irb_cml_div2_ka": Plan({"CLK": (1, [100 * PS, 200 * PS, 300 * PS, 400 * PS, 500 * PS, 600 * PS,
                                         700 * PS])},
                            (OutEvent("CLK", 500 * PS, "OUT", 495 * PS, 595 * PS),
                             OutEvent("CLK", 700 * PS, "OUT", 695 * PS, 845 * PS)), 850 * PS,
                            nodeset={"OUT_P": 1, "OUT_N": 0}, arc=("CLK_P", "OUT_P")),
    # ring: enabled at 100 ps (it starts to oscillate), disabled at 400 ps; no arcs
    "irb_cml_ro5": Plan({"EN": (0, [100 * PS, 400 * PS])}, (), 500 * PS),
    # arbiter, no arcs: each input toggles up and down at each level of the other, so every
    # pair of consecutive edges of a pin that the capacitance reads as a state is one state
    # (A at B low 100/200, at B high 400/500; B at A low 300/600, at A high 800/900).  The
    # former plan (A 100/300, B 200/400) paired an A rise at B low with an A fall at B high:
    # A_P read 12.50 fF, the mean of 13.81 (B low) and 11.05 fF (B high) of a hand deck that
    # toggles A at a fixed B (helper run on 91eee31, build/sim/hbev/arb_B0, arb_B1).
    "irb_cml_arb": Plan({"A": (0, [100 * PS, 200 * PS, 400 * PS, 500 * PS, 700 * PS, 1000 * PS]),
                         "B": (0, [300 * PS, 600 * PS, 800 * PS, 900 * PS])}, (), 1150 * PS),
    "irb_cml2cmos": Plan({"IN": (0, [100 * PS, 700 * PS])},
                         (OutEvent("IN", 100 * PS, "OUT", 95 * PS, 695 * PS),
                          OutEvent("IN", 700 * PS, "OUT", 695 * PS, 1295 * PS)), 1300 * PS,
                         cmos_out="OUT", tmax_s=0.25e-12, arc=("IN_P", "OUT")),
}
PLANS["irb_cml_latch_ka"] = PLANS["irb_cml_latch"]


# ------------------------------------------------------------------ decks
def _diff_pwl(start: int, edges: list[float], vcc: float) -> tuple[str, str]:
    """PWL texts of a pair's _P and _N pins: ``start`` 1 = _P high; each edge toggles it."""
    hi, lo = vcc, vcc - SWING_V
    p_pts, n_pts = [(0.0, hi if start else lo)], [(0.0, lo if start else hi)]
    level = start
    for t in sorted(edges):
        a, b = t - EDGE_S / 2, t + EDGE_S / 2
        p_pts += [(a, hi if level else lo), (b, lo if level else hi)]
        n_pts += [(a, lo if level else hi), (b, hi if level else lo)]
        level = 1 - level
    fmt = lambda pts: "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"  # noqa: E731
    return fmt(p_pts), fmt(n_pts)


def _edges_all(plan: Plan) -> list[float]:
    return sorted(t for _, (_, ts) in plan.inputs.items() for t in ts)


def charge_windows(plan: Plan) -> list[tuple[str, int, float, float, float]]:
    """(pair, edge index, t_s, window start, window end) of every input edge: from the edge's
    start to the next input edge's start (or SETTLE_MAX_S), so each charge is one edge's."""
    all_t = _edges_all(plan)
    out = []
    for pair, (_, ts) in plan.inputs.items():
        for k, t in enumerate(sorted(ts)):
            nxt = [u for u in all_t if u > t]
            end = min([u - EDGE_S / 2 - 0.5 * PS for u in nxt] + [t + SETTLE_MAX_S, plan.tstop_s])
            out.append((pair, k, t, t - EDGE_S / 2 - 0.5 * PS, end))
    return out


@dataclass
class Bench:
    cell: str
    corner: str
    temp_c: float
    vcc: float
    vdd: float
    dut: Path
    bias: Path
    load: Path

    def _common(self, pins: tuple[str, ...], drive: dict[str, str]) -> list[str]:
        """Includes, supplies, bias, the DUT and its loads; ``drive``: pin -> source text."""
        incs = []
        for p in (self.dut, self.bias, self.load):
            if p not in incs:
                incs.append(p)
        lines = [f".include {p}" for p in incs]
        lines += [f"VCCD VCCD 0 {self.vcc:g}", f"VCCB VCCB 0 {self.vcc:g}", f"VDDD VDDD 0 {self.vdd:g}",
                  "XBIAS VBIAS VCCB 0 irb_bias"]
        conn = []
        for p in pins:
            if p == "VCC":
                conn.append("VCCD")
            elif p == "VDD":
                conn.append("VDDD")
            elif p == "VSS":
                conn.append("0")
            else:
                conn.append(p)
                if drive.get(p) is not None:
                    lines.append(f"V{p} {p} 0 {drive[p]}")
        lines.append(f"XDUT {' '.join(conn)} {self.cell}")
        outs = [p for p in pins if p not in drive and p not in ("VCC", "VDD", "VSS", "VBIAS")]
        for p in outs:
            if p.endswith("_P") and p[:-2] + "_N" in outs:
                b = p[:-2]
                lines.append(f"XLD_{b} {b}_P {b}_N LD_{b}_P LD_{b}_N VBIAS VCCB 0 irb_cml_buf")
            elif not p.endswith("_N"):
                lines.append(f"CL{p} {p} 0 {CMOS_LOAD_PF:g}p")
        return lines

    def pins(self) -> tuple[str, ...]:
        return subckt_pins(self.dut, self.cell)

    def dc_deck(self) -> str:
        """Operating point with every _P input high: ICC, IDD and each input's AC capacitance."""
        pins = self.pins()
        ins = [p for p in pins if re.fullmatch(r".+_[PN]", p) and p[:-2] + "_P" in pins
               and p[:-2] + "_N" in pins and _is_input(self.cell, p[:-2])]
        drive = {p: f"DC {self.vcc if p.endswith('_P') else self.vcc - SWING_V:g} AC 0" for p in ins}
        lines = self._common(pins, drive)
        ctl = [".control", "op", "let icc = -i(VCCD)", "print icc", "let idd = -i(VDDD)", "print idd",
               "let ibias = -i(VCCB)", "print ibias"]
        for p in ins:
            ctl += [f"alter @V{p}[acmag]=1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                    f"let cac_{p.lower()} = imag(-i(V{p}))/(2*pi*{AC_HZ:g})", f"print cac_{p.lower()}",
                    f"alter @V{p}[acmag]=0"]
        return "\n".join(lines + ctl + ["quit", ".endc"]) + "\n"

    def bias_deck(self) -> str:
        """irb_bias alone (VBIAS open): its own supply current."""
        return "\n".join([f".include {self.bias}", f"VCCB VCCB 0 {self.vcc:g}", "XBIAS VBIAS VCCB 0 irb_bias",
                          ".control", "op", "let icc = -i(VCCB)", "print icc", "quit", ".endc"]) + "\n"

    def tran_deck(self, plan: Plan, driver: bool = False) -> str:
        """The transient bench.  ``driver``: each input pair is driven through an extracted
        irb_cml_buf (a CML driver) instead of straight from the ideal sources -- a diagnostic
        of how much the edge shape at the pins moves the arcs; no pin charges then."""
        pins = self.pins()
        drive, extra = {}, []
        for pair, (start, edges) in plan.inputs.items():
            p, n = _diff_pwl(start, edges, self.vcc)
            if driver:
                drive[f"{pair}_P"] = drive[f"{pair}_N"] = None     # driven, but not by a source
                extra += [f"VS_{pair}_P S_{pair}_P 0 {p}", f"VS_{pair}_N S_{pair}_N 0 {n}",
                          f"XDRV_{pair} S_{pair}_P S_{pair}_N {pair}_P {pair}_N VBIAS VCCB 0 irb_cml_buf"]
            else:
                drive[f"{pair}_P"], drive[f"{pair}_N"] = p, n
        lines = self._common(pins, drive) + extra
        # differential nodes for the crossings (an ideal VCVS: no load on the pins)
        diffs = set(plan.inputs) | {e.out for e in plan.events if plan.cmos_out != e.out}
        lines += [f"EDIF_{b} DIF_{b} 0 {b}_P {b}_N 1" for b in sorted(diffs)]
        for pin, level in plan.nodeset.items():
            lines.append(f".nodeset v({pin})={self.vcc - (0 if level else SWING_V):g}")
        ctl = [".control", f"tran {plan.tmax_s:.3e} {plan.tstop_s:.4e} 0 {plan.tmax_s:.3e}"]
        for k, ev in enumerate(plan.events):
            cmos = plan.cmos_out == ev.out
            node = ev.out if cmos else f"{ev.out}_P"
            cross = f"v({ev.out})={self.vdd / 2:g}" if cmos else f"v(DIF_{ev.out})=0"
            ctl += [f"meas tran tin_{k} WHEN v(DIF_{ev.related})=0 CROSS=1 TD={ev.t_in_s - EDGE_S:.4e}",
                    f"meas tran tout_{k} WHEN {cross} CROSS=1 TD={ev.t_in_s - EDGE_S:.4e}",
                    f"meas tran lb_{k} FIND v({node}) AT={ev.t_before_s:.4e}",
                    f"meas tran la_{k} FIND v({node}) AT={ev.t_after_s:.4e}",
                    f"let v20_{k} = lb_{k} + 0.2*(la_{k} - lb_{k})",
                    f"let v80_{k} = lb_{k} + 0.8*(la_{k} - lb_{k})",
                    f"meas tran t20_{k} WHEN v({node})=$&v20_{k} CROSS=1 TD={ev.t_in_s - EDGE_S:.4e}",
                    f"meas tran t80_{k} WHEN v({node})=$&v80_{k} CROSS=1 TD={ev.t_in_s - EDGE_S:.4e}"]
        for pair, k, t, a, b in ([] if driver else charge_windows(plan)):
            for side in ("P", "N"):
                src = f"V{pair}_{side}"
                # the pin's DC (base) current before and after the edge, to take out of the charge
                ctl += [f"meas tran q_{pair}_{side}_{k} INTEG i({src}) FROM={a:.4e} TO={b:.4e}",
                        f"meas tran ia_{pair}_{side}_{k} FIND i({src}) AT={a:.4e}",
                        f"meas tran ib_{pair}_{side}_{k} FIND i({src}) AT={b:.4e}"]
        return "\n".join(lines + ctl + ["quit", ".endc"]) + "\n"


def _is_input(cell: str, pair: str) -> bool:
    plan = PLANS.get(cell)
    return plan is not None and pair in plan.inputs


# ------------------------------------------------------------------ running
def _run(decks: list[tuple[str, str]], corner: str, temp_c: float) -> list[dict[str, float]]:
    jobs = [sim.Job(deck=d, corner=corner, temp_c=temp_c, name=f"libcheck/hbt/{corner}_{temp_c:g}C/{n}",
                    raw=False) for d, n in decks]
    return [{k.lower(): v for k, v in r.measures.items()} for r in sim.run_many(jobs)]


def _row(cell, entry, pins, lib_value, bench, unit, **extra) -> dict:
    ratio = lib_value / bench if bench else math.nan
    tol = TOL[entry]
    ok = math.isfinite(ratio) and limits.within_rel(lib_value, bench, tol)
    return {"cell": cell, "entry": entry, "pins": pins, "liberty": lib_value, "bench": bench, "ratio": ratio,
            "unit": unit, "tol": tol, "ok": ok, **extra}


def bench_results(corner: str, temp_c: float, cells, driver: bool = False) -> dict:
    """Every bench of ``cells`` (the Liberty's, irb_bias last) run at ``corner``/``temp_c``:
    {"dc": {cell: measures}, "tran": {cell: measures}, "bias": measures}."""
    s = spec.load()
    vcc, vdd = s.vcc_v, s.vdd_v
    bias, load = netlist("irb_bias"), netlist("irb_cml_buf")
    benches = {c: Bench(c, corner, temp_c, vcc, vdd, netlist(c), bias, load) for c in cells if c != "irb_bias"}
    missing = [c for c in benches if c not in PLANS]
    if missing:
        raise HbtBenchError(f"no bench plan for cell(s) {', '.join(missing)}")
    decks = [(b.dc_deck(), f"{c}/dc") for c, b in benches.items()]
    decks += [(b.tran_deck(PLANS[c], driver), f"{c}/tran{'_drv' if driver else ''}") for c, b in benches.items()]
    decks.append((Bench("irb_bias", corner, temp_c, vcc, vdd, bias, bias, load).bias_deck(), "irb_bias/dc"))
    res = _run(decks, corner, temp_c)
    n = len(benches)
    return {"dc": dict(zip(benches, res[:n])), "tran": dict(zip(benches, res[n:2 * n])), "bias": res[-1]}


def rows_for(lib, results: dict, corner: str, temp_c: float, driver: bool = False) -> list[dict]:
    """The rows of Liberty ``lib`` (libfile.Library) against ``results`` (bench_results)."""
    s = spec.load()
    vcc, vdd = s.vcc_v, s.vdd_v
    dc, tr = results["dc"], results["tran"]
    rows: list[dict] = []
    for c, cell in lib.cells.items():
        if c == "irb_bias":
            rows += _supply_rows(c, cell, results["bias"]["icc"] * 1e3, 0.0, vcc, vdd)
            continue
        if c not in dc:
            raise HbtBenchError(f"cell {c}: not run by the bench")
        rows += _supply_rows(c, cell, dc[c]["icc"] * 1e3, dc[c]["idd"] * 1e3, vcc, vdd)
        if not driver:
            rows += _cap_rows(c, cell, PLANS[c], dc[c], tr[c])
        rows += _arc_rows(c, cell, PLANS[c], tr[c], vdd)
    for r in rows:
        r.update(corner=corner, temp_c=temp_c)
    return rows


def measure(corner: str = "hbt_typ", temp_c: float = 27.0, driver: bool = False) -> list[dict]:
    """Every entry of the HBT Liberty of ``corner``/``temp_c`` re-measured: one row each.
    ``driver`` (a diagnostic, not the check): inputs through a CML driver; no charge-based
    pin capacitances then (the AC ones stay)."""
    path = liberty_path(corner, temp_c)
    lib = libfile.read(path)
    vcc = spec.load().vcc_v
    if lib.nom_voltage is not None and abs(lib.nom_voltage - vcc) > 1e-6:
        raise HbtBenchError(f"{path}: nom_voltage {lib.nom_voltage:g} V, the spec's VCC is {vcc:g} V")
    return rows_for(lib, bench_results(corner, temp_c, list(lib.cells), driver), corner, temp_c, driver)


def _supply_rows(c, cell, icc_ma, idd_ma, vcc, vdd) -> list[dict]:
    rows = []
    lib_i = cell.attrs.get("static_supply_current_ma")
    if lib_i is None:
        raise HbtBenchError(f"cell {c}: no static_supply_current_ma in the Liberty")
    rows.append(_row(c, "static_supply_current_ma", "VCC", float(lib_i), icc_ma, "mA"))
    p_mw = vcc * icc_ma + vdd * idd_ma
    if cell.cell_leakage_power is not None:
        rows.append(_row(c, "cell_leakage_power", "VCC" + ("+VDD" if idd_ma > 1e-9 else ""),
                         cell.cell_leakage_power * 1e-9, p_mw, "mW", idd_ma=idd_ma))
    return rows


def _cap_rows(c, cell, plan: Plan, dc: dict, tr: dict) -> list[dict]:
    rows = []
    by_pin: dict[str, list[float]] = {}
    wins = charge_windows(plan)
    # each pin: the charge of its rising edge and its falling edge, averaged, per pair of
    # consecutive edges (a side-input state); the largest
    for pair, (start, edges) in plan.inputs.items():
        ws = sorted((k, t, a, b) for p, k, t, a, b in wins if p == pair)
        for side in ("P", "N"):
            q = []
            for k, t, a, b in ws:
                key = f"{pair}_{side}_{k}".lower()
                # the charge the edge moved: the DC current's share (before the edge at its
                # value at a, after it at its value at b) taken out
                dc_q = tr[f"ia_{key}"] * (t - a) + tr[f"ib_{key}"] * (b - t)
                q.append(abs(tr[f"q_{key}"] - dc_q))
            states = [(q[i] + q[i + 1]) / 2 for i in range(len(q) - 1)] or q
            by_pin[f"{pair}_{side}"] = [x / SWING_V * 1e12 for x in states]
    for pin, states in by_pin.items():
        p = cell.pins.get(pin)
        if p is None or p.capacitance is None:
            raise HbtBenchError(f"cell {c}: input {pin} has no capacitance in the Liberty")
        bench = max(states)
        rows.append(_row(c, "capacitance", pin, p.capacitance, bench, "pF",
                         ac_pf=dc[f"cac_{pin.lower()}"] * 1e12, states_pf=[round(x, 6) for x in states]))
    return rows


def input_level_after(plan: Plan, pair: str, t_s: float) -> int:
    """The bench's own stimulus: pair ``pair``'s level (1: _P high) just after its edge at ``t_s``."""
    start, edges = plan.inputs[pair]
    ts = sorted(edges)
    if not any(abs(t - t_s) < 1e-15 for t in ts):
        raise HbtBenchError(f"no {pair} edge at {t_s * 1e12:g} ps in the bench's stimulus")
    k = [abs(t - t_s) < 1e-15 for t in ts].index(True)
    return start ^ ((k + 1) % 2)


def arc_words(edges: list[tuple[int, int]]) -> tuple[str, str]:
    """(timing_type, timing_sense) from the arc events' (input level after, output level
    after) pairs, 1 = rising: input edges of both directions are a combinational arc, of one
    an edge arc; the output following the input every time positive_unate, against it
    negative_unate, both non_unate."""
    if not edges:
        raise HbtBenchError("an arc with no events")
    dirs = {i for i, _ in edges}
    ttype = "combinational" if len(dirs) == 2 else ("rising_edge" if dirs == {1} else "falling_edge")
    same = {i == o for i, o in edges}
    sense = "non_unate" if len(same) == 2 else ("positive_unate" if same == {True} else "negative_unate")
    return ttype, sense


def _word_row(c, entry, pins, lib_word, bench_word) -> dict:
    return {"cell": c, "entry": entry, "pins": pins, "liberty": lib_word, "bench": bench_word, "ratio": math.nan,
            "unit": "", "tol": 0.0, "ok": lib_word == bench_word}


def _arc_rows(c, cell, plan: Plan, tr: dict, vdd: float) -> list[dict]:
    if plan.arc is None:
        return []
    rel, out = plan.arc
    pin = cell.pins.get(out)
    arcs = [t for t in (pin.timings if pin else []) if t.related_pin == rel]
    if len(arcs) != 1:
        raise HbtBenchError(f"cell {c}: expected one timing arc {rel}->{out} in the Liberty, found {len(arcs)}")
    tabs = arcs[0].tables
    rows, edges = [], []
    for k, ev in enumerate(plan.events):
        rising = tr[f"la_{k}"] > tr[f"lb_{k}"]
        edge = "rise" if rising else "fall"
        delay_ns = (tr[f"tout_{k}"] - tr[f"tin_{k}"]) * 1e9
        trans_ns = abs(tr[f"t80_{k}"] - tr[f"t20_{k}"]) * 1e9
        swing = abs(tr[f"la_{k}"] - tr[f"lb_{k}"])
        full = vdd if plan.cmos_out == ev.out else SWING_V
        if swing < full / 2:
            raise HbtBenchError(f"cell {c}: {rel}->{out} event at {ev.t_in_s * 1e12:g} ps: the output moves "
                                f"{swing:.3f} V, under half its {full:g} V swing (no output edge there)")
        edges.append((input_level_after(plan, ev.related, ev.t_in_s), int(rising)))
        for entry, val in ((f"cell_{edge}", delay_ns), (f"{edge}_transition", trans_ns)):
            if entry not in tabs:
                raise HbtBenchError(f"cell {c}: arc {rel}->{out} has no {entry}")
            rows.append(_row(c, entry, f"{rel}->{out}", tabs[entry].at(None, None), val, "ns", swing_v=swing))
    ttype, sense = arc_words(edges)
    lib_type = arcs[0].timing_type or "combinational"
    lib_sense = arcs[0].timing_sense or ("non_unate" if lib_type != "combinational" else "(none)")
    rows += [_word_row(c, "timing_type", f"{rel}->{out}", lib_type, ttype),
             _word_row(c, "timing_sense", f"{rel}->{out}", lib_sense, sense)]
    return rows


# ------------------------------------------------------------------ summary
def family(entry: str) -> str:
    """The entry family of an HBT row (entry.HBT_FAMILIES: the unmet list's lib-hbt-* rows)."""
    if entry.startswith("cell_"):
        return "delay"
    if entry.endswith("_transition"):
        return "transition"
    if entry == "capacitance":
        return "capacitance"
    if entry in ("timing_type", "timing_sense"):
        return "sense"
    if entry in ("static_supply_current_ma", "cell_leakage_power"):
        return "supply"
    raise HbtBenchError(f"HBT entry {entry!r} is in no family")


def bad_text(r: dict) -> str:
    """One row outside its tolerance, as the unmet list and the tests print it."""
    if r["unit"] == "":    # a word row (timing_type, timing_sense); a CSV row's numbers are text too
        return f"{r['cell']} {r['entry']} {r['pins']}: Liberty {r['liberty']}, bench {r['bench']}"
    return f"{r['cell']} {r['entry']} {r['pins']}: Liberty/bench {float(r['ratio']):.3f}"


def _num(v) -> str:
    return v if isinstance(v, str) else f"{v:.5g}"


def table_text(rows: list[dict]) -> str:
    lines = ["| cell | entry | pins | Liberty | bench | Liberty/bench | unit | within |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        extra = f" (AC {r['ac_pf']:.5g})" if "ac_pf" in r else ""
        ratio = "-" if isinstance(r["liberty"], str) else f"{r['ratio']:.3f}"
        lines.append(f"| {r['cell']} | {r['entry']} | {r['pins']} | {_num(r['liberty'])} | {_num(r['bench'])}{extra} | "
                     f"{ratio} | {r['unit'] or '-'} | {'yes' if r['ok'] else 'NO'} |")
    return "\n".join(lines)
