"""CDL of the HBT CML cells: reading, the keep-alive template, CDL -> ngspice.

Each ``cells/<name>/<name>.cdl`` holds only that cell's subcircuit; children
(irb_cml_arb and irb_cml_ro5 use irb_cml_buf and irb_cml_latch_ka,
irb_cml_div2_ka uses irb_cml_latch_ka) are
resolved here.  ``irb_cml_latch_ka.cdl`` is written by :func:`write_latch_ka`
from a template with the keep-alive cut; the committed file is the 20 % default.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..build import REPO, build_dir
from . import design
from .rppd import rppd_length_um

CELLS = (
    "irb_bias",
    "irb_cml_buf",
    "irb_cml_latch",
    "irb_cml_latch_ka",
    "irb_cml_div2_ka",
    "irb_cml_ro5",
    "irb_cml_arb",
    "irb_cml2cmos",
)
CHILDREN = {
    "irb_cml_arb": ("irb_cml_buf", "irb_cml_latch"),
    "irb_cml_div2_ka": ("irb_cml_latch_ka",),
    "irb_cml_ro5": ("irb_cml_latch_ka", "irb_cml_buf"),
}
CELLS_DIR = REPO / "cells"

# kit device names -> ngspice subcircuit instance (the kit models are .subckt)
_KIT_SUBCKTS = ("npn13g2", "rppd", "sg13_lv_nmos", "sg13_lv_pmos")


def check_cell(cell: str) -> str:
    if cell not in CELLS:
        raise design.CmlInputError(f"unknown cell {cell!r}; known: {', '.join(CELLS)}")
    return cell


def cdl_path(cell: str) -> Path:
    return CELLS_DIR / check_cell(cell) / f"{cell}.cdl"


def cell_cdl(cell: str) -> str:
    """The committed CDL text of one cell (its own subcircuit only)."""
    path = cdl_path(cell)
    if not path.exists():
        raise design.CmlInputError(f"cell {cell!r} has no CDL at {path}")
    return path.read_text()


# ---------------------------------------------------------------- keep-alive
_LATCH_KA_TEMPLATE = """\
* irb_cml_latch_ka -- keep-alive series-gated CML D-latch, cut = {cut:g} %.
* Written by iris_entropy.cml.netlist.write_latch_ka(cut_pct={cut:g}); do not edit.
* Same as irb_cml_latch plus two trickle resistors RKS/RKH from the upper-pair
* emitter nodes to the tail node: they take ~{cut:g} % of the tail current away
* from the clock pair and feed it to both upper pairs, so the pair the clock
* is about to select is already conducting (keep-alive biasing).  Total current
* is unchanged; in hold the trickle through the sample pair takes back about
* cut x swing (stated minimum swing 0.22 x (1 - cut) V).  Transparent while
* CLK_P > CLK_N.
.SUBCKT irb_cml_latch_ka D_P D_N CLK_P CLK_N Q_P Q_N VBIAS VCC VSS
*.PININFO D_P:I D_N:I CLK_P:I CLK_N:I Q_P:O Q_N:O VBIAS:I VCC:B VSS:B
* loads, 353 ohm
RLP VCC Q_P VSS rppd w=1u l=1.1u b=0
RLN VCC Q_N VSS rppd w=1u l=1.1u b=0
* upper level: sample pair (follows D) and cross-coupled hold pair
QS1 Q_N D_P ES VSS npn13G2 we=0.07u le=0.9u Nx=1
QS2 Q_P D_N ES VSS npn13G2 we=0.07u le=0.9u Nx=1
QH1 Q_N Q_P EH VSS npn13G2 we=0.07u le=0.9u Nx=1
QH2 Q_P Q_N EH VSS npn13G2 we=0.07u le=0.9u Nx=1
* lower level: clock pair steers the tail to sample or hold
QC1 ES CKL_P T VSS npn13G2 we=0.07u le=0.9u Nx=1
QC2 EH CKL_N T VSS npn13G2 we=0.07u le=0.9u Nx=1
{keep_alive}\
* tail mirror fed by irb_bias
QT T VBIAS ET VSS npn13G2 we=0.07u le=0.9u Nx=1
RT ET VSS VSS rppd w=2u l=1.55u b=0
* clock level shift: emitter followers, 6.4 kohm pull-downs
QF1 VCC CLK_P CKL_P VSS npn13G2 we=0.07u le=0.9u Nx=1
QF2 VCC CLK_N CKL_N VSS npn13G2 we=0.07u le=0.9u Nx=1
RF1 CKL_P VSS VSS rppd w=0.5u l=12.325u b=0
RF2 CKL_N VSS VSS rppd w=0.5u l=12.325u b=0
.ENDS irb_cml_latch_ka
"""


def keep_alive_r_ohm(cut_pct: float) -> float:
    """Each trickle resistor: carries half the cut of the tail current across ~V_KA_V."""
    cut = design.check_cut_pct(cut_pct)
    if cut == 0:
        return float("inf")
    return design.V_KA_V / (cut / 100.0 * design.I_TAIL_TARGET_A / 2.0)


def latch_ka_cdl(cut_pct=design.KA_CUT_DEFAULT_PCT) -> str:
    """CDL of irb_cml_latch_ka for a keep-alive cut in percent (0-30)."""
    cut = design.check_cut_pct(cut_pct)
    if cut == 0:
        ka = "* keep-alive cut 0 %: no trickle resistors (same as irb_cml_latch)\n"
    else:
        r = keep_alive_r_ohm(cut)
        w = 0.5
        length = rppd_length_um(r, w)
        ka = (f"* keep-alive trickle, {r / 1e3:.2f} kohm each\n"
              f"RKS ES T VSS rppd w={w:g}u l={length:g}u b=0\n"
              f"RKH EH T VSS rppd w={w:g}u l={length:g}u b=0\n")
    return _LATCH_KA_TEMPLATE.format(cut=cut, keep_alive=ka)


def write_latch_ka(cut_pct=design.KA_CUT_DEFAULT_PCT, path: Path | None = None) -> Path:
    """Write the keep-alive latch CDL (default: the committed cell file)."""
    text = latch_ka_cdl(cut_pct)
    path = Path(path) if path else cdl_path("irb_cml_latch_ka")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ---------------------------------------------------------------- assembly
def hierarchy_cdl(cell: str, overrides: dict[str, str] | None = None) -> str:
    """CDL of ``cell`` with its children first; ``overrides`` maps a cell name to
    replacement CDL text (a damaged copy, another keep-alive cut)."""
    overrides = overrides or {}
    order: list[str] = []

    def visit(name: str) -> None:
        for child in CHILDREN.get(name, ()):
            visit(child)
        if name not in order:
            order.append(name)

    visit(check_cell(cell))
    return "\n".join(overrides.get(n) or cell_cdl(n) for n in order)


def cdl_to_spice(cdl: str) -> str:
    """CDL -> ngspice: kit devices become subcircuit instances (``Q1`` -> ``XQ1``).

    CDL comments and ``*.PININFO`` stay comments; ``+`` continuation lines are joined.
    """
    joined: list[str] = []
    for raw in cdl.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out = []
    for line in joined:
        toks = line.split()
        if not toks or line.lstrip().startswith("*"):
            out.append(line)
            continue
        head = toks[0][0].upper()
        model = _model_of(toks)
        if head in "QRM" and model in _KIT_SUBCKTS:
            out.append("X" + line.lstrip())
        elif head in "QRM" and not toks[0].startswith("."):
            raise design.CmlInputError(f"CDL line uses a device the kit models do not provide: {line.strip()!r}")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def _model_of(toks: list[str]) -> str | None:
    """The first token after the nets that names a kit device (case-insensitive)."""
    for t in toks[1:]:
        if "=" in t:
            break
        if t.lower() in _KIT_SUBCKTS:
            return t.lower()
    return None


def spice_netlist(cell: str, name: str | None = None, overrides: dict[str, str] | None = None,
                  folder: str = "netlists") -> Path:
    """Write the ngspice form of ``cell`` (with children) under build/; return its path."""
    text = cdl_to_spice(hierarchy_cdl(cell, overrides))
    path = build_dir("hbt", folder) / f"{name or cell}.spice"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


# ---------------------------------------------------------------- structure
_SUBCKT_RE = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def parse_subckts(cdl: str) -> dict[str, dict]:
    """{name: {'pins': [...], 'devices': [(inst, nets, model)], 'instances': [(inst, nets, sub)]}}.

    Nets are upper-case as written; used to find every npn13G2's C/E nodes.
    """
    subs: dict[str, dict] = {}
    cur = None
    for line in cdl.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        m = _SUBCKT_RE.match(s)
        if m:
            cur = {"pins": m.group(2).split(), "devices": [], "instances": []}
            subs[m.group(1)] = cur
            continue
        if s.lower().startswith(".ends"):
            cur = None
            continue
        if cur is None:
            continue
        toks = s.split()
        head = toks[0][0].upper()
        if head == "X":
            nets = [t for t in toks[1:] if "=" not in t]
            cur["instances"].append((toks[0], nets[:-1], nets[-1]))
        elif head in "QRM":
            model = _model_of(toks)
            nets = []
            for t in toks[1:]:
                if t.lower() == model:
                    break
                nets.append(t)
            cur["devices"].append((toks[0], nets, model))
    return subs


def npn_nodes(cdl: str, top: str, inst: str, pin_nets: dict[str, str]) -> list[tuple[str, str, str]]:
    """Every npn13G2 below instance ``inst`` of subcircuit ``top``:
    (device path, collector vector, emitter vector), as ngspice names them (lower case).

    ``pin_nets`` maps the top subcircuit's pins to the bench nets they connect to.
    """
    subs = parse_subckts(cdl)
    found: list[tuple[str, str, str]] = []

    def walk(sub: str, path: str, nets: dict[str, str]) -> None:
        body = subs[sub]

        def net(n: str) -> str:
            if n in nets:
                return nets[n]
            if n in ("0", "GND", "gnd"):
                return "0"
            return f"{path}.{n}".lower()

        for dev, dnets, model in body["devices"]:
            if model == "npn13g2":
                found.append((f"{path}.{dev}".lower(), net(dnets[0]), net(dnets[2])))
        for xname, xnets, xsub in body["instances"]:
            child = subs[xsub]
            walk(xsub, f"{path}.{xname}", {p: net(n) for p, n in zip(child["pins"], xnets)})

    walk(top, inst.lower(), {p: n.lower() for p, n in pin_nets.items()})
    return found


def tail_devices(cdl: str, top: str, inst: str) -> list[str]:
    """ngspice names of the internal VBIC device of every tail mirror (base on VBIAS)."""
    subs = parse_subckts(cdl)
    found: list[str] = []

    def walk(sub: str, path: str, bias_nets: set[str]) -> None:
        body = subs[sub]
        for dev, dnets, model in body["devices"]:
            if model == "npn13g2" and dnets[1] in bias_nets:
                # device X<dev> inside the path; the kit subckt's VBIC is Qnpn13G2
                found.append(f"@q.{path}.x{dev}.qnpn13g2[ic]".lower())
        for xname, xnets, xsub in body["instances"]:
            child = subs[xsub]
            inner = {p for p, n in zip(child["pins"], xnets) if n in bias_nets}
            walk(xsub, f"{path}.{xname}", inner)

    walk(top, inst.lower(), {"VBIAS"})
    return found
