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

Every measurement runs in ngspice decks that hold many copies of the cell (one per
side-input state and table point), each copy with its own VDD and input sources; all decks
of a corner run in one batch:

* combinational arcs (``libcomb``): every side-input state; a delay or transition entry is
  the largest over the states that toggle the output; internal energy per input event by
  the kit's convention (``libenergy``), split over the outputs the event switches;
* clock, reset and enable arcs (``libclocked``): CLK->Q of the flops; CLK->ERR, RST->ERR
  clear and RST->ERR preset (a mismatch still sampled) of irb_shield_1; RST->FLAG clear of
  irb_glitch_1 with FLAG set by its latch node; EN->FOUT of irb_tmon_1 (the first FOUT edge);
  clock-pin energy of clock edges that switch no output (``when`` groups);
* setup, hold and minimum pulse width (``libcons``): bisection, worst side state;
* every input: pin capacitance, the largest charge over every state and both edges, over
  VDD; leakage, the mean over every static state, stored bits set by edges first
  (``libstatic``).
"""
from __future__ import annotations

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
from .libdeck import LOADS_PF, SLEWS_NS
from . import libclocked, libcomb, libstatic
from .libcomb import Arc
from .libcons import (CONS_HI, CONS_LO, CONS_RES, FLOPS, MPW_HI, MPW_LO, MPW_RES, bisect,
                      flop_searches)

_LIB = spec.load().row_liberty          # spec/library.toml [row_liberty]
MAX_TRANSITION_NS = float(_LIB["default_max_transition_ns"])
MAX_CAPACITANCE_PF = float(_LIB["max_capacitance_pf"])
MAX_FANOUT = int(_LIB["default_max_fanout"])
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


COMB_ARCS = {
    "irb_puf_sw_1": [Arc("Y0", "A0", "negative_unate"), Arc("Y0", "A1", "negative_unate"),
                     Arc("Y0", "S", "non_unate"), Arc("Y1", "A1", "negative_unate"),
                     Arc("Y1", "A0", "negative_unate"), Arc("Y1", "S", "non_unate")],
    "irb_vn_1": [Arc("V", "A", "non_unate"), Arc("V", "B", "non_unate"),
                 Arc("Q", "A", "positive_unate"), Arc("Q", "B", "negative_unate")],
    "irb_shield_1": [Arc("SOUT", "P", "positive_unate")],
}
FUNCTIONS = {
    "irb_puf_sw_1": {"Y0": "(!A0&!S)|(!A1&S)", "Y1": "(!A1&!S)|(!A0&S)"},
    "irb_vn_1": {"V": "(A^B)", "Q": "(A&!B)"},
    "irb_samp_dff_1": {"Q": "IQ"},
    "irb_samp_dff_2": {"Q": "IQ"},
    "irb_shield_1": {"SOUT": "P"},
}
# the clocked, reset and enable arcs (libclocked): cell -> (deck writer, reader)
CLOCKED = {"irb_samp_dff_1": (libclocked.dff_job, libclocked.dff_tables),
           "irb_samp_dff_2": (libclocked.dff_job, libclocked.dff_tables),
           "irb_shield_1": (libclocked.shield_job, libclocked.shield_tables),
           "irb_glitch_1": (libclocked.glitch_job, libclocked.glitch_tables),
           "irb_tmon_1": (libclocked.tmon_job, libclocked.tmon_tables)}


def _pins(cell, direction):
    dirs = pin_directions(cell_cdl(cell))
    return tuple(p for p in cell_cdl(cell).pins if dirs.get(p) == direction)


# ------------------------------------------------------------------ one corner
def area_um2(cell) -> float:
    lef = (cell_dir(cell) / f"{cell}.lef").read_text()
    m = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", lef)
    if not m:
        raise IrisError(f"{cell}.lef has no SIZE")
    return round(float(m.group(1)) * float(m.group(2)), 4)


def _deck_cost(deck: str) -> float:
    """Copies of the cell times the stop time in steps of the step cap: a deck's rough cost."""
    m = re.search(r"^\.tran\s+(\S+)\s+(\S+)", deck, re.M)
    step = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    tstep = float(m.group(1)[:-1]) * step[m.group(1)[-1]]
    return deck.count("\nX") * min(float(m.group(2)) / tstep, 1e5)


def characterise(corner: Corner, cells=CELLS, tag="lib") -> dict:
    """All measurements of one corner: {cell: {...}}.  Every deck of the corner runs in one
    batch with the constraints' first probes; the bisection rounds follow."""
    subs = {c: extracted_cached(c) for c in cells}
    jobs, handlers = [], []
    data = {c: {"area": area_um2(c), "comb": {}, "cap": {}, "clocked": None, "cons": None, "mpw": None}
            for c in cells}
    per_input: dict = {c: {} for c in cells}
    vdd = corner.vdd_v

    def add(job, handler):
        jobs.append(job)
        handlers.append(handler)

    for c in cells:
        sub, ins = subs[c], _pins(c, "INPUT")
        arc_pins = sorted({a.inp for a in COMB_ARCS.get(c, [])})
        outs = tuple(sorted({a.out for a in COMB_ARCS.get(c, [])}))
        for pin in arc_pins:
            job, copies = libcomb.input_job(sub, c, pin, ins, corner, tag)
            add(job, lambda v, c=c, pin=pin, copies=copies, outs=outs: per_input[c].__setitem__(
                pin, libcomb.read_input(v, c, pin, copies, outs, FUNCTIONS[c], vdd)))
        for pin in ins:
            if pin not in arc_pins:
                job, labels = libstatic.cap_job(c, sub, pin, corner, tag)
                add(job, lambda v, c=c, pin=pin, labels=labels: data[c]["cap"].__setitem__(
                    pin, libstatic.cap_pf(v, c, pin, labels, vdd)))
        if c in CLOCKED:
            make, read = CLOCKED[c]
            add(make(c, sub, corner, tag), lambda v, c=c, read=read: data[c].__setitem__("clocked", read(v, c, vdd)))
        job, states = libstatic.leak_job(c, sub, ins, corner, tag)
        add(job, lambda v, c=c, states=states: data[c].__setitem__(
            "leak_static", libstatic.leakage(v, c, _pins(c, "OUTPUT"), states, vdd)))
    # the longest decks first (copies x stop time), so none is left alone at the batch's end
    order = sorted(range(len(jobs)), key=lambda k: -_deck_cost(jobs[k][0]))
    jobs, handlers = [jobs[k] for k in order], [handlers[k] for k in order]
    # the tables, caps and leakage run in the first bisection round's batch (after the reference probes)
    from .libcons import flop_results
    searches = {c: flop_searches(c, subs[c], corner, tag) for c in cells if c in FLOPS}
    bisect([s for ss in searches.values() for s in ss], jobs, handlers)
    for c, ss in searches.items():
        data[c]["cons"], data[c]["mpw"] = flop_results(ss)   # worst side state of each entry
    for c in cells:
        data[c]["leak"], static_a = data[c].pop("leak_static")
        if per_input[c]:
            data[c]["comb"] = libcomb.arc_tables(c, COMB_ARCS[c], per_input[c], static_a, vdd)
            data[c]["cap"].update({pin: r["cap_pf"] for pin, r in per_input[c].items()})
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


def _pin_power(when: str, tables: dict) -> str:
    """internal_power of an input pin (clock-pin energy of edges that switch no output),
    one value per input slew, counted when ``when`` holds."""
    ind = "        "
    s = f'      internal_power () {{\n        when : "{when}";\n'
    for k in ("rise_power", "fall_power"):
        vals = ", ".join(f"{x:.5f}" for x in tables[k])
        s += (f"{ind}{k} (power_slew_3) {{\n{ind}  index_1 ({_idx(SLEWS_NS)});\n"
              f'{ind}  values ("{vals}");\n{ind}}}\n')
    return s + "      }\n"


def _clocked_text(cell: str, pin: str, k: dict) -> str:
    """The arcs of output ``pin`` from clock, reset and enable pins (libclocked's tables)."""
    if cell in ("irb_samp_dff_1", "irb_samp_dff_2") and pin == "Q":
        return _timing("CLK", "non_unate", "rising_edge", k["ckq"]) + _power("CLK", k["ckq"])
    if cell == "irb_shield_1" and pin == "ERR":
        rst_power = {"fall_power": k["clear"]["fall_power"], "rise_power": k["preset"]["rise_power"]}
        return (_timing("CLK", "positive_unate", "rising_edge", k["clk"]) + _power("CLK", k["clk"])
                + _timing("RST", "negative_unate", "clear", k["clear"])
                + _timing("RST", "negative_unate", "preset", k["preset"]) + _power("RST", rst_power))
    if cell == "irb_glitch_1" and pin == "FLAG":
        return _timing("RST", "negative_unate", "clear", k) + _power("RST", k)
    if cell == "irb_tmon_1" and pin == "FOUT":
        return _timing("EN", "non_unate", None, k)
    return ""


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
                for when, tables in d["clocked"]["clock_power"].items():
                    s += _pin_power(when, tables)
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
            if d["clocked"] is not None:
                s += _clocked_text(cell, p, d["clocked"])
        s += "    }\n"
    return s + "  }\n"


def library_text(corner: Corner, data: dict) -> str:
    head = f"""/* iris_entropy row cells, corner {corner.name}: MOS {corner.process}, VDD {corner.vdd_v:.2f} V, {corner.temp_c:g} degC.
   Generated by `python -m iris_entropy.rowcells.liberty` from ngspice runs on the
   Magic-extracted netlists (all parasitic C).  Delay and transition: the largest over
   every side-input state that toggles the output.  Internal energy (the kit's convention):
   VDD energy less static energy, less C*VDD^2 per rising output, plus half the input pin's
   charge times VDD, split over the outputs an event switches (a power tool adds them up).
   Clock-pin energy: clock edges that switch no output.  Setup/hold: bisection in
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
  power_lut_template (power_slew_3) {{
    variable_1 : input_transition_time;
    index_1 ({_idx(SLEWS_NS)});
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
