"""Datasheets: ``python -m iris_entropy.rowcells.datasheet`` writes cells/<cell>/datasheet.md
and cells/<cell>/datasheet.png for every row cell.

The comparison with the nearest kit cell is measured in ONE ngspice run per cell
(tt, 1.2 V, 27 degC, 10 fF load, 50 ps input edges) holding three copies side by
side, each on its own VDD source: the kit cell from the kit's own spice netlist
(libs.ref/sg13g2_stdcell/spice, pre-layout: no wiring capacitance), our hand CDL
(also pre-layout, the like-for-like comparison) and our Magic-extracted netlist
(with all parasitic C).  Delay at 50 %; energy = VDD charge x VDD over one full
input cycle (load energy included); leakage = VDD current in the final static state.
Areas from the LEF SIZE lines.  Pins and function from the CDL/Verilog/Liberty.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np

from ..command import parser
from .. import sim, tech
from ..errors import IrisError
from . import analog
from .build_cells import ROW_CELLS
from .liberty import area_um2
from .netlist import Subckt, cell_cdl, cell_dir, extracted_cached, to_ngspice
from .row_layout import pin_directions

VDD = 1.2
LOAD_PF = 0.01
KIT_SPICE = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
KIT_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")

FUNCTION = {
    "irb_puf_sw_1": "PUF delay-line switch: S=0: Y0=!A0, Y1=!A1; S=1: Y0=!A1, Y1=!A0 (crossed). "
                    "Both paths are a transmission-gate mux + one inverter, laid out as mirror images, so "
                    "straight and crossed edges have nominally equal delay (only mismatch decides a race).",
    "irb_vn_1": "von Neumann pair: V = A xor B (the pair is valid), Q = A and not B (the output bit).",
    "irb_samp_dff_1": "rising-edge D flip-flop (TG master/slave), no reset: Q takes D at CLK rise.",
    "irb_samp_dff_2": "as irb_samp_dff_1 with a double output inverter (2x drive).",
    "irb_shield_1": "shield continuity checker: SOUT = P; at CLK rise mis <= SIN xor P; a sampled "
                    "mismatch sets the sticky ERR; RST=1 clears it (dominates).",
    "irb_glitch_1": "supply-glitch sensor: RST=1 clears FLAG and sets the sense node A to VSS. Afterwards "
                    "a VDD dip of 0.8 V or more or a spike of 0.7 V or more lasting 3 ns sets FLAG until "
                    "the next RST; 0.3 V either way does not (drawn cell, extracted, "
                    "tt/ss/ff at -40/27/125 C; at tt 27 C 0.6 V either way suffices; tables below; the "
                    "hand CDL, with less C on A, is more sensitive and at ff 125 C flags even a 0.3 V dip). "
                    "How: A is coupled to VDD by 40 PMOS capacitors, so it carries a copy of the supply's "
                    "excursion (coupling ratio below); 4 NMOS "
                    "with gate A see a spike, 4 NMOS with gate VSS and source A see a dip; either pulls "
                    "the latch node XB down against a keeper mirrored from a 3-diode bias chain. The "
                    "thresholds are an NMOS threshold voltage over the coupling ratio, so they follow "
                    "the process corner and temperature (worst at ss -40 C). **The sensor is valid only for "
                    "a while after RST**: on a quiet supply leakage lifts A until the latch sets FLAG by "
                    "itself, microseconds to a millisecond after RST depending on corner and temperature "
                    "(self-trip table below); re-arm it with RST more often than that. A slow supply "
                    "change is not seen. Chosen over a held reference (the second design) because nothing draws "
                    "charge from a held node and the cell needs no static bias beyond nA.",
    "irb_tmon_1": "ring temperature monitor: EN=1 runs a 7-stage ring; FOUT = f_ring/2, "
                  "falling with temperature. EN=0 stops it.",
}

# nearest kit cell and how to drive the compared arc
PAIRS = {
    "irb_vn_1": dict(kit="sg13g2_xor2_1", kind="comb", inp=("A", "A"), out=("V", "X"),
                     ours={"B": 0}, kitp={"B": 0}),
    "irb_puf_sw_1": dict(kit="sg13g2_mux2_1", kind="comb", inp=("A0", "A0"), out=("Y0", "X"),
                         ours={"A1": 0, "S": 0}, kitp={"A1": 0, "S": 0}),
    "irb_samp_dff_1": dict(kit="sg13g2_dfrbpq_1", kind="flop", clk=("CLK", "CLK"), d=("D", "D"), out=("Q", "Q"),
                           ours={}, kitp={"RESET_B": 1}),
    "irb_samp_dff_2": dict(kit="sg13g2_dfrbpq_2", kind="flop", clk=("CLK", "CLK"), d=("D", "D"), out=("Q", "Q"),
                           ours={}, kitp={"RESET_B": 1}),
    "irb_shield_1": dict(kit="sg13g2_dfrbpq_1", kind="flop", clk=("CLK", "CLK"), d=("SIN", "D"), out=("ERR", "Q"),
                         ours={"P": 0, "RST": "rst"}, kitp={"RESET_B": 1}),
}
NO_KIT = {"irb_glitch_1": "no kit cell senses the supply", "irb_tmon_1": "no kit ring oscillator/monitor"}

T_END = 6e-9


def _pwl(edges, v0=0):
    pts, lvl = [f"0 {v0 * VDD}"], v0
    for t in edges:
        pts.append(f"{t - 25e-12:.5e} {lvl * VDD} {t + 25e-12:.5e} {(1 - lvl) * VDD}")
        lvl = 1 - lvl
    return f"PWL({' '.join(pts)})"


def _kit_pins(name):
    text = tech.kit_file(*KIT_SPICE).read_text()
    m = re.search(rf"^\.subckt {name} (.*)$", text, re.M | re.I)
    if not m:
        raise IrisError(f"kit cell {name} not in the kit spice netlist")
    return m.group(1).split()


def _kit_area(name):
    lef = tech.kit_file(*KIT_LEF).read_text()
    m = re.search(rf"MACRO {name}\b.*?SIZE ([\d.]+) BY ([\d.]+)", lef, re.S)
    return round(float(m.group(1)) * float(m.group(2)), 4)


def _instance(tag, subname, pins, inputs_pins, out_pin, drive):
    """Lines for one copy: nodes <pin>_<tag>, supply VDD_<tag>."""
    lines = [f"VDD_{tag} VDD_{tag} 0 {VDD}"]
    conn = []
    for p in pins:
        if p == "VSS":
            conn.append("0")
        elif p == "VDD":
            conn.append(f"VDD_{tag}")
        else:
            conn.append(f"{p}_{tag}")
            if p in inputs_pins:
                d = drive.get(p, 0)
                lines.append(f"V{p}_{tag} {p}_{tag} 0 {d if isinstance(d, str) else d * VDD}")
            elif p == out_pin:
                lines.append(f"C{p}_{tag} {p}_{tag} 0 {LOAD_PF}p")
    lines.append(f"X{tag} {' '.join(conn)} {subname}")
    return lines


def compare(cell: str) -> dict:
    pr = PAIRS[cell]
    kit = pr["kit"]
    kpins = _kit_pins(kit)
    cdl = cell_cdl(cell)
    ext = extracted_cached(cell)
    ext_named = Subckt(cell + "_ext", ext.pins, ext.devices, ext.text, ext.caps)
    dirs = pin_directions(cdl)
    our_inputs = [p for p in cdl.pins if dirs[p] == "INPUT"]
    kit_inputs = [p for p in kpins if p not in ("VDD", "VSS", "X", "Q", "Q_N", "Y")]
    if pr["kind"] == "comb":
        stim = _pwl([1e-9, 3.5e-9])
        t_events = (1e-9, 3.5e-9)
        od = dict(pr["ours"], **{pr["inp"][0]: stim})
        kd = dict(pr["kitp"], **{pr["inp"][1]: stim})
        in_node = f"{pr['inp'][0]}_cdl"
    else:
        # edge at 0.5 ns captures D=0 (defined start), 1.5 ns captures 1, 3.5 ns captures 0
        clk = _pwl([0.5e-9, 1.0e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9])
        dat = _pwl([0.8e-9, 2.7e-9])
        t_events = (1.5e-9, 3.5e-9)
        od = dict(pr["ours"], **{pr["clk"][0]: clk, pr["d"][0]: dat})
        if od.get("RST") == "rst":     # the sticky ERR is cleared by RST, not by a clock edge
            od["RST"] = _pwl([1.0e-9, 3.5e-9], v0=1)
        kd = dict(pr["kitp"], **{pr["clk"][1]: clk, pr["d"][1]: dat})
        in_node = f"{pr['clk'][0]}_cdl"
    lines = [f".include {tech.kit_file(*KIT_SPICE)}", to_ngspice(cdl), to_ngspice(ext_named)]
    lines += _instance("kit", kit, kpins, kit_inputs, pr["out"][1], kd)
    lines += _instance("cdl", cell, cdl.pins, our_inputs, pr["out"][0], od)
    lines += _instance("ext", cell + "_ext", ext.pins, our_inputs, pr["out"][0], od)
    # leakage: DC operating point of the same three copies at the final (static) input levels
    static_lines = [ln if not (ln.startswith("V") and "PWL(" in ln) else
                    ln.split("PWL(")[0] + ln.rsplit(" ", 1)[-1].rstrip(")") for ln in lines]
    leak_res = sim.run("\n".join(static_lines + ["VDUMMY dummy 0 0", "RDUMMY dummy 0 1k", ".dc VDUMMY 0 0.1 0.1"]) + "\n",
                       corner={"mos": "mos_tt"}, temp_c=27.0, name=f"datasheet_{cell}_leak")
    lvec = leak_res.vectors()
    lines.append(f".tran 5p {T_END:.3e}")
    res = sim.run("\n".join(lines) + "\n", corner={"mos": "mos_tt"}, temp_c=27.0, name=f"datasheet_{cell}")
    vec = res.vectors()
    t = vec["time"]

    def v(node):
        return vec[next(k for k in vec if k.lower() == f"v({node.lower()})")]

    def i(src):
        return vec[next(k for k in vec if k.lower() in (f"i({src.lower()})", f"{src.lower()}#branch"))]

    rows, waves = {}, {"time": t, "in": v(in_node)}
    for tag, out in (("kit", pr["out"][1]), ("cdl", pr["out"][0]), ("ext", pr["out"][0])):
        y = v(f"{out}_{tag}")
        waves[tag] = y
        delays = []
        for te, rising in zip(t_events, (True, False)) if pr["kind"] == "flop" else zip(t_events, (None, None)):
            s = np.sign(y - VDD / 2)
            idx = [k for k in np.where(s[:-1] * s[1:] < 0)[0] if t[k] > te - 0.1e-9
                   and (rising is None or (y[k + 1] > y[k]) == rising)]
            if idx:
                k = idx[0]
                delays.append((t[k] + (VDD / 2 - y[k]) * (t[k + 1] - t[k]) / (y[k + 1] - y[k]) - te) * 1e12)
        cur = i(f"VDD_{tag}")
        w = t > 0.5e-9
        energy = -np.trapezoid(cur[w], t[w]) * VDD * 1e15
        lcur = lvec[next(k for k in lvec if k.lower() in (f'i(vdd_{tag})', f'vdd_{tag}#branch'))]
        leak = abs(float(lcur[0])) * VDD * 1e12
        rows[tag] = dict(delay_ps=delays, energy_fj=energy, leak_pw=leak)
    rows["kit"]["area"] = _kit_area(kit)
    rows["cdl"]["area"] = rows["ext"]["area"] = area_um2(cell)
    return dict(kit=kit, rows=rows, waves=waves, pair=pr)


def _plot(cell, waves, labels, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 2.6), dpi=100)
    t = waves["time"] * 1e9
    for key, lab in labels:
        ax.plot(t, waves[key], label=lab, lw=1)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"{cell}, tt 1.2 V 27 C", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _pins_table(cell):
    cdl = cell_cdl(cell)
    dirs = pin_directions(cdl)
    return "\n".join(f"| {p} | {dirs[p].lower()} |" for p in cdl.pins)


GLITCH_CORNERS = (("tt", 27.0), ("tt", -40.0), ("tt", 125.0), ("ss", 27.0), ("ss", -40.0), ("ss", 125.0),
                  ("ff", 27.0), ("ff", -40.0), ("ff", 125.0))
GLITCH_DV = (-0.9, -0.8, -0.7, -0.6, -0.5, -0.3, +0.3, +0.5, +0.6, +0.7, +0.8)
GLITCH_STATED = (-0.8, +0.7)      # the thresholds tests/test_row_analog.py checks (3 ns)
GLITCH_EXTRA_FF = 10.0            # extra C from the sense node A to VSS in the margin table
IDD_RESOLUTION_A = 2e-9           # a 10 ns mean of the transient supply current resolves no better


def _sense_node(sub) -> str:
    """The glitch sensor's node A: the gate of the coupling capacitors (PMOS, source = drain = VDD)."""
    gates = {d.g for d in sub.devices if d.kind == "p" and d.d == "VDD" and d.s == "VDD"}
    if len(gates) != 1:
        raise IrisError(f"irb_glitch_1: cannot find the sense node (capacitor gates {sorted(gates)})")
    return gates.pop()


def _glitch_tables(sub) -> list[str]:
    """irb_glitch_1: FLAG after one 3 ns excursion on the extracted netlist and on the hand CDL at
    every corner, 300 ns of quiet supply, widths, the margin against extra C on A, static current."""
    from concurrent.futures import ThreadPoolExecutor
    from dataclasses import replace
    ext = extracted_cached("irb_glitch_1")
    node_a = _sense_node(ext)
    heavy = replace(ext, caps=list(ext.caps or []) + [("extra_a", node_a, "VSS", GLITCH_EXTRA_FF * 1e-15)])
    nets = {"ext": ext, "cdl": sub, "heavy": heavy}
    jobs = [(tag, c, t, dv, 3.0) for tag in ("ext", "cdl") for c, t in GLITCH_CORNERS for dv in GLITCH_DV]
    jobs += [("ext", c, t, 0.0, 300.0) for c, t in GLITCH_CORNERS]
    widths = (1.0, 2.0)
    width_corners = (("tt", 27.0), ("ss", -40.0))
    jobs += [("ext", c, t, dv, w) for c, t in width_corners for dv in GLITCH_STATED for w in widths]
    margin_corners = (("tt", 27.0), ("ss", -40.0), ("ss", 125.0))
    margin_dv = (-0.9, -0.8, +0.7, +0.8)
    jobs += [("heavy", c, t, dv, 3.0) for c, t in margin_corners for dv in margin_dv]

    def one(j):
        tag, c, t, dv, w = j
        return analog.glitch_flag(nets[tag], dv, w, corner=c, temp_c=t,
                                  name=f"datasheet_glitch_{tag}_{c}_{t:g}_{dv:+g}_{w:g}")
    idd_corners = (("tt", 27.0), ("tt", 125.0), ("ss", -40.0), ("ff", 125.0))
    with ThreadPoolExecutor(max(1, min(4, len(os.sched_getaffinity(0))))) as ex:
        trips = dict(zip(GLITCH_CORNERS, ex.map(lambda ct: analog.glitch_self_trip_s(
            ct[0], ct[1], name=f"datasheet_glitch_trip_{ct[0]}_{ct[1]:g}"), GLITCH_CORNERS)))
        res = dict(zip(jobs, ex.map(one, jobs)))
        idd = dict(zip(idd_corners, ex.map(lambda ct: analog.glitch_supply_current(
            ext, ct[0], ct[1], name=f"datasheet_glitch_idd_{ct[0]}_{ct[1]:g}"), idd_corners)))
    mark = lambda c, f: "**1**" if analog.flag_set(f, c) else ("0" if analog.flag_clear(f, c) else f"{f:.2f} V")
    head = "| corner | " + " | ".join(f"{dv:+.1f} V" for dv in GLITCH_DV)
    out = ["FLAG after one VDD excursion of 3 ns (100 ps edges) on the **Magic-extracted netlist of the drawn "
           "cell** (every parasitic C), supply 1.2 / 1.08 / 1.32 V (tt / ss / ff); 1 = set, 0 = clear. "
           "'quiet' = no excursion, FLAG read 305 ns after the RST sample (the self-trip table below: a "
           "quiet supply sets FLAG later).", "",
           head + " | quiet |", "|---|" + "---|" * (len(GLITCH_DV) + 1)]
    for c, t in GLITCH_CORNERS:
        out.append(f"| {c} {t:g} C | " + " | ".join(mark(c, res[("ext", c, t, dv, 3.0)]) for dv in GLITCH_DV)
                   + f" | {mark(c, res[('ext', c, t, 0.0, 300.0)])} |")
    out += ["", "The same on the hand CDL (the circuit without layout):", "",
            head + " |", "|---|" + "---|" * len(GLITCH_DV)]
    for c, t in GLITCH_CORNERS:
        out.append(f"| {c} {t:g} C | " + " | ".join(mark(c, res[("cdl", c, t, dv, 3.0)]) for dv in GLITCH_DV) + " |")
    out += ["", "Shorter excursions at the stated thresholds (extracted): " + "; ".join(
        f"{c} {t:g} C " + ", ".join(f"{dv:+.1f} V for {w:g} ns -> {mark(c, res[('ext', c, t, dv, w)])}"
                                   for dv in GLITCH_STATED for w in widths) for c, t in width_corners) + "."]
    out += ["", f"Margin against parasitics: the extracted netlist with another {GLITCH_EXTRA_FF:g} fF from A to VSS "
            "(about as much again as A's extracted wiring C), 3 ns:", "",
            "| corner | " + " | ".join(f"{dv:+.1f} V" for dv in margin_dv) + " |", "|---|" + "---|" * len(margin_dv)]
    for c, t in margin_corners:
        out.append(f"| {c} {t:g} C | " + " | ".join(mark(c, res[("heavy", c, t, dv, 3.0)]) for dv in margin_dv) + " |")
    fmt_t = lambda t: f"after {t * 1e6:.3g} us" if t is not None else \
        f"clear for {analog.SELF_TRIP_HORIZON_S * 1e3:g} ms"   # noqa: E731
    out += ["", "**Self-trip: how long the armed sensor is valid on a quiet supply** (extracted; constant VDD, "
            "RST 5 ns then 0, FLAG 10 fF; the time after RST falls at which FLAG crosses VDD/2 by itself, "
            f"watched for {analog.SELF_TRIP_HORIZON_S * 1e3:g} ms; `rowcells.analog.glitch_self_trip_s`):", "",
            "| corner | FLAG sets by itself |", "|---|---|"]
    out += [f"| {c} {t:g} C | {fmt_t(trips[(c, t)])} |" for c, t in GLITCH_CORNERS]
    k = analog.coupling_ratio(ext, node_a, name="datasheet_glitch_k")
    out += ["", f"Coupling ratio of A (extracted, tt 27 C, +0.3 V step, read after 1 ns): {k:.3f}."]
    fmt = lambda i: f"{i * 1e9:.1f} nA" if i > IDD_RESOLUTION_A else f"below {IDD_RESOLUTION_A * 1e9:g} nA ({i * 1e9:+.1f} nA read)"
    out += ["", "Static supply current of the armed sensor (extracted, mean over 40-50 ns after RST, quiet supply; "
            f"below {IDD_RESOLUTION_A * 1e9:g} nA the mean is dominated by the nodes still settling): "
            + ", ".join(f"{c} {t:g} C {fmt(i)}" for (c, t), i in idd.items()) + "."]
    return out


def write(cell: str) -> Path:
    d = cell_dir(cell)
    head = [f"# {cell}", "", "Generated by `python -m iris_entropy.rowcells.datasheet` (do not edit).", "",
            f"**Function.** {FUNCTION[cell]}", "", "| pin | direction |", "|---|---|", _pins_table(cell), ""]
    if cell in PAIRS:
        r = compare(cell)
        rows = r["rows"]
        pr = r["pair"]
        arc = (f"{pr['inp'][0]}->{pr['out'][0]} vs {pr['inp'][1]}->{pr['out'][1]}" if pr["kind"] == "comb"
               else f"CLK->{pr['out'][0]} vs CLK->{pr['out'][1]}")
        head += [f"**Nearest kit cell: `{r['kit']}`.** Same ngspice run (tt, 1.2 V, 27 C, {LOAD_PF * 1000:g} fF "
                 f"load, 50 ps edges), arc {arc}; the kit netlist and our CDL are pre-layout, "
                 "the extracted one carries Magic's parasitic C. Events: comb. cells input rise then "
                 "input fall; flops the CLK edge capturing 1 then the one capturing 0.", "",
                 "| | area um2 | delay after 1st / 2nd event ps | energy per cycle fJ | leakage pW |", "|---|---|---|---|---|"]
        names = {"kit": f"{r['kit']} (kit spice)", "cdl": f"{cell} (CDL)", "ext": f"{cell} (extracted)"}
        for tag in ("kit", "cdl", "ext"):
            x = rows[tag]
            head.append(f"| {names[tag]} | {x['area']:.2f} | {' / '.join(f'{v:.0f}' for v in x['delay_ps'])} | "
                        f"{x['energy_fj']:.1f} | {x['leak_pw']:.0f} |")
        if cell == "irb_shield_1":
            head.append("\n(irb_shield_1: the second ERR edge is the RST clear, not a clock edge.)")
        _plot(cell, r["waves"], [("in", "input"), ("kit", r["kit"]), ("cdl", "ours CDL"), ("ext", "ours extracted")],
              d / "datasheet.png")
    else:
        head += [f"**Nearest kit cell: none** ({NO_KIT[cell]}).", ""]
        sub = cell_cdl(cell)
        if cell == "irb_tmon_1":
            fr = {tc: analog.tmon_frequency_hz(sub, temp_c=tc, name=f"datasheet_tmon_{tc:g}") for tc in (-40.0, 27.0, 125.0)}
            head += ["| temp C | FOUT GHz (CDL, tt 1.2 V) |", "|---|---|"]
            head += [f"| {tc:g} | {f / 1e9:.3f} |" for tc, f in fr.items()]
        else:
            head += _glitch_tables(sub)
        head += ["", f"Area {area_um2(cell):.2f} um2."]
    if (d / "datasheet.png").is_file():
        head += ["", "![waveforms](datasheet.png)"]
    path = d / "datasheet.md"
    path.write_text("\n".join(head) + "\n")
    return path


def main(argv=None):
    ap = parser(__name__, __doc__, "Regenerate the row-cell datasheets (cells/<cell>/datasheet.md).")
    ap.add_argument("--cell", action="append", choices=ROW_CELLS,
                    help="regenerate only this cell's datasheet (repeatable; default: every row cell)")
    args = ap.parse_args(argv)
    for c in (args.cell or ROW_CELLS):
        print(write(c))


if __name__ == "__main__":
    main()
