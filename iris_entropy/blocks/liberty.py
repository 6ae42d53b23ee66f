"""Liberty of the eight HBT blocks, from ngspice runs on their extracted (C-only) netlists.

``python -m iris_entropy.blocks.liberty`` writes ``lib/hbt/iris_entropy_hbt_<corner>.lib``
for hbt_typ at -40/27/125 degC and hbt_wcs at 125 degC (VCC 2.6 V).

What each number is (all on the kpex CC-mode netlists of iris_entropy.blocks.extracted,
capacitances only -- no wire resistance, see there), from one transient per block
(:data:`STIMULI`):

* stimulus: every input pair driven straight at its pins by ideal differential sources at
  the CML levels (_P high: VCC, low: VCC - 0.3 V; _N the opposite) with 5 ps linear edges
  (0-100 %), every edge far enough from the next that the block settles in between;
  VBIAS from one extracted irb_bias, which also biases the load.
* load: one extracted irb_cml_buf on each CML output pair (the fan-out of one library CML
  buffer); irb_cml2cmos's CMOS output: 5 fF (spice/hbt/cml2cmos.spice).
* pin ``capacitance``: the charge one input pin's source delivers over one edge of its
  pair (0.3 V, the complement moving the other way), from the edge's start until the next
  input edge starts, with the pin's DC (base) current before and after the edge taken out,
  over 0.3 V; the rising and falling edge averaged; the largest over the side-input states
  the stimulus visits (latch D: transparent and holding; latch CLK: D high and low;
  arbiter A: B low and high, B: A low and high).  That is the load the pin puts on its
  driver when it switches.  (The small-signal Im(Y)/(2 pi f) at one DC state, given here
  before, misses the base charge the pair hands from one transistor to the other as it
  switches: 1/3 to 2/3 of the switching charge, and unequal on the two pins of a symmetric
  pair.)  VBIAS is an analog bias input and is not given a capacitance (it is driven by
  irb_bias, not by a logic net).
* timing: one scalar per arc, each from one isolated output edge per direction:
  cell_rise/cell_fall from the input pair's differential crossing to the output pair's
  differential crossing (irb_cml2cmos: OUT at VDD/2); rise/fall_transition the 20-80 %
  time of the single-ended output (OUT_P, Q_P; OUT) between its settled level just before
  the input edge and its settled level just before the next input edge (a keep-alive
  latch's or divider's edge starts at its held level and ends at its transparent one).
  Differential pins are paired with ``complementary_pin``; arcs are given on the _P pins
  (the _N pins are the same arcs, inverted).  Latch: CLK_P rising_edge -> Q_P; divider:
  CLK_P falling_edge -> OUT_P (its output latch is the slave, transparent while CLK_P is
  low).  irb_cml_ro5 (an oscillator), irb_cml_arb (a race resolver: its output is a
  decision, not a delay) and irb_bias have no timing arcs.
* ``cell_leakage_power`` is the static supply power VCC x ICC (plus VDD x IDD for
  irb_cml2cmos), and the user attribute ``static_supply_current_ma`` gives ICC (DC
  operating point with every _P input high).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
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
SW_V = 0.3


def corner_name(corner: str, temp_c: float) -> str:
    """'hbt_typ', -40 -> 'typ_m40C'."""
    return f"{corner.removeprefix('hbt_')}_{'m' if temp_c < 0 else ''}{abs(temp_c):g}C"


def lib_path(corner: str, temp_c: float) -> Path:
    return LIB_DIR / f"iris_entropy_hbt_{corner_name(corner, temp_c)}.lib"


def pininfo(cell: str) -> dict[str, str]:
    m = re.search(r"(?m)^\*\.PININFO\s+(.*)$", netlist.cell_cdl(cell))
    return dict(p.split(":") for p in m.group(1).split())


def _nodes(cell: str, pins) -> list[str]:
    out = []
    for p in pins:
        out.append({"VCC": "VCCD", "VDD": "VDDD", "VSS": "0"}.get(p, p))
    return out


def static_deck(cell: str, rc: bool = False) -> str:
    """Operating point (ICC, IDD) with every _P input high; the block's VCC source carries
    its own current only (irb_bias has a supply of its own).  ``rc``: R+C netlists."""
    x, bias = E.extracted(cell, rc=rc), E.extracted("irb_bias", rc=rc)
    info = pininfo(cell)
    ins = [p for p, d in info.items() if d == "I" and p != "VBIAS"]
    lines = [f".include {bias.path}", f".include {x.path}",
             f"VCC VCC 0 {design.VCC_V:g}", f"VCCD VCCD 0 {design.VCC_V:g}", f"VDDD VDDD 0 {design.VDD_V:g}"]
    if cell != "irb_bias":
        lines.append("XBIAS VBIAS VCC 0 irb_bias")
    lines += [f"VI_{p} {p} 0 DC {design.VCC_V - (0 if p.endswith('_P') else SW_V):g}" for p in ins]
    lines.append(f"XDUT {' '.join(_nodes(cell, x.pins))} {cell}")
    ctl = [".control", "op", "let icc = -i(vccd)", "print icc", "let idd = -i(vddd)", "print idd", "quit", ".endc"]
    return "\n".join(lines + ctl) + "\n"


# ------------------------------------------------------------------ transient stimuli
PS = 1e-12
EDGE_S = 5 * PS          # input edges, 0-100 %, linear, at the pins
CMOS_LOAD_F = 5e-15      # irb_cml2cmos OUT (the standard bench's, spice/hbt/cml2cmos.spice)
LEVEL_GUARD_S = 0.5 * PS  # levels are read this long before an input ramp starts


@dataclass(frozen=True)
class Stimulus:
    """One block's Liberty transient.  ``inputs``: pair -> (level at t = 0, 1 = _P high;
    edge centres in s, each toggles the pair).  ``arc``: (related pair, output pin,
    timing_type, timing_sense) and ``arc_edges`` the related pair's edges whose output
    edges are measured (one rising, one falling output); a combinational arc's sense is
    left None here and taken from what those edges show.  ``states``: pair -> tuples of
    (one rising and one falling edge of that pair at one side-input state)."""

    inputs: dict
    tstop_s: float
    states: dict
    arc: tuple | None = None
    arc_edges: tuple = ()
    cmos_out: bool = False
    tmax_s: float = 0.1 * PS
    edge_s: float = EDGE_S   # the input ramps, 0-100 %


HOLD_S = 250 * PS        # a latch holds this long before the clock edge of an arc (see below)
_LATCH = Stimulus(
    # CLK high (transparent): D up and down; CLK falls (hold, D low); D rises while held;
    # CLK rises (Q rises); CLK falls (hold, D high); D falls while held; CLK rises (Q falls).
    # Both arcs start after HOLD_S of hold: irb_cml_latch's CLK->Q grows with the time held
    # (its sample pair's emitter node floats while held), irb_cml_latch_ka's does not
    inputs={"D": (0, (100 * PS, 250 * PS, 500 * PS, 900 * PS)),
            "CLK": (1, (400 * PS, 400 * PS + HOLD_S, 800 * PS, 800 * PS + HOLD_S))},
    tstop_s=800 * PS + HOLD_S + 200 * PS,
    states={"D": ((100 * PS, 250 * PS), (500 * PS, 900 * PS)),                   # transparent, holding
            "CLK": ((400 * PS + HOLD_S, 800 * PS), (800 * PS + HOLD_S, 400 * PS))},  # D high, D low
    arc=("CLK", "Q_P", "rising_edge", None), arc_edges=(400 * PS + HOLD_S, 800 * PS + HOLD_S))

STIMULI = {
    "irb_cml_buf": Stimulus({"IN": (0, (100 * PS, 300 * PS))}, 500 * PS, {"IN": ((100 * PS, 300 * PS),)},
                            ("IN", "OUT_P", "combinational", None), (100 * PS, 300 * PS)),
    "irb_cml_latch": _LATCH,
    "irb_cml_latch_ka": _LATCH,
    # CLK_P falls every 300 ps, OUT toggles after each fall; the first fall (from the
    # operating point) is not used
    "irb_cml_div2_ka": Stimulus({"CLK": (1, tuple(t * PS for t in range(100, 1001, 150)))}, 1150 * PS,
                                {"CLK": tuple((a * PS, (a + 150) * PS) for a in range(250, 851, 150))},
                                ("CLK", "OUT_P", "falling_edge", None), (400 * PS, 700 * PS)),
    # enabled at 100 ps (the ring starts), disabled at 400 ps
    "irb_cml_ro5": Stimulus({"EN": (0, (100 * PS, 400 * PS))}, 600 * PS, {"EN": ((100 * PS, 400 * PS),)}),
    # A up/down with B low; B up; A up/down with B high; B down; A up; B up/down with A high; A down
    "irb_cml_arb": Stimulus({"A": (0, tuple(t * PS for t in (100, 250, 550, 700, 1000, 1450))),
                             "B": (0, tuple(t * PS for t in (400, 850, 1150, 1300)))}, 1600 * PS,
                            {"A": ((100 * PS, 250 * PS), (550 * PS, 700 * PS)),
                             "B": ((400 * PS, 850 * PS), (1150 * PS, 1300 * PS))}),
    "irb_cml2cmos": Stimulus({"IN": (0, (100 * PS, 1100 * PS))}, 2100 * PS, {"IN": ((100 * PS, 1100 * PS),)},
                             ("IN", "OUT", "combinational", None), (100 * PS, 1100 * PS),
                             cmos_out=True, tmax_s=0.25 * PS),
}


def _pwl(start: int, edges, high: bool, edge_s: float = EDGE_S) -> str:
    """PWL of one pin of a pair: ``high`` True for _P (starts at VCC when start = 1)."""
    hi, lo = design.VCC_V, design.VCC_V - SW_V
    up = bool(start) == high
    pts = [(0.0, hi if up else lo)]
    for t in edges:
        pts += [(t - edge_s / 2, hi if up else lo), (t + edge_s / 2, lo if up else hi)]
        up = not up
    return "PWL(" + " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in pts) + ")"


def tran_deck(cell: str, stim: Stimulus, rc: bool = False) -> str:
    """The block, its input sources, one irb_bias and its load; saves pins and source currents.
    ``rc``: the R+C extraction of all three (default: C-only, what lib/hbt is made from)."""
    x, bias, buf = (E.extracted(n, rc=rc) for n in (cell, "irb_bias", "irb_cml_buf"))
    info = pininfo(cell)
    incs = list(dict.fromkeys([bias.path, buf.path, x.path]))
    lines = [f".include {p}" for p in incs]
    lines += [f"VCC VCC 0 {design.VCC_V:g}", f"VCCD VCCD 0 {design.VCC_V:g}", f"VDDD VDDD 0 {design.VDD_V:g}",
              "XBIAS VBIAS VCC 0 irb_bias"]
    save = []
    for pair, (start, edges) in stim.inputs.items():
        for side, high in (("P", True), ("N", False)):
            lines.append(f"VI_{pair}_{side} {pair}_{side} 0 {_pwl(start, edges, high, stim.edge_s)}")
            save += [f"v({pair}_{side})", f"i(VI_{pair}_{side})"]
    lines.append(f"XDUT {' '.join(_nodes(cell, x.pins))} {cell}")
    outs = [p for p, d in info.items() if d == "O"]
    for p in outs:
        save.append(f"v({p})")
        comp = _complement(p)
        if p.endswith("_P") and comp in outs:
            lines.append(f"XLOAD_{p[:-2]} {p} {comp} LD_{p} LD_{comp} VBIAS VCC 0 irb_cml_buf")
        elif comp is None:
            lines.append(f"CLOAD_{p} {p} 0 {CMOS_LOAD_F * 1e15:g}f")
    lines += [".save " + " ".join(save), f".tran {stim.tmax_s * 1e12:g}p {stim.tstop_s * 1e12:g}p 0 {stim.tmax_s * 1e12:g}p"]
    return "\n".join(lines) + "\n"


def _vector(vec: dict, name: str) -> np.ndarray:
    """A saved vector: node voltage v(x) or source current i(v) (ngspice names it v#branch)."""
    name = name.lower()
    for key in (name, name[2:-1] + "#branch" if name.startswith("i(") else name):
        if key in vec:
            return vec[key]
    raise KeyError(f"no vector {name} in the raw file ({', '.join(sorted(vec)[:12])} ...)")


def _at(t, y, when: float) -> float:
    return float(np.interp(when, t, y))


def _charge(t, i, a: float, b: float) -> float:
    """Integral of i over [a, b] (trapezoids on the simulator's points, ends interpolated)."""
    w = (t > a) & (t < b)
    tt = np.concatenate(([a], t[w], [b]))
    ii = np.concatenate(([_at(t, i, a)], i[w], [_at(t, i, b)]))
    return float(np.sum((tt[1:] - tt[:-1]) * (ii[1:] + ii[:-1]) / 2))


def _first(times: np.ndarray, after: float, before: float) -> float:
    hit = times[(times > after) & (times < before)]
    if not len(hit):
        raise ValueError(f"no crossing between {after * 1e12:.1f} and {before * 1e12:.1f} ps")
    return float(hit[0])


def measure_tran(cell: str, stim: Stimulus, vec: dict) -> tuple[dict, dict]:
    """(pin capacitances in F, arcs as :func:`render` takes them) from one transient."""
    t = vec["time"]
    all_edges = sorted(e for _, (_, es) in stim.inputs.items() for e in es)

    def window(e: float) -> tuple[float, float]:
        """An edge's span: from its ramp's start to the next ramp's start (or the end)."""
        nxt = [u for u in all_edges if u > e]
        return e - EDGE_S / 2 - LEVEL_GUARD_S, (nxt[0] - EDGE_S / 2 if nxt else stim.tstop_s) - LEVEL_GUARD_S

    caps = {}
    for pair, states in stim.states.items():
        for side in ("P", "N"):
            i_into = -_vector(vec, f"i(VI_{pair}_{side})")
            per_state = []
            for edges in states:
                q = []
                for e in edges:
                    a, b = window(e)
                    # the pin's DC (base) current: its value at a until the edge; after it, its
                    # mean over the window's second half (the same once settled; an enabled
                    # ring's EN pins carry the oscillation, whose value at b is no DC value)
                    m = (e + b) / 2
                    dc = _at(t, i_into, a) * (e - a) + _charge(t, i_into, m, b) / (b - m) * (b - e)
                    q.append(abs(_charge(t, i_into, a, b) - dc))
                per_state.append(sum(q) / len(q) / SW_V)
            caps[f"{pair}_{side}"] = max(per_state)
    arcs = {}
    if stim.arc:
        rel, out, ttype, sense = stim.arc
        d_in = _vector(vec, f"v({rel}_P)") - _vector(vec, f"v({rel}_N)")
        y = _vector(vec, f"v({out})")
        if stim.cmos_out:
            d_out, level = y, design.VDD_V / 2
        else:
            d_out, level = y - _vector(vec, f"v({_complement(out)})"), 0.0
        got, senses = {}, set()
        for e in stim.arc_edges:
            a, b = window(e)
            before, after = _at(t, y, a), _at(t, y, b)
            rising = after > before
            senses.add("positive_unate" if rising == (_at(t, d_in, b) > _at(t, d_in, a)) else "negative_unate")
            t_in = _first(B.crossings(t, d_in), a, b)
            t_out = _first(B.crossings(t, d_out, level, rising=rising), a, b)
            t20 = _first(B.crossings(t, y, before + 0.2 * (after - before), rising=rising), a, b)
            t80 = _first(B.crossings(t, y, before + 0.8 * (after - before), rising=rising), a, b)
            key = "rise" if rising else "fall"
            if key in got:
                raise ValueError(f"{cell}: two {key} edges of {out} among the arc edges {stim.arc_edges}")
            got[key] = (t_out - t_in, t80 - t20)
        if set(got) != {"rise", "fall"}:
            raise ValueError(f"{cell}: arc {rel}_P->{out} gave {sorted(got)} edges, want one rise and one fall")
        if ttype == "combinational":   # the sense the two edges show, never a stated one
            if len(senses) != 1:
                raise ValueError(f"{cell}: arc {rel}_P->{out} is not unate over {stim.arc_edges}")
            sense = senses.pop()
        arcs[(f"{rel}_P", out, ttype, sense)] = (got["rise"][0], got["fall"][0], got["rise"][1], got["fall"][1])
    return caps, arcs


def characterise(corner: str, temp_c: float, label: str = "write", rc: bool = False) -> dict:
    """Every block at one corner; ``label`` keeps the run folders apart from other callers.
    ``rc``: on the R+C extraction instead (lib/hbt is C-only; reports/hbt_liberty_rc.md)."""
    cells = list(E.EXT_CELLS)
    tag = f"hbt_lib_{label}"
    jobs = [sim.Job(deck=static_deck(c, rc), corner=corner, temp_c=temp_c, raw=False,
                    name=f"{tag}/{c}_{corner_name(corner, temp_c)}") for c in cells]
    tr_cells = [c for c in cells if c in STIMULI]
    jobs += [sim.Job(deck=tran_deck(c, STIMULI[c], rc), corner=corner, temp_c=temp_c,
                     name=f"{tag}/{c}_{corner_name(corner, temp_c)}_tran") for c in tr_cells]
    res = sim.run_many(jobs)
    tran = dict(zip(tr_cells, res[len(cells):]))
    out = {}
    for c, r in zip(cells, res[:len(cells)]):
        m = r.measures
        caps, arcs = {}, {}
        if c in tran:
            vec = tran[c].vectors()
            caps, arcs = measure_tran(c, STIMULI[c], vec)
            (tran[c].run_dir / "out.raw").unlink()      # large; every number is taken from it above
        want = {p for p, d in pininfo(c).items() if d == "I" and p != "VBIAS"}
        if set(caps) != want:
            raise ValueError(f"{c}: capacitances of {sorted(caps)}, inputs {sorted(want)}")
        if any(not v > 0 for v in caps.values()):
            raise ValueError(f"{c} {corner} {temp_c}: non-positive input capacitance {caps}")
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
         f"   Inputs: ideal differential sources at the pins, {EDGE_S * 1e12:g} ps (0-100 %) linear edges, "
         f"VCC / VCC - {SW_V:g} V.",
         f"   Load: one extracted irb_cml_buf per CML output pair; irb_cml2cmos OUT {CMOS_LOAD_F * 1e15:g} fF.",
         f"   Timing: one scalar per arc, each from a settled state (latches: after {HOLD_S * 1e12:g} ps of hold).",
         f"   Pin capacitance: switching charge over {SW_V:g} V, largest side-input state.  Do not edit. */",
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
