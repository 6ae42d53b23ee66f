"""HBT blocks after extraction: kpex netlists wrapped for the iris_entropy.cml benches.

Each block GDS (``built(name)``, our router) is extracted with klayout-pex on
a copy whose differential and internal nets carry Metal2 labels (so the
extracted nodes keep the CDL names: ES, EH, CKL_P ...).  HBT cells extract in
kpex **CC mode: capacitances only (C-only)** -- klayout-pex 0.6.12 has no
resistance model for the emitter window EmWind (see iris_entropy.verify.pex);
wire resistance is therefore NOT in these netlists.

The kpex netlist is flat (``X$n`` kit devices, ``\\$n`` nodes, ports in
layout order plus the labelled internal nets).  :func:`extracted` turns it into
``build/hbt_extracted/<name>/<name>_ext.spice`` holding

* ``<name>__pex``: the kpex subcircuit with ngspice-safe names;
* ``<name>``: a wrapper with the hand CDL's pin order calling ``<name>__pex``,

so a bench that includes it instead of the schematic netlist runs unchanged.
The bias used in every extracted bench is the extracted irb_bias.

:func:`ext_spec_job` is the thin adapter to iris_entropy.cml.benches: it
renders the same bench files with ``@NETLIST@``/``@BIAS@`` pointing at the
extracted files and ``@OP_PRINTS@`` naming the extracted tail devices, and
returns a :class:`benches.Run` so every ``measure_*`` and ``failures`` of the
schematic benches applies.  VCE comes from the extracted device list
(:func:`vce`), not from the CDL.

``python -m iris_entropy.blocks.extracted`` writes reports/hbt_extracted.md.
"""
from __future__ import annotations

import dataclasses
import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..command import parser
from .. import sim, tech
from ..build import build_dir
from ..cml import benches as B
from ..cml import design, netlist
from ..verify.pex import pex_run
from .balance import label_name, labelled_copy
from .cells import built

C_ONLY_NOTE = ("C-only extraction: klayout-pex 0.6.12 (CC mode) has no resistance model for the "
               "HBT emitter window (EmWind), so wire resistance is not in these netlists")
RC_NOTE = ("R+C extraction: klayout-pex 0.6.12 RC mode with EmWind as a device-recognition layer "
           "(iris_entropy.verify.kpex_emwind): wire R of metals, contacts and vias plus C")

EXT_CELLS = ("irb_bias", "irb_cml_buf", "irb_cml_latch", "irb_cml_latch_ka", "irb_cml_div2_ka",
             "irb_cml_ro5", "irb_cml_arb", "irb_cml2cmos")


@dataclass(frozen=True)
class Extracted:
    name: str
    path: Path              # ngspice file with <name>__pex and the wrapper <name>
    pins: tuple[str, ...]   # wrapper pins (hand CDL order)
    ports: tuple[str, ...]  # kpex subckt ports (sanitised)
    devices: tuple[tuple[str, tuple[str, ...], str], ...]  # (inst, nets, model) inside __pex
    n_caps: int
    c_total_fF: float
    note: str = C_ONLY_NOTE
    n_res: int = 0
    r_nodes: tuple[tuple[str, str], ...] = ()  # R+C: (resistor-network node, its net), sanitised

    def port_map(self) -> dict[str, str]:
        """kpex port -> the wrapper's node (its pin, or a wrapper-local node)."""
        return {p: p for p in self.ports}

    def net(self, node: str) -> str:
        """The net of a node inside ``__pex`` (an R+C network node -> its net; else itself)."""
        return dict(self.r_nodes).get(node, node)


def _sanitise(tok: str) -> str:
    """kpex names (``X$12``, ``\\$8``, ``XM/ES``) -> ngspice-safe names."""
    t = tok.replace("\\$", "n").replace("$", "e")
    return re.sub(r"[^A-Za-z0-9_!]", "_", t)


def internal_nets(name: str) -> list[str]:
    """Nets of the hand CDL (flattened) worth a label: every non-pin net of the cell."""
    subs = netlist.parse_subckts(netlist.hierarchy_cdl(name))
    pins = set(subs[name]["pins"])
    nets: list[str] = []

    def walk(sub: str, prefix: str, mapping: dict[str, str]):
        body = subs[sub]
        for _, dnets, _ in body["devices"]:
            for n in dnets:
                full = mapping.get(n, f"{prefix}{n}")
                if full not in pins and full not in nets and full.upper() not in ("VSS", "GND", "0"):
                    nets.append(full)
        for x, xnets, xsub in body["instances"]:
            child = subs[xsub]
            walk(xsub, f"{prefix}{x}/", {p: mapping.get(n, f"{prefix}{n}") for p, n in zip(child["pins"], xnets)})

    walk(name, "", {p: p for p in pins})
    return nets


def convert(kpex_netlist: Path, name: str, pins: list[str], note: str = C_ONLY_NOTE,
            r_nodes: dict | None = None) -> tuple[str, list[str], list, int, float]:
    """kpex netlist text -> (ngspice text, ports, devices, n caps, total C in fF).

    Resistors (R+C) are kept; ``r_nodes``, if given, receives {sanitised node: sanitised
    net} for every resistor-network node (kpex names them ``<net>.<node>.<layer>``)."""
    raw = kpex_netlist.read_text(errors="replace")
    m = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", raw)
    if m is None:
        raise ValueError(f"{kpex_netlist}: no .SUBCKT {name}")
    lines: list[str] = []
    for ln in m.group(0).splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        elif ln.strip() and not ln.startswith("*"):
            lines.append(ln.strip())
    head = lines[0].split()
    ports = [_sanitise(p) for p in head[2:]]
    missing = [p for p in pins if p not in ports]
    if missing:
        raise ValueError(f"{name}: extracted netlist has no port(s) {missing} (ports {ports})")
    body, devices, n_c, c_tot = [], [], 0, 0.0
    def node(tok: str) -> str:
        s = _sanitise(tok)
        if "." in tok and tok.split(".", 1)[0] and r_nodes is not None:
            r_nodes[s] = _sanitise(tok.split(".", 1)[0])
        return s

    for ln in lines[1:-1]:
        w = ln.split()
        if w[0][0] in "Rr" and len(w) == 4:
            body.append(" ".join([_sanitise(w[0]), node(w[1]), node(w[2]), w[3]]))
            continue
        if w[0][0] in "Cc":
            n_c += 1
            c_tot += tech.parse_si(w[3]) * 1e15
            body.append(" ".join([_sanitise(w[0]), node(w[1]), node(w[2])] + w[3:]))
            continue
        if w[0][0] not in "Xx":
            raise ValueError(f"{name}: unexpected extracted line {ln!r}")
        model_i = next(i for i, t in enumerate(w) if t.lower() in ("npn13g2", "rppd", "sg13_lv_nmos", "sg13_lv_pmos"))
        nets = [node(t) for t in w[1:model_i]]
        inst = _sanitise(w[0])
        devices.append((inst, tuple(nets), w[model_i].lower()))
        body.append(" ".join([inst] + nets + w[model_i:]))
    text = [f"* {name}: klayout-pex extraction ({note}), from {kpex_netlist}",
            f".subckt {name}__pex {' '.join(ports)}"] + body + [f".ends {name}__pex", "",
            f"* wrapper with the hand CDL pin order",
            f".subckt {name} {' '.join(pins)}",
            f"XPEX {' '.join(ports)} {name}__pex",
            f".ends {name}", ""]
    return "\n".join(text), ports, devices, n_c, round(c_tot, 4)


def _cdl_pins(name: str) -> list[str]:
    return netlist.parse_subckts(netlist.cell_cdl(name))[name]["pins"]


def extracted(name: str, gds: Path | None = None, tag: str = "", rc: bool = False) -> Extracted:
    """Extract block ``name`` (or a damaged copy ``gds`` of it, under ``tag``); cached per process
    (one entry however the arguments are spelt) and, the kpex run, on disk (verify.pex).
    ``rc``: R+C (kpex RC mode via iris_entropy.verify.kpex_emwind) instead of C-only, in
    ``build/hbt_extracted/<name>[_tag]_rc/``."""
    return _extracted(name, None if gds is None else Path(gds), tag, bool(rc))


@functools.lru_cache(maxsize=None)
def _extracted(name: str, gds: Path | None, tag: str, rc: bool) -> Extracted:
    out = build_dir("hbt_extracted", name + (f"_{tag}" if tag else "") + ("_rc" if rc else ""))
    blk = built(name)
    if gds is not None:    # a damaged copy: same labels, on its own shapes
        blk = dataclasses.replace(blk, gds=Path(gds))
    # per-process copy: parallel test workers may extract the same block at once
    gds = labelled_copy(blk, internal_nets(name), out / f"{name}_labelled_{os.getpid()}.gds")
    res = pex_run(gds, name, run_dir=out / f"run-{os.getpid()}", mode="RC" if rc else None)
    pins = _cdl_pins(name)
    r_nodes: dict[str, str] = {}
    text, ports, devices, n_c, c_tot = convert(res.netlist, name, pins, RC_NOTE if rc else C_ONLY_NOTE,
                                               r_nodes)
    path = out / f"{name}_ext.spice"
    tmp = out / f".{name}_ext.{os.getpid()}"
    tmp.write_text(text)
    os.replace(tmp, path)
    return Extracted(name, path, tuple(pins), tuple(ports), tuple(devices), n_c, c_tot,
                     RC_NOTE if rc else C_ONLY_NOTE, res.n_resistors, tuple(sorted(r_nodes.items())))


# ------------------------------------------------------------------ bench adapter
DUT_OF = {"irb_bias": "irb_cml_buf"}
DC_ITL1 = 500   # irb_bias is measured through a buffer it biases


def tail_devices(ext: Extracted) -> list[tuple[str, tuple[str, ...], str]]:
    """The tail mirrors of an extracted block: its npn13G2 with the base on VBIAS."""
    return [d for d in ext.devices if d[2] == "npn13g2" and ext.net(d[1][1]) == "VBIAS"]


def div2_divides(runs: dict, temp_c: float) -> tuple[bool, dict]:
    """irb_cml_div2_ka at hbt_wcs ``temp_c`` (degC) in a :func:`std_batch` result: whether it
    divides (one output edge per clock edge, +-1) and its measures."""
    m = B.measure_div2(runs[("irb_cml_div2_ka", "hbt_wcs", temp_c)][0])
    return bool(m["divides"]) and abs(m["out_edges"] - m["clock_edges"]) <= 1, m


def vce_over_bar(runs: dict) -> tuple[dict[str, float], list[str]]:
    """Over a :func:`std_batch` result: the largest VCE (V) per cell, and every device at or
    above the bar (design.VCE_BAR_V)."""
    worst: dict[str, float] = {}
    bad = []
    for (cell, corner, temp), (run, x) in runs.items():
        for dev, v in vce(run, x):
            worst[cell] = max(worst.get(cell, 0.0), v)
            if not B.vce_ok(v):
                bad.append(f"{cell} {corner} {temp:g}C {dev}: VCE {v:.3f} V")
    return worst, bad


def op_prints(ext: Extracted, bench: str, prefix: str = "xdut.xpex") -> str:
    """ngspice prints of the tail currents (npn with base on VBIAS) and, for a latch,
    the clock-pair collector currents, by their extracted device names."""
    lines: list[str] = []
    tails = tail_devices(ext)
    for i, (inst, _, _) in enumerate(tails):
        lines += [f"let it{i} = @q.{prefix}.{inst}.qnpn13g2[ic]".lower(), f"print it{i}"]
    if bench != "cml2cmos":
        lines += ["let vbias_op = v(vbias)", "print vbias_op"]
    if bench == "latch":
        for tag, base in (("qc1", "CKL_P"), ("qc2", "CKL_N")):
            dev = [d for d in ext.devices
                   if d[2] == "npn13g2" and ext.net(d[1][1]) == base and ext.net(d[1][0]) != "VCC"]
            if len(dev) == 1:
                lines += [f"let {tag}_op = @q.{prefix}.{dev[0][0]}.qnpn13g2[ic]".lower(), f"print {tag}_op"]
    return "\n".join(lines)


def ext_deck(spec: B.Spec, dut: Extracted, bias: Extracted) -> str:
    params = {
        "BIAS_INST": "XBIAS VBIAS VCC 0 irb_bias",
        "TBLIB": B.BENCH_DIR / "tb_lib.spice",
        "BIAS": bias.path,
        "NETLIST": dut.path,
        "DUT": spec.dut or dut.name,
        "VCC": f"{spec.vcc_v:g}",
        "VDD": f"{B.VDD_V:g}",
        "OP_PRINTS": op_prints(dut, spec.bench,
                               "xdut.xm.xpex" if spec.dut == "tb_div2_latch" else "xdut.xpex"),
    }
    params.update(spec.params)
    # DC iteration limit 500 (ngspice default itl1=100): with ngspice on one thread (sim's .spiceinit)
    # the extracted div2_ka at hbt_wcs 125 degC runs out of DC iterations after gmin and
    # source stepping fail (the schematic OP there also needs the fallbacks).  A solver
    # iteration budget only: the convergence tolerances and every check are unchanged.
    # R+C netlists: the operating point starts with gmin stepping (noopiter).  Their
    # milliohm resistors (wide Metal2 pieces, hundreds of siemens) make the first plain
    # Newton step overflow the VBIC exponentials: irb_cml2cmos at 125 degC and VCC + 5 %
    # ended with every node NaN on any layout.  The solution sought, the tolerances and
    # every check are unchanged; C-only decks keep the default order.
    opts = f".options itl1={DC_ITL1}" + (" noopiter" if "R+C" in dut.note else "")
    return opts + "\n" + B.render(spec.bench, params)


def ext_job(spec: B.Spec, dut: Extracted, bias: Extracted, label: str = "ext") -> sim.Job:
    name = spec.name.replace("hbt/", f"hbt_{label}/", 1)
    return sim.Job(deck=ext_deck(spec, dut, bias), corner=spec.corner, temp_c=spec.temp_c, name=name,
                   soa_is_error=not label.startswith("mut"))


def run_ext(items: list[tuple[B.Spec, Extracted]], bias: Extracted | None = None, label: str = "ext",
            workers: int | None = None) -> list[B.Run]:
    """Simulate (spec, extracted DUT) pairs in parallel; results wrap as cml ``Run`` objects."""
    bias = bias or extracted("irb_bias")
    jobs = [ext_job(s, d, bias, label) for s, d in items]
    res = sim.run_many(jobs, workers)
    return [B.Run(s, r) for (s, _), r in zip(items, res)]


def vce(run: B.Run, ext: Extracted) -> list[tuple[str, float]]:
    """(device, max VCE over op + transient) of every npn13G2 in the extracted DUT."""
    pin_nets = B._PIN_NETS[run.spec.bench]
    names = dict(zip(ext.ports, ext.ports))

    def node(n: str) -> str:
        if n in ext.pins:
            return pin_nets[n]
        return f"xdut.{n}" if n in names else f"xdut.xpex.{n}"

    out = []
    for inst, nets, model in ext.devices:
        if model != "npn13g2":
            continue
        c, e = node(nets[0]), node(nets[2])
        out.append((f"{ext.name}.{inst}", float(np.max(run.v(c) - run.v(e)))))
    return out


# ------------------------------------------------------------------ standard batch
CHECK_CELLS = ("irb_cml_buf", "irb_cml_latch", "irb_cml_latch_ka", "irb_cml_div2_ka", "irb_cml_ro5",
               "irb_cml2cmos", "irb_cml_arb")
ARB_SKEWS_S = [s * design.ARB_SKEW_MIN_PS * 1e-12 for s in (+1, -1, +1, -1)]
# The cml ro5 bench counts rising crossings in (T_ON + (T_OFF-T_ON)/2, T_OFF) and needs
# three of them: with its 650 ps T_OFF that window is 300 ps, too short for the
# slower extracted ring at hbt_wcs 125 degC (~5 GHz).  Extracted runs keep EN high
# to 1250 ps (a 600 ps window, >= 3.3 GHz measurable); the bench is otherwise the same.
RO_T_OFF_EXT_S = 1250e-12


def ext_std_spec(cell: str, corner: str, temp_c: float, vcc_v: float = design.VCC_V, **kw) -> B.Spec:
    """cml ``std_spec`` for an extracted run (ro5: the longer enable window above)."""
    if cell == "irb_cml_ro5":
        p = {"T_OFF": f"{RO_T_OFF_EXT_S * 1e12:g}p",
             "TSTOP": f"{(RO_T_OFF_EXT_S + B.RO_T_AFTER_S) * 1e12:g}p"}
        p.update(kw.pop("params", {}))
        kw["params"] = p
    return B.std_spec(cell, corner, temp_c, vcc_v, **kw)


def std_batch(vcc_v: float = design.VCC_V, corners=design.CORNERS, temps=design.TEMPS_C,
              cells=CHECK_CELLS, label: str = "ext", rc: bool = False) -> dict:
    """Every cell's standard bench on its extracted netlist at every corner x temperature:
    {(cell, corner, temp): (Run, Extracted)}.  ``rc``: the R+C netlists (bias too)."""
    items = []
    for corner in corners:
        for temp in temps:
            for c in cells:
                kw = {"skews_s": ARB_SKEWS_S} if c == "irb_cml_arb" else {}
                items.append((ext_std_spec(c, corner, temp, vcc_v, **kw), extracted(c, rc=rc)))
    # label: run folders build/sim/hbt_<label>/ (unique per caller)
    runs = run_ext(items, bias=extracted("irb_bias", rc=rc), label=label)
    return {(r.spec.cell, r.spec.corner, r.spec.temp_c): (r, d) for r, (_, d) in zip(runs, items)}


# ------------------------------------------------------------------ keep-alive cut variants
def ka_variant(cut_pct: float) -> Extracted:
    """irb_cml_latch_ka laid out by our router from its CDL at another keep-alive cut,
    LVS-checked against that CDL (kit deck), then extracted.  Cut 0: irb_cml_latch."""
    cut = design.check_cut_pct(cut_pct)
    if cut == 0:
        return extracted("irb_cml_latch")
    if cut == design.KA_CUT_DEFAULT_PCT:
        return extracted("irb_cml_latch_ka")
    return _ka_variant(cut)


@functools.lru_cache(maxsize=None)
def _ka_variant(cut: float) -> Extracted:
    from ..cml.netlist import latch_ka_cdl
    return _layout_variant("irb_cml_latch_ka", latch_ka_cdl(cut), f"cut{cut:g}")


# The latches' upper row as the library draws it: sample pair outer, hold pair inner,
# both mirrored about the row centre.  PLACEMENT_ALT: the sample pair beside the hold
# pair, each mirrored about its own axis (as irb_cml_arb draws its latch), for the
# report's placement-sensitivity table of the keep-alive speed-up.
PLACEMENT_ALT = ("TIE2_0", "QS1", "QS2", "QH1", "QH2", "TIE2_1")


def placement_variant(name: str) -> Extracted:
    """Block ``name`` (irb_cml_latch or irb_cml_latch_ka) from its committed CDL with its
    own placement except the upper row in PLACEMENT_ALT order; LVS-checked, extracted."""
    if name not in ("irb_cml_latch", "irb_cml_latch_ka"):
        raise design.CmlInputError(f"placement variant: {name!r} is not irb_cml_latch or irb_cml_latch_ka")
    return _layout_variant(name, netlist.cell_cdl(name), "rowalt", row2=PLACEMENT_ALT)


@functools.lru_cache(maxsize=None)
def _layout_variant(name: str, cdl_text: str, tag: str, row2: tuple[str, ...] | None = None) -> Extracted:
    """``name`` laid out by our router from ``cdl_text`` with the cell's own placement
    (upper row replaced by ``row2`` if given), LVS-checked against that CDL (kit deck),
    then extracted like the library blocks."""
    from ..router.block import build_block
    from ..router.cellgen import CELLS_DIR as cells_dir
    from ..router.plan import auto_spec, set_row, strap_roles
    from ..verify.lvs import lvs
    from .cells import BuiltBlock, layout_module

    out = build_dir("hbt_extracted", f"{name}_{tag}")
    cdl = out / f"{name}.cdl"
    cdl.write_text(cdl_text)
    g, s, b = strap_roles(name, cdl, [cells_dir])
    spec = layout_module(name).edit(auto_spec(name, cdl, g, s, b, [cells_dir]))  # the cell's own placement
    if row2 is not None:
        spec = set_row(spec, 2, list(row2))
    res = build_block(spec)
    gds = res.write(out / f"{name}.gds")
    v = lvs(gds, cdl, name, run_dir=out / "lvs")
    if not v.matched:
        raise RuntimeError(f"{name} variant {tag}: {v.summary()}")
    blk = BuiltBlock(name, gds, cdl, out, res.width_um, res.height_um,
                     tuple(tuple(p) for p in spec.diff_nets), tuple(sorted(res.trunk_point_um.items())))
    lab = labelled_copy(blk, internal_nets(name), out / f"{name}_labelled.gds")
    r = pex_run(lab, name, run_dir=out / f"run-{os.getpid()}")
    text, ports, devices, n_c, c_tot = convert(r.netlist, name, _cdl_pins(name))
    path = out / f"{name}_ext.spice"
    path.write_text(text)
    return Extracted(name, path, tuple(_cdl_pins(name)), tuple(ports), tuple(devices), n_c, c_tot)


def without_caps(x: Extracted, nets: frozenset, tag: str) -> Extracted:
    """``x`` with every extracted capacitor touching one of ``nets`` (kpex names) removed:
    which layout capacitance moves a figure (the arbiter offset table of the report)."""
    unknown = set(nets) - set(x.ports)
    if unknown:
        raise ValueError(f"{x.name}: no extracted net(s) {sorted(unknown)}")
    keep = []
    for ln in x.path.read_text().splitlines():
        w = ln.split()
        if len(w) == 4 and w[0][0] in "Cc" and (w[1] in nets or w[2] in nets):
            continue
        keep.append(ln)
    path = x.path.with_name(f"{x.name}_ext_no_{tag}.spice")
    path.write_text("\n".join(keep) + "\n")
    return dataclasses.replace(x, path=path)


def with_tb_div2_latch(x: Extracted) -> Extracted:
    """The extracted irb_cml_latch plus the bench's two-latch divider (tb_div2_latch)."""
    path = x.path.with_name(f"{x.name}_ext_div.spice")
    path.write_text(x.path.read_text() + "\n" + (B.BENCH_DIR / "tb_div2_latch.spice").read_text())
    return dataclasses.replace(x, path=path)


# ------------------------------------------------------------------ report
REPORT_MD = Path(__file__).resolve().parents[2] / "reports" / "hbt_extracted.md"
REPORT_DIR = REPORT_MD.with_suffix("")
COMMAND = "python -m iris_entropy.blocks.extracted"
KA_FRACTIONS = (0.10, 0.20, 0.40, 0.60, 1.00)     # of the peak-fT current, typ 27 degC
KA_CUTS = (0.0, 10.0, 20.0, 30.0)
DIV_FRACTIONS = (0.33, 0.40, 0.50, 0.60)           # div2_ka toggle vs bias (0.33: ~irb_bias)
TOGGLE_CT = (("hbt_typ", 27.0), ("hbt_wcs", 125.0))
ARB_SWEEP_PS = tuple(round(float(s), 2) for s in np.arange(-6.0, 6.01, 0.5))
# arbiter offset causes: the extracted arbiter with the capacitance of one net group removed
ARB_CAUSE_CT = (("hbt_wcs", 125.0), ("hbt_typ", 27.0))
ARB_CAUSE_GROUPS = (("none removed", ()), ("A_P, A_N", ("A_P", "A_N")), ("B_P, B_N", ("B_P", "B_N")),
                    ("BD_P, BD_N", ("BD_P", "BD_N")), ("XB/E", ("XB_E",)),
                    ("XL/CKL_P, XL/CKL_N", ("XL_CKL_P", "XL_CKL_N")), ("XL/ES", ("XL_ES",)),
                    ("XL/EH", ("XL_EH",)), ("XL/T", ("XL_T",)), ("Q_P, Q_N", ("Q_P", "Q_N")),
                    ("all", None))


def arb_threshold_ps(q_by_skew: dict[float, float]) -> float:
    """Decision threshold (ps): the skew where Q_P - Q_N changes sign from B-first (< 0) to
    A-first (> 0), linear between the two sweep points around it (NaN: no single change)."""
    sk = sorted(q_by_skew)
    changes = [(a, b) for a, b in zip(sk, sk[1:]) if (q_by_skew[a] < 0) != (q_by_skew[b] < 0)]
    if len(changes) != 1 or q_by_skew[changes[0][0]] >= 0:
        return float("nan")
    a, b = changes[0]
    qa, qb = q_by_skew[a], q_by_skew[b]
    return a + (0 - qa) * (b - a) / (qb - qa)


def sch_job(spec: B.Spec) -> sim.Job:
    """The schematic run of a spec, in its own folder (build/sim/hbt_sch4ext/...)."""
    return sim.Job(deck=B.deck(spec), corner=spec.corner, temp_c=spec.temp_c,
                   name=spec.name.replace("hbt/", "hbt_sch4ext/", 1), soa_is_error=False)


def run_both(specs: list[B.Spec], dut_of) -> tuple[list[B.Run], list[B.Run]]:
    """(schematic runs, extracted runs) of the same specs; ``dut_of(spec)`` -> Extracted.
    SOA warnings are recorded (VCE table), not raised, in these report sweeps."""
    bias = extracted("irb_bias")
    jobs = [sch_job(s) for s in specs]
    ejobs = []
    for s in specs:
        j = ext_job(s, dut_of(s), bias, label="rep")
        ejobs.append(dataclasses.replace(j, soa_is_error=False))
    res = sim.run_many(jobs + ejobs, keep_errors=True)
    n = len(specs)
    return ([B.Run(s, r) for s, r in zip(specs, res[:n])], [B.Run(s, r) for s, r in zip(specs, res[n:])])


def _log(msg: str) -> None:
    import time
    print(f"[hbt_extracted {time.strftime('%H:%M:%S')}] {msg}", flush=True)


def _mirror(frac: float, temp_c: float = 27.0, corner: str = "hbt_typ") -> str:
    from ..hbt.ft import peak_ft_current_ma
    iref = frac * peak_ft_current_ma(1, temp_c, corner, design.VCE_SWITCH_V) * 1e-3
    return (f"IREF VCC VBIAS {iref:.6g}\n"
            "XQREF VBIAS VBIAS EREF 0 npn13G2 Nx=1\n"
            "XRREF EREF 0 0 rppd w=2u l=1.55u b=0")


def _dut_for(spec: B.Spec) -> Extracted:
    if spec.dut == "tb_div2_latch":
        return with_tb_div2_latch(extracted("irb_cml_latch"))
    if spec.variant.startswith("kasweep_cut"):
        return ka_variant(float(spec.variant.split("_")[1][3:]))
    return extracted(spec.cell)


def toggle_search(keys, bias_inst=None) -> dict:
    """Highest passing input frequency (GHz), schematic and extracted, per key
    (entity, corner, temp, frac): the cml report's toggle trial, bisection in log f."""
    from ..cml import report as R
    import math

    def spec(k, f):
        s = R.toggle_spec(k[0], k[1], k[2], f)
        if k[3] is not None:
            s.params["BIAS_INST"] = _mirror(k[3], k[2], k[1])
            s.variant += f"_f{k[3]:g}"
        return s

    res = {}
    for kind in ("sch", "ext"):
        lo = {k: R.TOGGLE_LO_GHZ for k in keys}
        hi = {k: R.TOGGLE_HI_GHZ for k in keys}
        alive = list(keys)
        steps = [None] + list(range(R.TOGGLE_STEPS + 1))
        for i in steps:
            fs = {k: (R.TOGGLE_LO_GHZ if i is None else round(math.sqrt(lo[k] * hi[k]), 2)) for k in alive}
            specs = [spec(k, fs[k]) for k in alive]
            if kind == "sch":
                runs = [B.Run(s, r) for s, r in zip(specs, sim.run_many([sch_job(s) for s in specs], keep_errors=True))]
            else:
                bias = extracted("irb_bias")
                runs = [B.Run(s, r) for s, r in zip(specs, sim.run_many(
                    [dataclasses.replace(ext_job(s, _dut_for(s), bias, label="rep"), soa_is_error=False) for s in specs],
                    keep_errors=True))]
            nxt = []
            for k, r in zip(alive, runs):
                ok = not isinstance(r.result, Exception) and R.toggle_pass(k[0], r)
                if i is None:
                    if ok:
                        nxt.append(k)
                    continue
                if ok:
                    lo[k] = fs[k]
                else:
                    hi[k] = fs[k]
                nxt.append(k)
            alive = nxt
        for k in keys:
            res[(kind,) + k] = lo[k] if k in alive else float("nan")
        _log(f"toggle search {kind} done")
    return res


def _f(v, nd=2) -> str:
    if v is None or (isinstance(v, float) and not np.isfinite(v)):
        return "-"
    return f"{v:.{nd}f}"


def _table(header, rows) -> str:
    return "\n".join(["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
                     + ["| " + " | ".join(str(c) for c in r) + " |" for r in rows])


def _csv(path: Path, header, rows) -> None:
    import csv
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(header)
        w.writerows(rows)


def _std_measures(run: B.Run) -> dict:
    b = run.spec.bench
    if b == "arb":
        return {}
    if isinstance(run.result, Exception):   # ngspice failed on this point: NaNs, the error as the failure
        msg = str(run.result)
        short = "ngspice: timestep too small" if "imestep too small" in msg else msg[-120:]
        return {"swing_v": float("nan"), "i_tail_ma": float("nan"), "delay_ps": float("nan"),
                "f_ghz": float("nan"), "fails": [f"{run.spec.name}: {short}"], "vce_v": float("nan")}
    m = B.MEASURES[b](run)
    delay = m.get("delay_ps", m.get("clk_q_ps"))
    it = m.get("i_tail_ma") or run.tail_currents_ma()
    return {"swing_v": m.get("swing_v", float("nan")), "i_tail_ma": float(np.mean(it)) if it else float("nan"),
            "delay_ps": delay if delay is not None else float("nan"), "f_ghz": m.get("f_ghz", float("nan")),
            "fails": B.failures(run, m)}


def _latch_or_nan(run: B.Run) -> dict:
    """measure_latch, or NaNs (with the error) when ngspice failed on that point."""
    if isinstance(run.result, Exception):
        msg = str(run.result)
        short = "ngspice: timestep too small at the initial timepoint" if "Timestep too small" in msg else msg[-120:]
        return {"clk_q_ps": float("nan"), "cut_measured": float("nan"), "swing_v": float("nan"), "error": short}
    m = B.measure_latch(run)
    # CLK->Q whatever the swing (at 10-20 % of the peak-fT current the fixed 353-ohm
    # loads give 0.1-0.2 V, below the stated swing, so measure_latch reports NaN):
    # first Q crossing within half a period after each rising clock crossing.
    per = B.parse_period(run.spec.params["PERIOD"])
    t = run.t
    tck = B.crossings(t, run.diff("clk_p", "clk_n"), rising=True)
    tq = B.crossings(t, run.diff("q_p", "q_n"))
    d = []
    for tc in tck[tck >= B.settle_s(per)]:
        later = tq[(tq > tc) & (tq < tc + per / 2)]
        d.append(float(later[0] - tc) if len(later) else float("nan"))
    m["clk_q_any_ps"] = float(np.mean(d)) * 1e12 if d and all(np.isfinite(d)) else float("nan")
    return m


def main(argv=None) -> int:
    import time

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ap = parser(__name__, __doc__, "write reports/hbt_extracted.md")
    ap.parse_args(argv)
    t0 = time.time()
    REPORT_DIR.mkdir(parents=True, exist_ok=True)
    cells = [c for c in CHECK_CELLS if c != "irb_cml_arb"]
    ct = [(c, t) for c in design.CORNERS for t in design.TEMPS_C]
    for n in EXT_CELLS:
        extracted(n)
    _log("extracted all blocks")

    # 1) standard benches, schematic vs extracted, 9 corner/temps, nominal and +5 % VCC
    std = {}
    vce_rows = []
    for vcc in (design.VCC_V, design.supplies_v()[2]):
        specs = [ext_std_spec(c, co, t, vcc) for co, t in ct for c in cells]
        sch, ext = run_both(specs, _dut_for)
        for s, rs, re_ in zip(specs, sch, ext):
            if vcc == design.VCC_V:
                std[(s.cell, s.corner, s.temp_c)] = (_std_measures(rs), _std_measures(re_))
            ok_s, ok_e = not isinstance(rs.result, Exception), not isinstance(re_.result, Exception)
            vs = max(v for _, v in rs.vce()) if ok_s else float("nan")
            ve = max(v for _, v in vce(re_, extracted(s.cell))) if ok_e else float("nan")
            vce_rows.append((s.cell, s.corner, s.temp_c, vcc, vs, ve,
                             len(rs.result.soa_warnings) if ok_s else 0, len(re_.result.soa_warnings) if ok_e else 0))
    _log("standard benches done")

    # 2) arbiter skew sweep
    skews = [s * 1e-12 for s in ARB_SWEEP_PS]
    aspecs = [B.std_spec("irb_cml_arb", co, t, skews_s=skews) for co, t in ct]
    asch, aext = run_both(aspecs, _dut_for)
    arb_rows = []
    from ..cml.report import arb_smallest_skew_ps
    for s, rs, re_ in zip(aspecs, asch, aext):
        qs = dict(zip(ARB_SWEEP_PS, B.measure_arb(rs, skews)["q_v"]))
        qe = dict(zip(ARB_SWEEP_PS, B.measure_arb(re_, skews)["q_v"]))
        arb_rows.append((s.corner, s.temp_c, arb_smallest_skew_ps(qs), arb_smallest_skew_ps(qe),
                         qs[-design.ARB_SKEW_MIN_PS], qe[-design.ARB_SKEW_MIN_PS],
                         qs[design.ARB_SKEW_MIN_PS], qe[design.ARB_SKEW_MIN_PS],
                         arb_threshold_ps(qs), arb_threshold_ps(qe)))
    _log("arbiter sweep done")
    xa = extracted("irb_cml_arb")
    cause_specs, cause_dut = [], {}
    for co, t in ARB_CAUSE_CT:
        for label, nets in ARB_CAUSE_GROUPS:
            sp = B.std_spec("irb_cml_arb", co, t, skews_s=skews, variant=f"cause_{len(cause_specs)}")
            if nets is None:
                nets = tuple(xa.ports)
            cause_dut[sp.variant] = without_caps(xa, frozenset(nets), sp.variant) if nets else xa
            cause_specs.append((sp, label))
    _, cext = run_both([sp for sp, _ in cause_specs], lambda sp: cause_dut[sp.variant])
    cause_rows = []
    for (sp, label), re_ in zip(cause_specs, cext):
        if isinstance(re_.result, Exception):
            raise re_.result
        qe = dict(zip(ARB_SWEEP_PS, B.measure_arb(re_, skews)["q_v"]))
        cause_rows.append((sp.corner, sp.temp_c, label, arb_threshold_ps(qe), qe[-design.ARB_SKEW_MIN_PS],
                           qe[design.ARB_SKEW_MIN_PS]))
    _csv(REPORT_DIR / "arbiter_causes.csv", ["corner", "temp_c", "caps_removed_on", "threshold_ps",
                                             "q_bfirst_v", "q_afirst_v"],
         [[a, b, c, _f(d, 2), _f(e, 3), _f(f, 3)] for a, b, c, d, e, f in cause_rows])
    _log("arbiter offset causes done")

    # 3) toggle rates
    keys = [(e, co, t, None) for e in ("irb_cml_buf", "irb_cml_latch", "irb_cml_div2_ka") for co, t in TOGGLE_CT]
    keys += [("irb_cml_div2_ka", "hbt_typ", 27.0, f) for f in DIV_FRACTIONS]
    tog = toggle_search(keys)
    _log("toggle rates done")

    # 4) keep-alive speed-up vs bias fraction and cut (typ 27 degC), bench mirror bias
    kspecs = []
    for frac in KA_FRACTIONS:
        for cut in KA_CUTS:
            ov = {} if cut == 0.0 else {"irb_cml_latch_ka": netlist.latch_ka_cdl(cut)}
            cell = "irb_cml_latch" if cut == 0 else "irb_cml_latch_ka"
            kspecs.append(B.std_spec(cell, "hbt_typ", 27.0, overrides=ov, variant=f"kasweep_cut{cut:g}_f{frac:g}",
                                     params={"BIAS_INST": _mirror(frac)}))
    ksch, kext = run_both(kspecs, _dut_for)
    kd = {}
    for s, rs, re_ in zip(kspecs, ksch, kext):
        cut = float(s.variant.split("_")[1][3:])
        frac = float(s.variant.split("_")[2][1:])
        kd[(cut, frac)] = (_latch_or_nan(rs), _latch_or_nan(re_))
    _log("keep-alive sweep done")
    # 4b) the same two latches in another placement (PLACEMENT_ALT), standard benches, 9 corner/temps
    alt = {n: placement_variant(n) for n in ("irb_cml_latch", "irb_cml_latch_ka")}
    aitems = [(ext_std_spec(n, co, t, variant=f"rowalt_{n}"), x) for co, t in ct for n, x in alt.items()]
    alt_runs = run_ext(aitems, label="rep")
    alt_q = {(r.spec.cell, r.spec.corner, r.spec.temp_c): B.measure_latch(r)["clk_q_ps"] for r in alt_runs}
    _log("keep-alive placement variant done")

    # ---------------------------------------------------------------- write
    typ = ("hbt_typ", 27.0)
    rows, csv_rows = [], []
    for c in cells:
        ms, me = std[(c,) + typ]
        tg = {"irb_cml_buf": "irb_cml_buf", "irb_cml_latch": "irb_cml_latch", "irb_cml_div2_ka": "irb_cml_div2_ka"}.get(c)
        ts = tog.get(("sch", tg) + typ + (None,), float("nan")) if tg else float("nan")
        te = tog.get(("ext", tg) + typ + (None,), float("nan")) if tg else float("nan")
        dl = "f_osc (GHz)" if c == "irb_cml_ro5" else ("CLK->Q (ps)" if "latch" in c else "delay (ps)")
        ds, de = (ms["f_ghz"], me["f_ghz"]) if c == "irb_cml_ro5" else (ms["delay_ps"], me["delay_ps"])
        rows.append([c, _f(ms["swing_v"], 3), _f(me["swing_v"], 3), _f(ms["i_tail_ma"], 3), _f(me["i_tail_ma"], 3),
                     dl, _f(ds), _f(de), _f(ts, 1), _f(te, 1)])
    for (c, co, t), (ms, me) in sorted(std.items()):
        csv_rows.append([c, co, t, _f(ms["swing_v"], 4), _f(me["swing_v"], 4), _f(ms["i_tail_ma"], 4),
                         _f(me["i_tail_ma"], 4), _f(ms["delay_ps"], 3), _f(me["delay_ps"], 3),
                         _f(ms["f_ghz"], 3), _f(me["f_ghz"], 3), len(ms["fails"]), len(me["fails"])])
    _csv(REPORT_DIR / "standard.csv", ["cell", "corner", "temp_c", "swing_sch_v", "swing_ext_v", "i_tail_sch_ma",
                                       "i_tail_ext_ma", "delay_sch_ps", "delay_ext_ps", "f_sch_ghz", "f_ext_ghz",
                                       "failures_sch", "failures_ext"], csv_rows)
    worst = []
    for c in cells:
        sw = [(std[(c, co, t)][0]["swing_v"], std[(c, co, t)][1]["swing_v"]) for co, t in ct]
        key = "f_ghz" if c == "irb_cml_ro5" else "delay_ps"
        dd = [(std[(c, co, t)][0][key], std[(c, co, t)][1][key]) for co, t in ct]
        fails = sum(len(std[(c, co, t)][1]["fails"]) for co, t in ct)
        pick = min if c == "irb_cml_ro5" else max
        worst.append([c, _f(min(a for a, _ in sw), 3), _f(min(b for _, b in sw), 3),
                      _f(design.swing_min_v(c), 3) if c != "irb_cml2cmos" else "rails",
                      ("min f (GHz)" if c == "irb_cml_ro5" else "max delay (ps)"),
                      _f(pick(a for a, _ in dd)), _f(pick(b for _, b in dd)), fails])
    vmax = {}
    for c, co, t, vcc, vs, ve, ns, ne in vce_rows:
        a = vmax.setdefault(c, [0, 0, 0, 0])
        a[0], a[1], a[2], a[3] = max(a[0], vs), max(a[1], ve), a[2] + ns, a[3] + ne
    _csv(REPORT_DIR / "vce.csv", ["cell", "corner", "temp_c", "vcc_v", "vce_max_sch_v", "vce_max_ext_v",
                                  "soa_warnings_sch", "soa_warnings_ext"],
         [[c, co, t, vcc, _f(vs, 4), _f(ve, 4), ns, ne] for c, co, t, vcc, vs, ve, ns, ne in vce_rows])
    _csv(REPORT_DIR / "arbiter.csv", ["corner", "temp_c", "smallest_skew_sch_ps", "smallest_skew_ext_ps",
                                      "q_sch_bfirst_v", "q_ext_bfirst_v", "q_sch_afirst_v", "q_ext_afirst_v",
                                      "threshold_sch_ps", "threshold_ext_ps"],
         [[a, b, _f(c_, 1), _f(d, 1), _f(e, 3), _f(f, 3), _f(g, 3), _f(h, 3), _f(i, 2), _f(j, 2)]
          for a, b, c_, d, e, f, g, h, i, j in arb_rows])
    _csv(REPORT_DIR / "toggle.csv", ["kind", "entity", "corner", "temp_c", "bias", "max_toggle_ghz"],
         [[k[0], k[1], k[2], k[3], k[4] if k[4] is not None else "irb_bias", _f(v, 1)] for k, v in sorted(tog.items(), key=str)])
    ka_rows = []
    for (cut, frac), (ms, me) in sorted(kd.items()):
        rs, re_ = kd[(0.0, frac)]
        sps = 1 - ms.get("clk_q_any_ps", np.nan) / rs.get("clk_q_any_ps", np.nan) if cut else 0.0
        spe = 1 - me.get("clk_q_any_ps", np.nan) / re_.get("clk_q_any_ps", np.nan) if cut else 0.0
        ka_rows.append([cut, frac, _f(ms.get("clk_q_any_ps", np.nan), 3), _f(me.get("clk_q_any_ps", np.nan), 3),
                        _f(100 * sps, 2), _f(100 * spe, 2),
                        _f(me["cut_measured"] * 100, 1) if cut else "0", _f(me["swing_v"], 3),
                        "; ".join(f"{k} failed: {m['error']}" for k, m in (("sch", ms), ("ext", me)) if "error" in m)])
    _csv(REPORT_DIR / "keep_alive.csv", ["cut_pct", "fraction_of_peak_ft", "clk_q_sch_ps", "clk_q_ext_ps",
                                         "speedup_sch_pct", "speedup_ext_pct", "cut_measured_ext_pct",
                                         "swing_ext_v", "note"], ka_rows)
    fig, ax = plt.subplots(1, 2, figsize=(10, 4))
    for cut in KA_CUTS[1:]:
        fr = [f for f in KA_FRACTIONS]
        ys = [100 * (1 - kd[(cut, f)][0].get("clk_q_any_ps", np.nan) / kd[(0.0, f)][0].get("clk_q_any_ps", np.nan))
              for f in fr]
        ye = [100 * (1 - kd[(cut, f)][1].get("clk_q_any_ps", np.nan) / kd[(0.0, f)][1].get("clk_q_any_ps", np.nan))
              for f in fr]
        line, = ax[0].plot([100 * f for f in fr], ye, "o-", label=f"cut {cut:g} % extracted")
        ax[0].plot([100 * f for f in fr], ys, "x--", color=line.get_color(), label=f"cut {cut:g} % schematic")
    ax[0].axhline(100 * design.KA_SPEEDUP_MIN, color="k", lw=0.8, ls=":")
    ax[0].set_xlabel("tail current, % of peak-fT current (typ 27 C)")
    ax[0].set_ylabel("keep-alive CLK->Q speed-up vs irb_cml_latch (%)")
    ax[0].legend(fontsize=7)
    ax[0].grid(alpha=0.3)
    fr = list(DIV_FRACTIONS)
    ax[1].plot([100 * f for f in fr], [tog[("sch", "irb_cml_div2_ka", "hbt_typ", 27.0, f)] for f in fr], "x--",
               label="schematic")
    ax[1].plot([100 * f for f in fr], [tog[("ext", "irb_cml_div2_ka", "hbt_typ", 27.0, f)] for f in fr], "o-",
               label="extracted (C-only)")
    ax[1].axhline(100, color="k", lw=0.8, ls=":")
    ax[1].set_xlabel("tail current, % of peak-fT current")
    ax[1].set_ylabel("irb_cml_div2_ka max toggle (GHz), typ 27 C")
    ax[1].legend(fontsize=7)
    ax[1].grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(REPORT_DIR / "keep_alive_toggle.png", dpi=110)
    plt.close(fig)

    _write_md(rows, worst, vmax, arb_rows, tog, ka_rows, time.time() - t0,
              std[("irb_cml_latch_ka", "hbt_typ", 27.0)][1]["delay_ps"], cause_rows, std, alt_q)
    _log(f"wrote {REPORT_MD}")
    return 0


def _diff_net_section() -> list[str]:
    """Extracted capacitance of each differential net pair (the router's diff_nets: the
    collectors and bases of every mirror pair) in the extracted netlists of this run."""
    from .balance import DiffCap, net_caps_fF

    rows = []
    for n in EXT_CELLS:
        blk = built(n)
        if not blk.diff_nets:
            continue
        caps = net_caps_fF(extracted(n).path.parent / f"run-{os.getpid()}" / f"{n}_pex.spice", n)
        for a, b in blk.diff_nets:
            ca, cb = caps.get(label_name(a)), caps.get(label_name(b))
            if ca is None or cb is None:
                continue   # a net without a label (no trunk): not in the netlist by name
            d = DiffCap(n, a, b, round(ca, 4), round(cb, 4))
            rows.append([n, f"{a} / {b}", _f(d.c_a_fF, 2), _f(d.c_b_fF, 2), _f(d.delta_fF, 2),
                         _f(d.imbalance_pct, 1)])
    _csv(REPORT_DIR / "diff_nets.csv", ["cell", "nets", "c_a_fF", "c_b_fF", "delta_fF", "imbalance_pct"], rows)
    return ["## Differential nets: extracted capacitance and imbalance", "",
            f"Command: `{COMMAND}` (reports/hbt_extracted/diff_nets.csv). Every differential net pair the router "
            "drew (the collectors and bases of each mirror pair, routed on one or neighbouring tracks of one "
            "channel): total extracted capacitance of each net (every capacitor touching it, to ground and to "
            "other nets), kpex C-only. Imbalance = |C_a - C_b| / mean. ES/EH and similar emitter nodes belong "
            "to two different pairs (sample and hold) whose devices sit at different places of their row, "
            "so they are not length-matched.", "",
            _table(["cell", "nets", "C_a (fF)", "C_b (fF)", "C_a - C_b (fF)", "imbalance (%)"], rows), ""]


def _n_cores() -> str:
    n = len(os.sched_getaffinity(0))
    return f"{n} core{'' if n == 1 else 's'}"


def _arb_worst(arb_rows) -> str:
    """The extracted arbiter's weakest answer at the stated skew, against the stated swing."""
    w = min(arb_rows, key=lambda r: min(-r[5], r[7]))
    q = min(-w[5], w[7])
    floor = design.swing_min_v("irb_cml_arb")
    return (f"Weakest extracted answer at +-{design.ARB_SKEW_MIN_PS:g} ps: {q:.3f} V at {w[0]} {w[1]:g} degC "
            f"(stated minimum {floor:.3f} V, margin {1e3 * (q - floor):.0f} mV; the race there is "
            f"{design.ARB_SKEW_MIN_PS - abs(w[9]):.2f} ps from the "
            "decision threshold and has not fully regenerated when Q is read, 60 ps after the later edge). "
            f"The extracted thresholds lie between {min(r[9] for r in arb_rows):+.2f} and "
            f"{max(r[9] for r in arb_rows):+.2f} ps (schematic {min(r[8] for r in arb_rows):+.2f} to "
            f"{max(r[8] for r in arb_rows):+.2f} ps): the hot corners, which regenerate slowest, sit near zero, "
            "and at -40 degC, where the latch regenerates fastest, the smallest resolved skew is "
            f"{max(r[3] for r in arb_rows if r[1] < 0):g} ps (answers "
            f"{min(min(-r[5], r[7]) for r in arb_rows if r[1] < 0):.3f} V or more at the stated skew). "
            "Layout (cells/irb_cml_arb/layout.py): the sample pair sits above the clock transistor whose "
            "collector is ES and the hold pair above the one on EH, which shortened ES/EH (3.1/3.4 fF, "
            "before 4.6/6.0 fF with the sample pair in the middle of its row); the price is that both A pins "
            "now leave at the left edge and A_N's trunk is one device pitch longer than A_P's (differential "
            "net table below), an imbalance whose effect is inside the thresholds above.")


def _write_md(rows, worst, vmax, arb_rows, tog, ka_rows, elapsed_s, std_typ_ka, cause_rows, std, alt_q) -> None:
    caps = {n: extracted(n) for n in EXT_CELLS}
    L = [f"# HBT blocks after extraction (klayout-pex, C-only)", "",
         f"Regenerate: `{COMMAND}` (about {elapsed_s / 60:.0f} min on {_n_cores()}; every table below "
         "comes from it).", "",
         f"**{C_ONLY_NOTE}.** Every number marked *extracted* is therefore the layout's capacitance "
         "(device-to-wire, wire-to-wire, wire-to-substrate) on top of the schematic devices; wire and "
         "contact resistance would slow the blocks further.", "",
         "Method: each block GDS from our router (build/cells/<name>/) is extracted by kpex 2.5D on a copy "
         "with Metal2 labels on its internal nets; the flat netlist is wrapped in a subcircuit with the hand "
         "CDL's pins (iris_entropy.blocks.extracted) and dropped into the same spice/hbt benches as the "
         "schematic, biased by the extracted irb_bias. Schematic columns: the same benches on the hand CDL "
         "(iris_entropy.cml).", "",
         "## Extracted netlists", "",
         _table(["block", "npn13G2", "rppd", "capacitors", "total C (fF)"],
                [[n, sum(d[2] == "npn13g2" for d in x.devices), sum(d[2] == "rppd" for d in x.devices),
                  x.n_caps, _f(x.c_total_fF, 1)] for n, x in caps.items()]), "",
         "## Schematic vs extracted, hbt_typ 27 degC, VCC 2.6 V", "",
         f"Command: `{COMMAND}`; all 9 corner/temperatures in reports/hbt_extracted/standard.csv. "
         "Swing: single-ended (95th-5th percentile); tail: mean tail-mirror collector current at the "
         "operating point; max toggle: highest input frequency (cml report's bisection, 20-200 GHz, ~4 %) at "
         "which the buffer keeps the stated swing / the divider divides (latch: two irb_cml_latch as a divider).", "",
         _table(["cell", "swing sch (V)", "swing ext (V)", "tail sch (mA)", "tail ext (mA)", "delay", "sch", "ext",
                 "max toggle sch (GHz)", "max toggle ext (GHz)"], rows), "",
         "## Worst case over hbt_typ/bcs/wcs x -40/27/125 degC (extracted vs schematic)", "",
         f"Command: `{COMMAND}`. 'ext failures': cml.benches.failures on the extracted runs (ro5 with the "
         "enable held to 1250 ps so its frequency window is long enough, see RO_T_OFF_EXT_S).", "",
         _table(["cell", "min swing sch (V)", "min swing ext (V)", "stated min (V)", "", "sch", "ext", "ext failures"],
                worst), "",
         "Max VCE over both supplies (2.6 V and +5 %), all corners, every npn13G2 of the block "
         "(extracted: from the extracted device list):", "",
         _table(["cell", "max VCE sch (V)", "max VCE ext (V)", "SOA warnings sch", "SOA warnings ext"],
                [[c, _f(a[0], 3), _f(a[1], 3), a[2], a[3]] for c, a in vmax.items()]), "",
         "## Arbiter: smallest skew resolved both ways", "",
         f"Command: `{COMMAND}`. Sweep -6..+6 ps in 0.5 ps steps; 'smallest skew': every race at or beyond it "
         f"resolved to at least the stated swing. Stated: {design.ARB_SKEW_MIN_PS:g} ps.", "",
         "**The skews of this table are set at the inputs of the standard bench's two tb_drv drivers "
         "(spice/hbt/arb.spice), not at the block's pins**: the driver of A loads only the sample pair, the one "
         "of B the block's input buffer, so the pins see another skew (a few tenths to over a picosecond "
         "apart).  **Its races run back to back in one transient, each 200 ps after the one before**, so none "
         "starts from rest; a race after a pause, or the first after power-up, answers more slowly.  The "
         "arbiter's races set and measured at its own pins, on the R+C sign-off extraction, from rest and right "
         "after a race, are reports/hbt_arb_pins.md (`python -m iris_entropy.blocks.arb_pins`): the library's "
         "smallest resolved skew is that report's, and there the stated skew is not met at every corner "
         "(UNMET.md, arb-skew-pins).", "",
         _table(["corner", "temp (C)", "smallest sch (ps)", "smallest ext (ps)",
                 f"Q B-first {design.ARB_SKEW_MIN_PS:g} ps sch (V)", "ext (V)",
                 f"Q A-first {design.ARB_SKEW_MIN_PS:g} ps sch (V)", "ext (V)", "threshold sch (ps)",
                 "threshold ext (ps)"],
                [[a, f"{b:g}", _f(c, 1), _f(d, 1), _f(e, 3), _f(f, 3), _f(g, 3), _f(h, 3), _f(i, 2), _f(j, 2)]
                 for a, b, c, d, e, f, g, h, i, j in arb_rows]), "",
         f"Extracted, with the skew set at the drivers' inputs, both orders resolve at the stated {design.ARB_SKEW_MIN_PS:g} ps at "
         f"{sum(1 for r in arb_rows if r[3] <= design.ARB_SKEW_MIN_PS)} of {len(arb_rows)} corner/temperatures "
         f"(schematic: {sum(1 for r in arb_rows if r[2] <= design.ARB_SKEW_MIN_PS)}).", "",
         "'threshold': the skew (A after B negative) at which the decision changes from B-first to A-first, "
         "linear between the two sweep points around it. A negative threshold means the B path (buffer XB, "
         "clock followers XL/QF1-2, clock pair XL/QC1-2) is slower than the A path (straight into the sample "
         "pair XL/QS1-2); B-first races closer than it decide as A-first.", "",
         "Latch: irb_cml_latch, not the keep-alive latch (cells/irb_cml_arb/irb_cml_arb.cdl). After a "
         "B-first decision A still rises; a keep-alive trickle in the sample pair would follow it and take "
         f"about 2 x {design.KA_CUT_DEFAULT_PCT:g} % of the held swing back (the former irb_cml_latch_ka "
         "arbiter held 0.20 V at hbt_wcs 125 degC in the schematic, 0.15 V extracted), while the plain latch "
         "holds its full swing in both orders. " + _arb_worst(arb_rows), "",
         "### Where the extracted offset comes from", "",
         f"Command: `{COMMAND}` (reports/hbt_extracted/arbiter_causes.csv). The extracted arbiter with every "
         "capacitor touching one net group removed (iris_entropy.blocks.extracted.without_caps), same sweep. "
         "'all': every extracted capacitor removed -- the devices alone, which give the schematic's figures, "
         "so the offset is the layout's capacitance and not a device or bias difference. A group whose "
         "removal moves the threshold towards 0 slows the B path (or speeds A) in the layout.", "",
         _table(["corner", "temp (C)", "capacitance removed on", "threshold ext (ps)",
                 f"Q B-first {design.ARB_SKEW_MIN_PS:g} ps (V)", f"Q A-first {design.ARB_SKEW_MIN_PS:g} ps (V)"],
                [[a, f"{b:g}", c, _f(d, 2), _f(e, 3), _f(f, 3)] for a, b, c, d, e, f in cause_rows]), "",
         ]
    L += _diff_net_section()
    typ = ("hbt_typ", 27.0)
    d_typ = tog[("ext", "irb_cml_div2_ka") + typ + (None,)]
    lat_ka = std_typ_ka
    from .balance import net_caps_fF
    raw = net_caps_fF(caps["irb_cml_div2_ka"].path.parent / f"run-{os.getpid()}" / "irb_cml_div2_ka_pex.spice",
                      "irb_cml_div2_ka")
    ka_caps = [net_caps_fF(caps[n].path.parent / f"run-{os.getpid()}" / f"{n}_pex.spice", n)
               for n in ("irb_cml_latch", "irb_cml_latch_ka")]
    ka_ct, n_ok, sch_margin, ka_losses = [], 0, float("inf"), []
    for co, t in ((co, t) for co in design.CORNERS for t in design.TEMPS_C):
        (ls, le), (ks, ke) = std[("irb_cml_latch", co, t)], std[("irb_cml_latch_ka", co, t)]
        ok = B.ka_speedup_ok(le["delay_ps"], ke["delay_ps"], extracted=True)
        n_ok += ok
        sps, spe = 100 * (1 - ks["delay_ps"] / ls["delay_ps"]), 100 * (1 - ke["delay_ps"] / le["delay_ps"])
        sch_margin = min(sch_margin, sps - 100 * design.KA_SPEEDUP_MIN)
        ka_losses.append(sps - spe)
        ka_ct.append([co, f"{t:g}", _f(ls["delay_ps"]), _f(ks["delay_ps"]), _f(sps, 1), _f(le["delay_ps"]),
                      _f(ke["delay_ps"]), _f(spe, 1), "yes" if ok else "no"])
    ka_loss = (min(ka_losses), max(ka_losses))
    alt_rows, alt_sp, lib_sp = [], [], []
    for co, t in ((co, t) for co in design.CORNERS for t in design.TEMPS_C):
        le, ke = std[("irb_cml_latch", co, t)][1]["delay_ps"], std[("irb_cml_latch_ka", co, t)][1]["delay_ps"]
        la, ka = alt_q[("irb_cml_latch", co, t)], alt_q[("irb_cml_latch_ka", co, t)]
        lib_sp.append(100 * (1 - ke / le))
        alt_sp.append(100 * (1 - ka / la))
        alt_rows.append([co, f"{t:g}", _f(le), _f(ke), _f(lib_sp[-1], 1), _f(la), _f(ka), _f(alt_sp[-1], 1)])
    import csv as _csvmod
    with open(Path(__file__).resolve().parents[2] / "reports" / "delay_model" / "keep_alive.csv") as fh:
        dm = [r for r in _csvmod.DictReader(fh) if float(r["k"]) == 0.2]
    dm_eq_current = (min(100 * float(r["speedup_equal_current"]) for r in dm),
                     max(100 * float(r["speedup_equal_current"]) for r in dm))
    dm_eq_swing = (min(100 * float(r["speedup_equal_swing"]) for r in dm),
                   max(100 * float(r["speedup_equal_swing"]) for r in dm))
    node_caps = sorted(((n, c) for n, c in raw.items() if n not in ("VSS", "VCC", "VBIAS")),
                       key=lambda x: -x[1])[:10]
    L += ["## irb_cml_div2_ka maximum toggle rate", "",
          f"Command: `{COMMAND}`. Goal: >= 100 GHz at typ 27 degC after extraction with the tail at or "
          f"below 60 % of the peak-fT current. With irb_bias (0.85 mA design centre, about 33 % of the "
          f"2.6 mA peak-fT current) the extracted divider reaches **{_f(d_typ, 1)} GHz** "
          f"(schematic {_f(tog[('sch', 'irb_cml_div2_ka') + typ + (None,)], 1)} GHz); at hbt_wcs 125 degC "
          f"{_f(tog[('ext', 'irb_cml_div2_ka', 'hbt_wcs', 125.0, None)], 1)} GHz. Versus bias (bench mirror, "
          "typ 27 degC):", "",
          _table(["tail, % of peak-fT current", "max toggle sch (GHz)", "max toggle ext (GHz)"],
                 [[f"{100 * f:g}", _f(tog[("sch", "irb_cml_div2_ka") + typ + (f,)], 1),
                   _f(tog[("ext", "irb_cml_div2_ka") + typ + (f,)], 1)] for f in DIV_FRACTIONS]), "",
          "What limits it: the divider toggles at about 1 / (2 x CLK->Q) of its latches (extracted "
          f"irb_cml_latch_ka CLK->Q {_f(lat_ka, 2)} ps gives {_f(1e3 / (2 * lat_ka), 1)} GHz), and CLK->Q is set by "
          "the 353-ohm loads charging the output nodes. The layout adds the capacitance below to those nodes "
          "(extracted irb_cml_div2_ka, total of every capacitor touching the net); with R_L = 353 ohm each fF "
          "is 0.35 ps of time constant. Even the schematic reaches only "
          f"{_f(tog[('sch', 'irb_cml_div2_ka') + typ + (0.6,)], 1)} GHz at 60 % of the peak-fT current, so "
          "100 GHz needs a lower load resistance at the same swing (more current per pair, i.e. larger or "
          "parallel devices) and a layout with shorter Q/OUT wires; this report does not reach the goal.", "",
          _table(["net (extracted irb_cml_div2_ka)", "C (fF)", "R_L x C (ps)"],
                 [[n, _f(c, 2), _f(0.353 * c, 2)] for n, c in node_caps]), "",
          "![keep-alive speed-up and divider toggle](hbt_extracted/keep_alive_toggle.png)", "",
          "## Keep-alive speed-up on extracted netlists", "",
          f"Command: `{COMMAND}`. CLK->Q of irb_cml_latch_ka over irb_cml_latch (same bench, bench mirror "
          "bias at the stated fraction of the typ 27 degC peak-fT current). CLK->Q here is the first Q "
          "crossing after each rising clock whatever the swing: the loads are fixed, so the swing scales "
          "with the tail (column 'swing ext'); below ~25 % it is under the stated 0.22 V. At 100 % the "
          "353-ohm loads would drop 0.9 V and ngspice stops at the first timepoint (note column). Each cut is its own layout: our "
          "router builds irb_cml_latch_ka from the CDL at that cut, the kit LVS matches it to that CDL, kpex "
          "extracts it (cut 20 % is the library block; cut 0 % is irb_cml_latch). 'cut measured': the share "
          "of the tail that bypasses the clock pair in the extracted latch at the operating point. "
          f"Stated: the 20 % latch at least {100 * design.KA_SPEEDUP_MIN:g} % faster at every corner in the "
          f"schematic, at least {100 * design.KA_SPEEDUP_EXT_MIN:g} % after extraction (see below).", "",
          _table(["cut (%)", "tail / peak-fT", "CLK->Q sch (ps)", "CLK->Q ext (ps)", "speed-up sch (%)",
                  "speed-up ext (%)", "cut measured ext (%)", "swing ext (V)", "note"],
                 [[f"{r[0]:g}", f"{r[1]:g}"] + r[2:] for r in ka_rows]), "",
          "Rows whose swing is below the stated 0.22 V are outside the cell's operating range (the cut "
          "measured there is far above the nominal one, because the trickle resistors carry a fixed "
          "current): their speed-ups are listed, not meaningful.", "",
          "### The stated figure at every corner (irb_bias)", "",
          f"Command: `{COMMAND}` (standard latch benches, reports/hbt_extracted/standard.csv). Stated: "
          f"irb_cml_latch_ka (cut {design.KA_CUT_DEFAULT_PCT:g} %) faster (CLK->Q) than irb_cml_latch at every "
          f"corner/temperature by at least {100 * design.KA_SPEEDUP_MIN:g} % in the schematic "
          f"(design.KA_SPEEDUP_MIN) and {100 * design.KA_SPEEDUP_EXT_MIN:g} % after extraction "
          "(design.KA_SPEEDUP_EXT_MIN); 'stated met ext' applies the latter.", "",
          _table(["corner", "temp (C)", "latch sch (ps)", "ka sch (ps)", "speed-up sch (%)", "latch ext (ps)",
                  "ka ext (ps)", "speed-up ext (%)", "stated met ext"], ka_ct), "",
          f"Extracted, the stated figure holds at {n_ok} of {len(ka_ct)} corner/temperatures.", "",
          "Where the extracted speed-up goes. Both latches now share one placement (the clock followers' "
          "pull-downs RF1/RF2 beside the clock pair; in irb_cml_latch_ka also the keep-alive resistors "
          "RKS/RKH, drawn upside down so their T end faces the tail channel); before, RKS/RKH and RF1/RF2 "
          "sat in the top row and hung 20-40 um of wire on T, ES, EH and CKL. What the keep-alive branch "
          "still adds is the wiring of its two resistors (each a 0.5 um x 19 um rppd, which makes the "
          "clock-pair row 20 um tall and lengthens the clock transistors' connections). Extracted "
          "capacitance per internal net (sum of every capacitor touching it):", "",
          _table(["net", "irb_cml_latch (fF)", "irb_cml_latch_ka (fF)"],
                 [[n, _f(ka_caps[0].get(n, float("nan")), 2), _f(ka_caps[1].get(n, float("nan")), 2)]
                  for n in ("Q_P", "Q_N", "ES", "EH", "T", "CKL_P", "CKL_N")]), "",
          "### How much of it is placement", "",
          f"Command: `{COMMAND}` (iris_entropy.blocks.extracted.placement_variant). Both latches once more, "
          "each from its committed CDL with its own placement except the upper row: sample pair beside the "
          "hold pair, each pair mirrored about its own axis (PLACEMENT_ALT, the order irb_cml_arb uses), "
          "LVS-matched and extracted the same way; standard latch bench, irb_bias, extracted CLK->Q (ps).", "",
          _table(["corner", "temp (C)", "latch lib", "ka lib", "speed-up lib (%)", "latch alt", "ka alt",
                  "speed-up alt (%)"], alt_rows), "",
          f"The same two circuits, drawn with another legal, mirrored placement, give {_f(min(alt_sp), 1)} to "
          f"{_f(max(alt_sp), 1)} % instead of {_f(min(lib_sp), 1)} to {_f(max(lib_sp), 1)} %: after extraction "
          "the keep-alive speed-up is of the size that placement alone moves.", "",
          f"Why two figures. Was the {100 * design.KA_SPEEDUP_MIN:g} % a figure a layout could keep? The schematic margin is small and most of the keep-alive "
          "gain is a swing trade: the delay model (reports/delay_model.md, keep-alive table, "
          "reports/delay_model/keep_alive.csv) gives the 20 % keep-alive latch "
          f"{_f(dm_eq_current[0], 1)} to {_f(dm_eq_current[1], 1)} % at equal tail current but "
          f"{_f(dm_eq_swing[0], 1)} to {_f(dm_eq_swing[1], 1)} % at equal held swing (10-100 % of the "
          "peak-fT current), i.e. it is faster because its held swing is lower. At circuit level "
          f"(table above) the margin over the stated figure is {_f(sch_margin, 1)} percentage points at "
          f"the worst corner, and the layout takes {_f(ka_loss[0], 1)} to {_f(ka_loss[1], 1)} points "
          "back (schematic minus extracted speed-up over the corners): the circuit-level figure has no room "
          "for the keep-alive branch's own wiring (the same few fF on T, ES, EH and CKL at every corner, "
          "table above), and placement moves the rest (previous table). Designing for 3 % after layout "
          "would mean a larger cut "
          "(the 30 % rows above reach about 5-6 % extracted at typ 27 degC) and with it a lower held "
          "swing (stated minimum 0.22 x (1 - cut) V) in irb_cml_latch_ka, irb_cml_div2_ka and "
          "irb_cml_ro5 -- more of the same swing trade, not a faster latch. So the circuit figure stays "
          f"{100 * design.KA_SPEEDUP_MIN:g} % on the schematic, and the figure stated after extraction is "
          f"{100 * design.KA_SPEEDUP_EXT_MIN:g} %, what the library layouts keep at every corner "
          f"(worst {_f(min(float(r[7]) for r in ka_ct), 1)} %, table above; C-only, wire resistance "
          "would act on both latches). It is a property of these two drawn blocks, re-measured by the "
          "suite, not of the circuit: the alternative placement above loses it, and there irb_cml_latch "
          "itself is faster than in its library layout, so after layout the keep-alive latch should not be "
          "expected to beat a well-placed irb_cml_latch. The damaged copy with the keep-alive branch opened in the layout "
          "is caught against it (tests/test_hbt_block_damage.py: no speed-up left at any corner).", ""]
    REPORT_MD.write_text("\n".join(L) + "\n")


if __name__ == "__main__":
    raise SystemExit(main())
