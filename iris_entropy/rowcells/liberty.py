"""Liberty characterisation of the row cells by ngspice on the Magic-extracted netlists.

Command: ``python -m iris_entropy.rowcells.liberty [--corner NAME ...]`` (or
``make liberty``) writes ``lib/iris_entropy_<corner>.lib`` for every corner of
``CORNERS``; ``--cell NAME ...`` re-characterises only those cells and replaces their
groups in the existing files (the other cells' entries stay as they are):

=========================  =======  =====  =======
file suffix                process  VDD    temp
=========================  =======  =====  =======
typ_1p20V_m40C             tt       1.20   -40 C
typ_1p20V_27C              tt       1.20    27 C
typ_1p20V_125C             tt       1.20   125 C
slow_1p08V_125C            ss       1.08   125 C
fast_1p32V_m40C            ff       1.32   -40 C
=========================  =======  =====  =======

Thresholds as the kit's Liberty: delay at 50 % VDD, transition 20..80 %.
Units: ns, pF, V, uA; internal energy pJ; leakage pW.

Each table measurement is ONE ngspice run holding many copies of the cell (one per
table point), each copy with its own VDD source and input sources:

* combinational arcs: 3x3 input transition x output load NLDM delay/transition
  and rise/fall internal energy (VDD charge minus the energy left in the load);
* flops: CLK->Q 3x3 tables and energy; setup/hold (rise and fall of D): the
  smallest D-edge offset that is captured, found by bisection (one single-copy run
  per probe) in -0.30..0.66 ns at 7.5 ps resolution; min pulse width high/low
  likewise in 0.02..0.66 ns at 2.5 ps (see ``Search``);
* irb_shield_1: P->SOUT tables, CLK->ERR (rising_edge), RST->ERR (clear), setup/hold
  of SIN and of P;
* every cell: input pin capacitance (charge of a 0->VDD ramp / VDD) and leakage
  (VDD current averaged over every static input state; irb_tmon_1 with EN=0 only).
* irb_glitch_1 and irb_tmon_1 carry no timing arcs: the glitch flag is set by a
  supply event, and the ring monitor is stated by its frequency test
  (``tests/test_row_analog.py``, ``rowcells.analog``).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..command import parser
from .. import spec
from ..build import REPO
from ..errors import IrisError
from .netlist import cell_cdl, cell_dir, extracted_cached
from .row_layout import pin_directions
from .libdeck import (LOADS_PF, SLEWS_NS, _cur, _edge, _energy_pj, _grid, _ramp_full_s,
                      _run, _vec, _zeros, multi_deck, pwl)
from .libcons import (CONS_HI, CONS_LO, CONS_RES, FLOPS, MPW_HI, MPW_LO, MPW_RES, bisect,
                      flop_searches)
from .libcons import Search, make_search  # noqa: F401  (the constraint searches, for tests)

_LIB = spec.load().row_liberty          # spec/library.toml [row_liberty]
MAX_TRANSITION_NS = float(_LIB["default_max_transition_ns"])
MAX_CAPACITANCE_PF = float(_LIB["max_capacitance_pf"])
MAX_FANOUT = int(_LIB["default_max_fanout"])
RESIM_TOL = 0.10   # a re-simulated arc agrees with its table entry within 10 % (tests/test_liberty.py)
LIB_DIR = REPO / "lib"
CELLS = ("irb_puf_sw_1", "irb_vn_1", "irb_samp_dff_1", "irb_samp_dff_2",
         "irb_glitch_1", "irb_tmon_1", "irb_shield_1")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float


# the row corners of spec/library.toml (the mission's -40/27/125 C, the kit's typ 25 C, slow, fast)
CORNERS = tuple(Corner(c.name, c.process, c.vdd_v, c.temp_c) for c in spec.load().row_corners)


def corner_by_name(name: str) -> Corner:
    for c in CORNERS:
        if c.name == name:
            return c
    raise IrisError(f"unknown Liberty corner {name!r}; known: {', '.join(c.name for c in CORNERS)}")


def lib_path(corner: Corner | str) -> Path:
    name = corner if isinstance(corner, str) else corner.name
    return LIB_DIR / f"iris_entropy_{name}.lib"


@dataclass(frozen=True)
class Arc:
    out: str
    inp: str
    sense: str          # positive_unate / negative_unate / non_unate
    side: tuple = ()    # ((pin, 0/1), ...) other inputs held static


COMB_ARCS = {
    "irb_puf_sw_1": [Arc("Y0", "A0", "negative_unate", (("A1", 0), ("S", 0))),
                     Arc("Y0", "A1", "negative_unate", (("A0", 0), ("S", 1))),
                     Arc("Y0", "S", "non_unate", (("A0", 1), ("A1", 0))),
                     Arc("Y1", "A1", "negative_unate", (("A0", 0), ("S", 0))),
                     Arc("Y1", "A0", "negative_unate", (("A1", 0), ("S", 1))),
                     Arc("Y1", "S", "non_unate", (("A0", 0), ("A1", 1)))],
    "irb_vn_1": [Arc("V", "A", "non_unate", (("B", 0),)),
                 Arc("V", "B", "non_unate", (("A", 0),)),
                 Arc("Q", "A", "positive_unate", (("B", 0),)),
                 Arc("Q", "B", "negative_unate", (("A", 1),))],
    "irb_shield_1": [Arc("SOUT", "P", "positive_unate", (("CLK", 0), ("RST", 1), ("SIN", 0)))],
}
FUNCTIONS = {
    "irb_puf_sw_1": {"Y0": "(!A0&!S)|(!A1&S)", "Y1": "(!A1&!S)|(!A0&S)"},
    "irb_vn_1": {"V": "(A^B)", "Q": "(A&!B)"},
    "irb_samp_dff_1": {"Q": "IQ"},
    "irb_samp_dff_2": {"Q": "IQ"},
    "irb_shield_1": {"SOUT": "P"},
}
# ------------------------------------------------------------------ combinational
T1, T2, T_COMB_END = 0.5e-9, 3.5e-9, 6.5e-9


def comb_job(sub, arc: Arc, corner: Corner, tag: str, points=None):
    points = points or _grid()
    insts = []
    for s_i, l_i in points:
        drive = dict(arc.side)
        drive[arc.inp] = pwl(0, [(T1, SLEWS_NS[s_i]), (T2, SLEWS_NS[s_i])], corner.vdd_v)
        insts.append({"drive": drive, "load": LOADS_PF[l_i]})
    deck = multi_deck(sub, insts, corner.vdd_v, T_COMB_END)
    return (deck, corner, f"lib_{tag}_{sub.name}_{corner.name}_{arc.out}_{arc.inp}"), points


def comb_tables(vec, arc: Arc, points, vdd, cell=""):
    t = vec["time"]
    tb = {k: _zeros() for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                "rise_power", "fall_power")}
    for k, (s_i, l_i) in enumerate(points):
        y = _vec(vec, f"{arc.out}_{k}")
        for t_in in (T1, T2):
            t50, tr, rises = _edge(t, y, vdd, t_in - _ramp_full_s(SLEWS_NS[s_i]) / 2,
                                   f"{cell} {arc.inp}->{arc.out}")
            kind = "rise" if rises else "fall"
            e = _energy_pj(vec, k, t_in - 0.6e-9, t_in + 2.4e-9, vdd)
            if rises:
                e -= LOADS_PF[l_i] * vdd * vdd
            tb[f"cell_{kind}"][s_i, l_i] = (t50 - t_in) * 1e9
            tb[f"{kind}_transition"][s_i, l_i] = tr * 1e9
            tb[f"{kind}_power"][s_i, l_i] = e
    return tb


# ------------------------------------------------------------------ clocked outputs
TE1, TE2, T_CKQ_END = 1.4e-9, 3.9e-9, 6.4e-9
T_INIT = (0.25e-9, 0.55e-9)   # a first fast CLK pulse captures a defined 0 (the DC start state is arbitrary)


def ckq_job(cell, sub, corner: Corner, tag: str, points=None):
    """CLK->Q (and for the shield CLK->ERR rise, RST->ERR fall), per (slew, load)."""
    points = points or _grid()
    f = FLOPS[cell]
    v = corner.vdd_v
    insts = []
    for s_i, l_i in points:
        s = SLEWS_NS[s_i]
        if f["rst"] is None:
            drive = {f["clk"]: pwl(0, [(T_INIT[0], 0.05), (T_INIT[1], 0.05), (TE1, s), (TE1 + 1.0e-9, s),
                                       (TE2, s), (TE2 + 1.0e-9, s)], v),
                     f["data"][0]: pwl(0, [(0.65e-9, 0.05), (3.1e-9, 0.05)], v)}
        else:
            # mis=1 captured at TE1 sets ERR; RST rising at TE2 clears it
            drive = dict(f["static"])
            drive[f["data"][0]] = pwl(0, [(0.62e-9, 0.05)], v)
            drive[f["clk"]] = pwl(0, [(T_INIT[0], 0.05), (T_INIT[1], 0.05), (TE1, s), (TE1 + 1.0e-9, s)], v)
            drive[f["rst"]] = pwl(1, [(0.7e-9, 0.05), (TE2, s)], v)
        insts.append({"drive": drive, "load": LOADS_PF[l_i]})
    deck = multi_deck(sub, insts, v, T_CKQ_END)
    return (deck, corner, f"lib_{tag}_{cell}_{corner.name}_ckq"), points


def ckq_tables(vec, cell, points, vdd):
    f = FLOPS[cell]
    t = vec["time"]
    tb = {k: _zeros() for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                "rise_power", "fall_power")}
    for k, (s_i, l_i) in enumerate(points):
        y = _vec(vec, f"{f['q']}_{k}")
        for te, want in ((TE1, "rise"), (TE2, "fall")):
            t50, tr, rises = _edge(t, y, vdd, te - _ramp_full_s(SLEWS_NS[s_i]) / 2, f"{cell} clocked output")
            if ("rise" if rises else "fall") != want:
                raise IrisError(f"{cell}: output {want} expected after {te * 1e9:.1f} ns")
            e = _energy_pj(vec, k, te - 0.6e-9, te + 0.9e-9, vdd)
            if rises:
                e -= LOADS_PF[l_i] * vdd * vdd
            tb[f"cell_{want}"][s_i, l_i] = (t50 - te) * 1e9
            tb[f"{want}_transition"][s_i, l_i] = tr * 1e9
            tb[f"{want}_power"][s_i, l_i] = e
    return tb


# ------------------------------------------------------------------ pin cap, leakage
def _inputs(cell):
    dirs = pin_directions(cell_cdl(cell))
    return [p for p in cell_cdl(cell).pins if dirs[p] == "INPUT"]


def pincap_job(cell, sub, corner: Corner, tag: str):
    ins = _inputs(cell)
    insts = []
    for p in ins:
        drive = {q: 0 for q in ins}
        if cell == "irb_shield_1":
            drive["RST"] = 1 if p != "RST" else drive["RST"]
        drive[p] = pwl(0, [(0.5e-9, 0.1)], corner.vdd_v)
        insts.append({"drive": drive, "load": 0.001})
    return (multi_deck(sub, insts, corner.vdd_v, 2.0e-9), corner, f"lib_{tag}_{cell}_{corner.name}_pincap"), ins


def pincaps(vec, ins, vdd):
    t = vec["time"]
    out = {}
    for k, p in enumerate(ins):
        i = _cur(vec, f"V{p}_{k}")
        w = (t > 0.3e-9) & (t < 1.5e-9)
        out[p] = float(-np.trapezoid(i[w], t[w]) / vdd * 1e12)
    return out


def leak_job(cell, sub, corner: Corner, tag: str):
    ins = _inputs(cell)
    states = list(itertools.product((0, 1), repeat=len(ins)))
    if cell == "irb_tmon_1":
        states = [s for s in states if s[ins.index("EN")] == 0]   # EN=1 is the running ring
    insts = [{"drive": dict(zip(ins, st)), "load": 0.001} for st in states]
    return (multi_deck(sub, insts, corner.vdd_v, 3e-9, tstep="20p"), corner,
            f"lib_{tag}_{cell}_{corner.name}_leak"), len(states)


def leakage_pw(vec, n, vdd):
    t = vec["time"]
    vals = [abs(float(np.interp(0.98 * t[-1], t, _cur(vec, f"VDD_{k}")))) for k in range(n)]
    return float(np.mean(vals)) * vdd * 1e12


# ------------------------------------------------------------------ one corner
def area_um2(cell) -> float:
    lef = (cell_dir(cell) / f"{cell}.lef").read_text()
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", lef)
    if not m:
        raise IrisError(f"{cell}.lef has no SIZE")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def characterise(corner: Corner, cells=CELLS, tag="lib") -> dict:
    """All measurements of one corner: {cell: {...}}."""
    subs = {c: extracted_cached(c) for c in cells}
    jobs, handlers = [], []
    data = {c: {"area": area_um2(c), "comb": {}, "ckq": None, "cons": None, "mpw": None} for c in cells}
    for c in cells:
        sub = subs[c]
        for arc in COMB_ARCS.get(c, []):
            job, pts = comb_job(sub, arc, corner, tag)
            jobs.append(job)
            handlers.append(lambda v, c=c, arc=arc, pts=pts: data[c]["comb"].__setitem__(
                arc, comb_tables(v, arc, pts, corner.vdd_v, c)))
        if c in FLOPS:
            job, pts = ckq_job(c, sub, corner, tag)
            jobs.append(job)
            handlers.append(lambda v, c=c, pts=pts: data[c].__setitem__("ckq", ckq_tables(v, c, pts, corner.vdd_v)))
        job, ins = pincap_job(c, sub, corner, tag)
        jobs.append(job)
        handlers.append(lambda v, c=c, ins=ins: data[c].__setitem__("cap", pincaps(v, ins, corner.vdd_v)))
        job, n = leak_job(c, sub, corner, tag)
        jobs.append(job)
        handlers.append(lambda v, c=c, n=n: data[c].__setitem__("leak", leakage_pw(v, n, corner.vdd_v)))
    # the tables, caps and leakage run in the first bisection round's batch (after the reference probes)
    from .libcons import flop_results
    searches = {c: flop_searches(c, subs[c], corner, tag) for c in cells if c in FLOPS}
    bisect([s for ss in searches.values() for s in ss], jobs, handlers)
    for c, ss in searches.items():
        data[c]["cons"], data[c]["mpw"] = flop_results(ss)   # worst side state of each entry
    return data


# ------------------------------------------------------------------ Liberty text
def _idx(vals):
    return '"' + ", ".join(f"{v:g}" for v in vals) + '"'


def _table(name, tmpl, arr, ind="        "):
    rows = ", \\\n".join(f'{ind}  "' + ", ".join(f"{x:.5f}" for x in row) + '"' for row in arr)
    return (f"{ind}{name} ({tmpl}) {{\n{ind}  index_1 ({_idx(SLEWS_NS)});\n{ind}  index_2 ({_idx(LOADS_PF)});\n"
            f"{ind}  values ( \\\n{rows});\n{ind}}}\n")


def _timing(related, sense, ttype, tb):
    s = "      timing () {\n"
    s += f'        related_pin : "{related}";\n'
    if sense:
        s += f"        timing_sense : {sense};\n"
    if ttype:
        s += f"        timing_type : {ttype};\n"
    for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        if k in tb and np.any(tb[k]):
            s += _table(k, "delay_3x3", tb[k])
    return s + "      }\n"


def _power(related, tb):
    s = f'      internal_power () {{\n        related_pin : "{related}";\n'
    for k in ("rise_power", "fall_power"):
        if k in tb and np.any(tb[k]):
            s += _table(k, "power_3x3", tb[k])
    return s + "      }\n"


def _constraint_group(related, ttype, rise, fall):
    return (f'      timing () {{\n        related_pin : "{related}";\n        timing_type : {ttype};\n'
            f"        rise_constraint (scalar) {{ values (\"{rise:.4f}\"); }}\n"
            f"        fall_constraint (scalar) {{ values (\"{fall:.4f}\"); }}\n      }}\n")


def cell_text(cell: str, d: dict) -> str:
    dirs = pin_directions(cell_cdl(cell))
    pins = [p for p in cell_cdl(cell).pins if p not in ("VDD", "VSS")]
    s = f"  cell ({cell}) {{\n    area : {d['area']:g};\n    cell_leakage_power : {d['leak']:.4f};\n"
    s += ('    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : "VDD";\n    }\n'
          '    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : "VSS";\n    }\n')
    f = FLOPS.get(cell)
    if f and f["rst"] is None:
        s += f'    ff (IQ, IQN) {{\n      next_state : "{f["data"][0]}";\n      clocked_on : "{f["clk"]}";\n    }}\n'
    for p in pins:
        s += f"    pin ({p}) {{\n      direction : {dirs[p].lower()};\n"
        s += '      related_power_pin : "VDD";\n      related_ground_pin : "VSS";\n'
        if dirs[p] == "INPUT":
            s += f"      capacitance : {d['cap'][p]:.5f};\n"
            if f and p == f["clk"]:
                s += "      clock : true;\n"
                if d.get("mpw"):
                    s += f"      min_pulse_width_high : {d['mpw']['high']:.4f};\n"
                    s += f"      min_pulse_width_low : {d['mpw']['low']:.4f};\n"
            if f and p in f["data"]:
                c = d["cons"]
                s += _constraint_group(f["clk"], "setup_rising", c[("setup_rise", p)], c[("setup_fall", p)])
                s += _constraint_group(f["clk"], "hold_rising", c[("hold_rise", p)], c[("hold_fall", p)])
        else:
            s += f"      max_capacitance : {MAX_CAPACITANCE_PF:g};\n"
            fn = FUNCTIONS.get(cell, {}).get(p)
            if fn:
                s += f'      function : "{fn}";\n'
            for arc, tb in d["comb"].items():
                if arc.out == p:
                    s += _timing(arc.inp, arc.sense, None, tb) + _power(arc.inp, tb)
            if f and p == f["q"]:
                tb = d["ckq"]
                if f["rst"] is None:
                    s += _timing(f["clk"], "non_unate", "rising_edge", tb) + _power(f["clk"], tb)
                else:
                    rise = {k: v for k, v in tb.items() if k.startswith(("cell_rise", "rise_"))}
                    fall = {k: v for k, v in tb.items() if k.startswith(("cell_fall", "fall_"))}
                    s += _timing(f["clk"], "positive_unate", "rising_edge", rise) + _power(f["clk"], rise)
                    s += _timing(f["rst"], "negative_unate", "clear", fall) + _power(f["rst"], fall)
        s += "    }\n"
    return s + "  }\n"


def library_text(corner: Corner, data: dict) -> str:
    head = f"""/* iris_entropy row cells, corner {corner.name}: MOS {corner.process}, VDD {corner.vdd_v:.2f} V, {corner.temp_c:g} degC.
   Generated by `python -m iris_entropy.rowcells.liberty` from ngspice runs on the
   Magic-extracted netlists (all parasitic C).  Setup/hold: bisection in
   {CONS_LO:g}..{CONS_HI:g} ns at {CONS_RES * 1e3:g} ps resolution; min pulse width: {MPW_LO:g}..{MPW_HI:g} ns at {MPW_RES * 1e3:g} ps.
   Do not edit. */
library (iris_entropy_{corner.name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : {corner.temp_c:g};
  nom_voltage : {corner.vdd_v:g};
  voltage_map (VDD, {corner.vdd_v:g});
  voltage_map (VSS, 0);
  operating_conditions ({corner.name}) {{
    process : 1;
    temperature : {corner.temp_c:g};
    voltage : {corner.vdd_v:g};
  }}
  default_operating_conditions : {corner.name};
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_max_transition : {MAX_TRANSITION_NS:g};
  default_max_fanout : {MAX_FANOUT:d};
  default_fanout_load : 1;
  lu_table_template (delay_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({_idx(SLEWS_NS)});
    index_2 ({_idx(LOADS_PF)});
  }}
  power_lut_template (power_3x3) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ({_idx(SLEWS_NS)});
    index_2 ({_idx(LOADS_PF)});
  }}
"""
    return head + "".join(cell_text(c, data[c]) for c in data) + "}\n"


# ------------------------------------------------------------------ reading back
def _block(text: str, start: int) -> str:
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return text[i:j + 1]
    raise IrisError("unbalanced braces in Liberty text")


def read_table(lib_text: str, cell: str, out: str, related: str, table: str) -> np.ndarray:
    """A 3x3 table (cell_rise etc.) of arc related->out of ``cell`` from Liberty text."""
    m = re.search(rf"cell \({re.escape(cell)}\)", lib_text)
    if not m:
        raise IrisError(f"cell {cell} not in the Liberty")
    cblock = _block(lib_text, m.start())
    m = re.search(rf"pin \({re.escape(out)}\)", cblock)
    if not m:
        raise IrisError(f"{cell}: pin {out} not in the Liberty")
    pblock = _block(cblock, m.start())
    for tm in re.finditer(r"timing \(\)", pblock):
        tblock = _block(pblock, tm.start())
        if f'related_pin : "{related}"' in tblock:
            mm = re.search(rf"{table} \(\w+\) \{{.*?values \((.*?)\);", tblock, re.S)
            if mm:
                nums = [float(x) for x in re.findall(r"[-+0-9.eE]+", mm.group(1).replace("\\", ""))]
                return np.array(nums).reshape(len(SLEWS_NS), len(LOADS_PF))
    raise IrisError(f"{cell}: no {table} table for {related}->{out}")


def resim_point(cell: str, corner: Corner, s_i=1, l_i=1, tag="chk") -> dict:
    """Re-simulate one table point (single copy) of the cell's first arc:
    returns {'related','out', table name: value}."""
    sub = extracted_cached(cell)
    if cell in COMB_ARCS:
        arc = COMB_ARCS[cell][0]
        job, pts = comb_job(sub, arc, corner, tag, points=[(s_i, l_i)])
        tb = comb_tables(_run([job])[0].vectors(), arc, pts, corner.vdd_v, cell)
        related, out = arc.inp, arc.out
    elif cell in FLOPS:
        job, pts = ckq_job(cell, sub, corner, tag, points=[(s_i, l_i)])
        tb = ckq_tables(_run([job])[0].vectors(), cell, pts, corner.vdd_v)
        related, out = FLOPS[cell]["clk"], FLOPS[cell]["q"]
    else:
        raise IrisError(f"{cell} has no timing arc to re-simulate")
    return {"related": related, "out": out,
            **{k: float(v[s_i, l_i]) for k, v in tb.items() if k.startswith("cell_")}}


def replace_cells(lib_text: str, corner: Corner, data: dict) -> str:
    """``lib_text`` with the cell groups of ``data``'s cells re-written (every other
    cell and the header kept as they are); each cell must already be in the text."""
    for cell, d in data.items():
        m = re.search(rf"^  cell \({re.escape(cell)}\) ", lib_text, re.M)
        if not m:
            raise IrisError(f"{lib_path(corner).name}: cell {cell} not there to replace; regenerate the whole corner")
        end = m.start() + lib_text[m.start():].index("{") + len(_block(lib_text, m.start()))
        lib_text = lib_text[:m.start()] + cell_text(cell, d).rstrip("\n") + lib_text[end:]
    return lib_text


def write_corner(corner: Corner, cells=CELLS) -> Path:
    """Characterise ``cells`` at ``corner``: the whole library file for all cells, or
    for a subset their cell groups replaced in the existing file."""
    data = characterise(corner, cells)
    LIB_DIR.mkdir(exist_ok=True)
    path = lib_path(corner)
    if tuple(cells) == CELLS:
        path.write_text(library_text(corner, data))
    else:
        if not path.is_file():
            raise IrisError(f"{path} missing: generate all cells of the corner first")
        path.write_text(replace_cells(path.read_text(), corner, data))
    return path


def main(argv=None):
    ap = parser(__name__, __doc__)
    ap.add_argument("--corner", action="append", help="corner name (default: all)")
    ap.add_argument("--cell", action="append", choices=CELLS,
                    help="re-characterise only this cell (repeatable) and replace its entry in the existing files")
    args = ap.parse_args(argv)
    corners = [corner_by_name(n) for n in args.corner] if args.corner else list(CORNERS)
    cells = tuple(c for c in CELLS if c in args.cell) if args.cell else CELLS
    import time
    for c in corners:
        t0 = time.time()
        p = write_corner(c, cells)
        print(f"{p.relative_to(REPO)}  ({time.time() - t0:.0f} s)")


if __name__ == "__main__":
    main()
