"""Read a row cell's hand-written CDL (or an extracted SPICE netlist) into devices.

Only MOS devices (``M`` lines in CDL, ``X``/``M`` lines naming sg13_lv_nmos/pmos in
SPICE) are accepted; anything else in a row cell's netlist is an error.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import IrisError

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str   # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float
    geom: tuple = ()   # (("as", "0.41p"), ...) junction geometry from an extracted netlist


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list
    text: str  # the .SUBCKT ... .ENDS block as written
    caps: list = None   # [(name, node_a, node_b, farad)] parasitic capacitors of an extracted netlist


def _um(value: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([unm]?)", value.strip())
    if not m:
        raise IrisError(f"cannot read length {value!r}")
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "": 1e6}[m.group(2)]
    return float(m.group(1)) * scale


def _joined_lines(text: str):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def _net(name: str) -> str:
    """Extracted names like ``\\$9`` or ``M$1`` as plain SPICE identifiers."""
    return name.replace("\\$", "n_").replace("$", "_").replace("#", "_h")


def _farad(value: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", value.strip())
    if not m:
        raise IrisError(f"cannot read capacitance {value!r}")
    return float(m.group(1)) * {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[m.group(2)]


def read_subckt(path_or_text, name: str) -> Subckt:
    """The subcircuit ``name`` from a CDL/SPICE file (or text)."""
    text = Path(path_or_text).read_text() if isinstance(path_or_text, Path) else str(path_or_text)
    lines = _joined_lines(text)
    start = None
    for i, line in enumerate(lines):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == name:
            start = i
            break
    if start is None:
        raise IrisError(f"subcircuit {name!r} not found in the netlist")
    pins = [t for t in lines[start].split()[2:] if "=" not in t]
    devices = []
    caps = []
    end = None
    for j in range(start + 1, len(lines)):
        tok = lines[j].split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".ends":
            end = j
            break
        if tok[0][0] in "MmXx":
            model = next((t for t in tok[1:] if t in MOS_MODELS), None)
            if model is None:
                raise IrisError(f"{name}: device {tok[0]} is not an lv MOS ({' '.join(tok[1:6])})")
            k = tok.index(model)
            if k != 5:
                raise IrisError(f"{name}: device {tok[0]} does not have 4 terminals")
            params = {a.lower(): b for a, b in (t.split("=", 1) for t in tok[k + 1:] if "=" in t)}
            geom = tuple((key, params[key]) for key in ("as", "ad", "ps", "pd") if key in params)
            mult = int(float(params.get("m", "1"))) * int(float(params.get("ng", params.get("nf", "1"))))
            if mult != 1:
                raise IrisError(f"{name}: device {tok[0]} has m*ng={mult}; row cells use single fingers")
            d, g, src, b = (_net(t) for t in tok[1:5])
            devices.append(Mos(_net(tok[0]), MOS_MODELS[model], d, g, src, b,
                               _um(params["w"]), _um(params["l"]), geom))
        elif tok[0][0] in "Cc" and len(tok) >= 4:
            caps.append((_net(tok[0]), _net(tok[1]), _net(tok[2]), _farad(tok[3])))
        else:
            raise IrisError(f"{name}: unexpected netlist line {lines[j]!r}")
    if end is None:
        raise IrisError(f"subcircuit {name!r} has no .ENDS")
    return Subckt(name, pins, devices, "\n".join(lines[start:end + 1]), caps)


def to_ngspice(sub: Subckt) -> str:
    """The subcircuit as ngspice text (kit MOS models are subcircuits: X instances)."""
    out = [f".subckt {sub.name} {' '.join(sub.pins)}"]
    for d in sub.devices:
        model = "sg13_lv_nmos" if d.kind == "n" else "sg13_lv_pmos"
        geom = "".join(f" {k}={v}" for k, v in d.geom)
        out.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {model} w={d.w_um:.4g}u l={d.l_um:.4g}u ng=1{geom}")
    for cname, a, b, farad in sub.caps or []:
        if farad > 0:
            out.append(f"C{cname} {a} {b} {farad:.4e}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def cell_dir(cell: str) -> Path:
    from ..build import REPO
    path = REPO / "cells" / cell
    if not path.is_dir():
        raise IrisError(f"unknown row cell {cell!r}: no folder {path}")
    return path


def cell_cdl(cell: str) -> Subckt:
    return read_subckt(cell_dir(cell) / f"{cell}.cdl", cell)


def extracted(cell: str, gds, run_dir) -> Subckt:
    """Magic extraction of ``cell`` in ``gds`` with every parasitic capacitance."""
    from ..verify.magic import magic_extract
    path = magic_extract(Path(gds), cell, Path(run_dir), parasitic_c=True)
    return read_subckt(path, cell)


def _source_hash(cell: str) -> str:
    """Hash of everything the cell's layout and extraction depend on."""
    import hashlib
    from ..build import REPO
    h = hashlib.sha1()
    files = [cell_dir(cell) / "layout.py", cell_dir(cell) / f"{cell}.cdl"]
    files += sorted((REPO / "iris_entropy" / "rowcells").glob("row_*.py"))
    files += [REPO / "iris_entropy" / "rowcells" / "netlist.py", REPO / "iris_entropy" / "verify" / "magic.py",
              REPO / "iris_entropy" / "verify" / "canonical.py",
              REPO / "iris_entropy" / "tech.py"]
    for f in files:
        if f.is_file():
            h.update(f.name.encode())
            h.update(f.read_bytes())
    return h.hexdigest()[:12]


def extracted_cached(cell: str) -> Subckt:
    """Magic-extracted netlist (all parasitic C) of the cell's drawn layout, built once
    per source state: build/rowcells/ext/<cell>/<hash of layout+CDL+fabric sources>/.
    The GDS written alongside is the one extracted."""
    from ..build import build_dir
    from . import row_layout
    from .build_cells import cell_layout
    key = _source_hash(cell)
    run_dir = build_dir("rowcells", "ext", cell, key)
    out = run_dir / f"{cell}.spice"
    if not out.is_file():
        import os
        import tempfile
        gds = run_dir / f"{cell}.gds"
        row_layout.write_gds(cell_layout(cell).cell, gds)
        tmp = Path(tempfile.mkdtemp(dir=run_dir, prefix="x"))
        from ..verify.magic import magic_extract
        path = magic_extract(gds, cell, tmp, parasitic_c=True)
        os.replace(path, out)   # atomic: parallel workers never read a half-written file
    return read_subckt(out, cell)
