"""One-page datasheet per HBT block: cells/<name>/datasheet.md + datasheet.png.

``python -m iris_entropy.blocks.datasheet`` (after ``python -m iris_entropy.blocks.liberty``)
writes, for each of the eight blocks: what it does (the hand CDL's header), a
schematic sketch (the hand CDL's devices, one line each), its pins with the
extracted pin capacitance, the Liberty numbers at the four corners (extracted,
C-only), a waveform of the block's standard bench on its extracted netlist (typ
27 degC) and its area beside the nearest construction from the kit's
sg13g2_stdcell library.
"""
from __future__ import annotations

import re


from ..cml import benches as B
from ..cml import netlist
from ..tech import kit_file
from . import extracted as E
from . import liberty as L
from .cells import built

COMMAND = "python -m iris_entropy.blocks.datasheet"
# the kit stdcell construction nearest in function (CMOS logic), and how many
NEAREST = {
    "irb_bias": (None, 0, "no kit cell provides a bias reference"),
    "irb_cml_buf": ("sg13g2_buf_1", 1, ""),
    "irb_cml_latch": ("sg13g2_dlhq_1", 1, ""),
    "irb_cml_latch_ka": ("sg13g2_dlhq_1", 1, ""),
    "irb_cml_div2_ka": ("sg13g2_dfrbp_1", 1, "a flip-flop with QN fed back to D"),
    "irb_cml_ro5": ("sg13g2_inv_1", 5, "a 5-inverter ring (plus an enable gate in practice)"),
    "irb_cml_arb": ("sg13g2_dlhq_1", 1, "an arbiter PUF's latch"),
    "irb_cml2cmos": ("sg13g2_buf_1", 1, "a level buffer"),
}


def kit_sizes() -> dict[str, tuple[float, float]]:
    text = kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef").read_text()
    return {m.group(1): (float(m.group(2)), float(m.group(3)))
            for m in re.finditer(r"MACRO (\S+)\s.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)}


def lib_numbers(cell: str) -> dict:
    """corner -> {'icc': mA, 'caps': {pin: fF}, 'arcs': {(from, to): (rise, fall, rtran, ftran) ps}}."""
    out = {}
    for corner, temp in L.CORNERS:
        text = L.lib_path(corner, temp).read_text()
        body = re.search(rf"  cell \({cell}\) \{{(.*?)\n  \}}", text, re.S).group(1)
        d = {"icc": float(re.search(r"static_supply_current_ma : ([-\d.e]+)", body).group(1)), "caps": {}, "arcs": {}}
        for pm in re.finditer(r"pin \((\w+)\) \{(.*?)\n    \}", body, re.S):
            c = re.search(r"capacitance : ([\d.e-]+)", pm.group(2))
            if c:
                d["caps"][pm.group(1)] = float(c.group(1)) * 1e3
            for tm in re.finditer(r'related_pin : "(\w+)";(.*?)\n      \}', pm.group(2), re.S):
                vals = dict(re.findall(r"(cell_rise|cell_fall|rise_transition|fall_transition) \(scalar\) \{\s*"
                                       r'values \("([\d.e-]+)"\)', tm.group(2)))
                d["arcs"][(tm.group(1), pm.group(1))] = tuple(float(vals[k]) for k in
                                                              ("cell_rise", "cell_fall", "rise_transition",
                                                               "fall_transition"))
        out[L.corner_name(corner, temp)] = d
    return out


def header_lines(cell: str) -> list[str]:
    out = []
    for ln in netlist.cell_cdl(cell).splitlines():
        if ln.startswith(".SUBCKT") or ln.startswith(".subckt"):
            break
        if ln.startswith("*") and "Written by" not in ln and "do not edit" not in ln:
            out.append(ln.lstrip("* ").rstrip())
    return out


def sketch(cell: str) -> list[str]:
    subs = netlist.parse_subckts(netlist.cell_cdl(cell))
    body = subs[cell]
    lines = [f".subckt {cell} {' '.join(body['pins'])}"]
    for inst, nets, model in body["devices"]:
        lines.append(f"  {inst:<5} {model:<8} {' '.join(nets)}")
    for inst, nets, sub in body["instances"]:
        lines.append(f"  {inst:<5} {sub:<8} {' '.join(nets)}")
    return lines


PLOT_NODES = {"buf": (("in_p", "in_n"), ("out_p", "out_n")), "latch": (("clk_p", "clk_n"), ("q_p", "q_n")),
              "div2": (("clk_p", "clk_n"), ("out_p", "out_n")), "ro5": (("en_p", "en_n"), ("out_p", "out_n")),
              "arb": (("a_p", "a_n"), ("q_p", "q_n")), "cml2cmos": (("in_p", "in_n"), ("out", None))}


def waveforms() -> dict:
    items = []
    for c in E.EXT_CELLS:
        kw = {"skews_s": E.ARB_SKEWS_S} if c == "irb_cml_arb" else {}
        s = E.ext_std_spec(c, "hbt_typ", 27.0, **kw)
        s.variant = f"ds_{c}"
        items.append((s, E.extracted(s.cell)))
    runs = E.run_ext(items, label="ds")
    return dict(zip(E.EXT_CELLS, runs))


def plot(cell: str, run: B.Run, path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    (ip, inn), (op, on) = PLOT_NODES[run.spec.bench]
    t = run.t * 1e12
    fig, ax = plt.subplots(figsize=(7, 3))
    ax.plot(t, run.diff(ip, inn), label=f"{ip.upper()} - {inn.upper()}", lw=1)
    if on:
        ax.plot(t, run.diff(op, on), label=f"{op.upper()} - {on.upper()}", lw=1.4)
    else:
        ax.plot(t, run.v(op), label=f"{op.upper()} (V)", lw=1.4)
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("V")
    bias = " (biasing irb_cml_buf)" if cell == "irb_bias" else ""
    ax.set_title(f"{cell}{bias}: extracted (C-only), hbt_typ 27 C, VCC 2.6 V", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def write(cell: str, run: B.Run, sizes) -> None:
    b = built(cell)
    out_dir = netlist.CELLS_DIR / cell
    plot(cell, run, out_dir / "datasheet.png")
    nums = lib_numbers(cell)
    info = L.pininfo(cell)
    typ = nums["typ_27C"]
    kit, n, why = NEAREST[cell]
    if kit:
        w, h = sizes[kit]
        kit_area = n * w * h
        area_line = (f"{b.width_um:g} x {b.height_um:g} um = {b.area_um2:g} um2; nearest kit construction "
                     f"{n} x {kit} ({kit_area:.2f} um2{', ' + why if why else ''}): "
                     f"{b.area_um2 / kit_area:.0f} x its area.")
    else:
        area_line = f"{b.width_um:g} x {b.height_um:g} um = {b.area_um2:g} um2; {why}."
    from . import liberty_rc
    rc_rows = [r for r in liberty_rc.read_csv() if r.cell == cell]
    rc_note = (f" On the R+C extraction (the library's sign-off) this cell's arcs are up to "
               f"{liberty_rc.slowest(rc_rows).slower_pct:+.1f} % slower (reports/hbt_liberty_rc.md)." if rc_rows else "")
    Lm = [f"# {cell}", "", f"Generated by `{COMMAND}`; numbers from lib/hbt/ (`{L.COMMAND}`), on the "
          "klayout-pex extracted netlist, **C-only** (no wire resistance)." + rc_note, ""]
    Lm += [" ".join(header_lines(cell)), "", "## Schematic sketch (hand CDL)", "", "```"] + sketch(cell) + ["```", ""]
    Lm += ["## Pins", "", "| pin | direction | C typ 27 C (fF) |", "|---|---|---|"]
    for p, d in info.items():
        Lm.append(f"| {p} | {dict(I='input', O='output', B='supply')[d]} | "
                  f"{typ['caps'][p]:.2f} |" if p in typ["caps"] else f"| {p} | {dict(I='input', O='output', B='supply')[d]} | - |")
    Lm += ["", "## Characterisation (extracted, VCC 2.6 V)", ""]
    arcs = sorted({a for d in nums.values() for a in d["arcs"]})
    head = ["corner", "ICC (mA)"] + [f"{a}->{o} rise/fall (ps)" for a, o in arcs] + \
           [f"{o} 20-80 % rise/fall (ps)" for _, o in arcs]
    Lm += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for cn, d in nums.items():
        row = [cn, f"{d['icc']:.3f}"] + [f"{d['arcs'][a][0]:.2f} / {d['arcs'][a][1]:.2f}" for a in arcs] + \
              [f"{d['arcs'][a][2]:.2f} / {d['arcs'][a][3]:.2f}" for a in arcs]
        Lm.append("| " + " | ".join(row) + " |")
    if not arcs and cell == "irb_bias":
        Lm += ["", "No timing arcs (a bias reference has none).  What it sets, the tail current of every "
               "other block after extraction, is in the 'tail ext (mA)' column of reports/hbt_extracted.md "
               "(C-only) and the 'I tail mA' rows of reports/hbt_extracted_rc.md (R+C)."]
    elif not arcs:
        Lm += ["", "No timing arcs in the Liberty (see iris_entropy.blocks.liberty for why); "
               "reports/hbt_extracted.md has this block's swing, frequency or skew figures."]
        if cell == "irb_cml_arb":
            Lm[-1] += ("  The skew it resolves, set and measured at its own pins on the R+C extraction, for a race "
                       "from rest (a first challenge, or one after a pause) and one right after another race, "
                       "is reports/hbt_arb_pins.md's (`python -m iris_entropy.blocks.arb_pins`): a race from rest "
                       "answers more slowly.")
    Lm += ["", "## Waveform", "", "![standard bench, extracted netlist](datasheet.png)", "",
           "## Area", "", area_line, ""]
    (out_dir / "datasheet.md").write_text("\n".join(Lm))


def main(argv=None) -> int:
    from ..command import parser

    parser(__name__, __doc__).parse_args(argv)
    sizes = kit_sizes()
    runs = waveforms()
    for c in E.EXT_CELLS:
        write(c, runs[c], sizes)
        print(f"wrote cells/{c}/datasheet.md", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
