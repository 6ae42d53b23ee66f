"""Verification test points: one representative cell per device family.

Each point is a small top cell built from OUR primitives (iris_entropy.devices):

  NPN_NX2    npn13G2 Nx=2 alone
  RPPD_L2    rppd w=0.5 um l=2 um
  NMOS_PTAP  sg13_lv_nmos w=1 um l=0.13 um beside a ptap1 (latch-up rules want a tie)
  PMOS_NTAP  sg13_lv_pmos w=1 um l=0.13 um and an ntap1 in one NWell

The top cell carries LVS pin labels (``.text`` purpose) on the primitives' pin
shapes, so the GDS goes straight into DRC, LVS and PEX.  The hand CDL of a
point is ``tests/cases/primitives/<name>.cdl``.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..build import REPO, build_dir
from ..errors import IrisError

CDL_DIR = REPO / "tests" / "cases" / "primitives"

# Spacing (um) between a MOS and its tie: the kit's Activ space rule plus one
# grid step, so the pair is legal and the tie well inside the latch-up distance.
_TIE_GAP_EXTRA_UM = 0.5


@dataclass
class TestPoint:
    """A built test point: GDS path, top cell, net -> (layer, x_um, y_um) labels, device params."""

    name: str
    gds: Path
    labels: dict[str, tuple[str, float, float]]
    devices: dict[str, dict] = field(default_factory=dict)

    @property
    def top(self) -> str:
        return self.name

    @property
    def cdl(self) -> Path:
        path = CDL_DIR / f"{self.name}.cdl"
        if not path.is_file():
            raise IrisError(f"hand CDL for test point {self.name} missing: {path}")
        return path


POINTS = {
    "NPN_NX2": {"npn13G2": {"nx": 2}},
    "RPPD_L2": {"rppd": {"w_um": 0.5, "l_um": 2.0}},
    "NMOS_PTAP": {"sg13_lv_nmos": {"w_um": 1.0, "l_um": 0.13}, "ptap1": {"w_um": 0.78, "l_um": 0.78}},
    "PMOS_NTAP": {"sg13_lv_pmos": {"w_um": 1.0, "l_um": 0.13}, "ntap1": {"w_um": 0.78, "l_um": 0.78}},
}

# primitive port name -> net name in the hand CDL, per point
NETS = {
    "NPN_NX2": {"npn13G2": {"C": "C", "B": "B", "E": "E"}},
    "RPPD_L2": {"rppd": {"PLUS": "PLUS", "MINUS": "MINUS"}},
    "NMOS_PTAP": {"sg13_lv_nmos": {"D": "D", "S": "S"}, "ptap1": {"TIE": "B"}},
    "PMOS_NTAP": {"sg13_lv_pmos": {"D": "D", "S": "S"}, "ntap1": {"TIE": "B"}},
}


def _text_layer(layer_name: str) -> str | None:
    """'Metal1.pin' -> 'Metal1' if the deck reads net names on Metal1.text, else None."""
    base = layer_name.split(".")[0]
    try:
        tech.layer(f"{base}.text")
    except KeyError:
        return None  # e.g. GatPoly: the deck names no net on it; the gate stays internal
    return base


def build_point(name: str, out_dir: Path | None = None) -> TestPoint:
    """Draw test point ``name`` (a key of POINTS) into ``out_dir/<name>.gds``."""
    import gdstk

    from ..devices import make_device, ports, write_gds

    if name not in POINTS:
        raise IrisError(f"unknown test point {name!r}; known: {sorted(POINTS)}")
    out_dir = Path(out_dir) if out_dir else build_dir("verify_points")
    out_dir.mkdir(parents=True, exist_ok=True)
    top = gdstk.Cell(name)
    cells = []
    offsets: dict[str, tuple[float, float]] = {}
    devices = POINTS[name]
    for device, params in devices.items():
        cell = make_device(device, name=f"{name}_{device}", **params)
        cells.append(cell)
        offsets[device] = (0.0, 0.0)
    if len(cells) == 2:
        # place the tie left of the transistor, Activ edges a legal distance apart
        mos, tie = cells
        (mx0, _), _ = mos.bounding_box()
        _, (tx1, _) = tie.bounding_box()
        gap = tech.rule("Act_b") + _TIE_GAP_EXTRA_UM
        offsets[list(devices)[1]] = (round(mx0 - tx1 - gap, 3), 0.0)
    for cell, device in zip(cells, devices):
        top.add(gdstk.Reference(cell, offsets[device]))
    if name == "PMOS_NTAP":
        # one NWell over the pmos and its tie, so the tie biases the pmos body
        (x0, y0), (x1, y1) = top.bounding_box()
        ln, dt = tech.layer("NWell")
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ln, datatype=dt))
    labels: dict[str, tuple[str, float, float]] = {}
    for cell, device in zip(cells, devices):
        dx, dy = offsets[device]
        for port, net in NETS[name].get(device, {}).items():
            layer_name, (bx0, by0, bx1, by1) = ports(cell)[port]
            base = _text_layer(layer_name)
            if base is None:
                raise IrisError(f"{name}: port {device}.{port} on {layer_name} cannot carry an LVS label")
            x, y = round((bx0 + bx1) / 2 + dx, 3), round((by0 + by1) / 2 + dy, 3)
            ln, dt = tech.layer(f"{base}.text")
            top.add(gdstk.Label(net, (x, y), layer=ln, texttype=dt))
            labels[net] = (base, x, y)
    gds = out_dir / f"{name}.gds"
    write_gds([top, *cells], gds)
    return TestPoint(name=name, gds=gds, labels=labels, devices=devices)


def kit_rppd_ohm(w_um: float, l_um: float, b: int = 0) -> float:
    """The kit's own resistance (ohm) of an rppd: the 'rppd r=...' note its PCell writes.

    Read from the kit PCell reference layout (verify.pcell_ref), i.e. computed by
    the kit's CbResCalc, not by us.
    """
    import re

    import klayout.db as kdb

    from . import pcell_ref

    name = f"RPPD_REF_w{w_um:g}_l{l_um:g}_b{b}".replace(".", "p")
    gds = pcell_ref.reference_gds([{"name": name, "device": "rppd",
                                    "params": {"w_um": w_um, "l_um": l_um, "b": b}}])
    layout = kdb.Layout()
    layout.read(str(gds))
    li = layout.find_layer(*tech.layer("TEXT"))
    if li is not None:
        it = layout.cell(name).begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                m = re.fullmatch(r"rppd r=([0-9.eE+-]+)", it.shape().text.string.strip())
                if m:
                    return float(m.group(1))
            it.next()
    raise IrisError(f"kit rppd PCell {name} in {gds} carries no 'rppd r=' note")


# ---------------------------------------------------------------- simulation checks
VBE_V = 0.80    # fixed base-emitter bias of the npn check, forward active
VCE_V = 1.50
V_RES_V = 0.10  # across the rppd: small, so it stays in its linear range


def extracted_instance(netlist: Path, top: str, nodes: dict[str, str]) -> str:
    """'.include' plus 'Xdut <nodes> TOP' in the extracted port order; ``sub!`` goes to ground."""
    from .pex import subckt_ports

    out = []
    for port in subckt_ports(netlist, top):
        key = port.lower()
        if key == "sub!":
            out.append("0")
        elif key in nodes:
            out.append(nodes[key])
        else:
            raise IrisError(f"extracted {top} ({netlist}) has an unexpected port {port!r}")
    return f".include {Path(netlist).resolve()}\nXdut {' '.join(out)} {top}"


def ic_deck(instance: str) -> str:
    """Deck body: collector current ``ic_a`` (A) of nodes c/b/e at VBE_V, VCE_V."""
    return (f"{instance}\nVC c 0 {VCE_V}\nVB b 0 {VBE_V}\nVE e 0 0\n"
            ".control\nop\nlet ic_a = -i(vc)\nprint ic_a\n.endc\n")


def r_deck(instance: str) -> str:
    """Deck body: resistance ``r_ohm`` between nodes p and m at V_RES_V."""
    return (f"{instance}\nVP p 0 {V_RES_V}\nVM m 0 0\n"
            f".control\nop\nlet r_ohm = {V_RES_V}/(-i(vp))\nprint r_ohm\n.endc\n")


def npn_schematic_line(params: dict) -> str:
    return (f"Xq c b e 0 npn13G2 le={params.get('le_um', 0.9):g}u "
            f"we={params.get('we_um', 0.07):g}u Nx={int(params.get('nx', 1))}")


def npn_ic_a(point: TestPoint, netlist: Path, run_name: str) -> tuple[float, float]:
    """(IC from the extracted netlist, IC of the schematic device) in A, same bias."""
    from .. import sim

    ext = sim.run(ic_deck(extracted_instance(netlist, point.top, {"c": "c", "b": "b", "e": "e"})),
                  name=f"{run_name}/extracted")
    sch = sim.run(ic_deck(npn_schematic_line(point.devices["npn13G2"])), name=f"{run_name}/schematic")
    return ext["ic_a"], sch["ic_a"]


def rppd_r_ohm(point: TestPoint, netlist: Path, run_name: str) -> tuple[float, float]:
    """(R from the extracted netlist, the kit's PCell value) in ohm."""
    from .. import sim

    p = point.devices["rppd"]
    res = sim.run(r_deck(extracted_instance(netlist, point.top, {"plus": "p", "minus": "m"})),
                  name=f"{run_name}/extracted")
    return res["r_ohm"], kit_rppd_ohm(p["w_um"], p["l_um"], p.get("b", 0))
