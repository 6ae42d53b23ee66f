"""LEF ``CLASS BLOCK`` of an HBT block, written deterministically from its GDS.

* SIZE: the prBoundary (width a multiple of 0.48 um, height of 3.78 um: the
  CoreSite grid, so blocks sit on the row grid);
* PIN: for each pin label (``Metal2.text``/``Metal3.text`` in the top cell), the
  drawing-layer rectangles of the top cell on that metal that hold the label and
  overlap its pin shape (the whole Metal3 strap of a supply/ground/bias pin, the
  Metal2 trunk of a signal pin); DIRECTION from the CDL ``*.PININFO`` line;
  USE POWER (VCC, VDD), GROUND (VSS), ANALOG (bias), SIGNAL (the rest);
* OBS: the bounding box of every other Metal1, Metal2 and Metal3 polygon of the
  flattened block (Metal4 and above are free).
Same GDS -> byte-identical text.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import tech
from ..errors import IrisError

ROUTING = ("Metal1", "Metal2", "Metal3")
SITE_W_UM, SITE_H_UM = 0.48, 3.78
POWER, GROUND = ("VCC", "VDD"), ("VSS",)
BIAS_PREFIXES = ("VB", "IB", "BIAS", "VREF")


def _fmt(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _rect_line(r) -> str:
    return "        RECT " + " ".join(_fmt(v) for v in r) + " ;"


def _bbox(poly) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = poly.bounding_box()
    return tuple(round(v, 4) for v in (x0, y0, x1, y1))


def _inside(x, y, r) -> bool:
    return r[0] - 1e-6 <= x <= r[2] + 1e-6 and r[1] - 1e-6 <= y <= r[3] + 1e-6


def pin_directions(cdl: Path, top: str) -> dict[str, str]:
    """Pin -> LEF direction from the CDL's ``*.PININFO`` line of ``top`` (I/O/B)."""
    dirs = {}
    text = Path(cdl).read_text(errors="replace")
    m = re.search(rf"(?im)^\.subckt\s+{re.escape(top)}\b[^\n]*\n\*\.PININFO([^\n]*)", text)
    if m is None:
        raise IrisError(f"{cdl}: no *.PININFO line after .SUBCKT {top}")
    for item in m.group(1).split():
        pin, _, d = item.partition(":")
        dirs[pin] = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}.get(d.upper(), "INOUT")
    return dirs


@dataclass
class BlockAbstract:
    name: str
    width_um: float
    height_um: float
    pins: dict[str, tuple[str, list]]        # pin -> (layer, rects)
    obs: dict[str, list]                     # layer -> rects


def abstract(gds: Path, top: str) -> BlockAbstract:
    """Outline, pin shapes and obstructions of block ``top`` read from ``gds``."""
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    if top not in cells:
        raise IrisError(f"{gds}: no cell {top}")
    cell = cells[top]
    bl, bd = tech.layer("prBoundary.boundary")
    outline = [p for p in cell.polygons if (p.layer, p.datatype) == (bl, bd)]
    if len(outline) != 1:
        raise IrisError(f"{gds}:{top}: expected one prBoundary, found {len(outline)}")
    x0, y0, x1, y1 = _bbox(outline[0])
    if (x0, y0) != (0, 0):
        raise IrisError(f"{gds}:{top}: prBoundary must start at the origin, got ({x0}, {y0})")
    pins: dict[str, tuple[str, list]] = {}
    used: set[tuple[str, tuple]] = set()
    for layer in ROUTING[1:]:
        ln, dt = tech.layer(layer)
        tl, tt = tech.layer(f"{layer}.text")
        pl, pt = tech.layer(f"{layer}.pin")
        drawn = [_bbox(p) for p in cell.polygons if (p.layer, p.datatype) == (ln, dt)]
        pin_boxes = [_bbox(p) for p in cell.polygons if (p.layer, p.datatype) == (pl, pt)]
        for lb in cell.labels:
            if (lb.layer, lb.texttype) != (tl, tt):
                continue
            x, y = lb.origin
            pb = [r for r in pin_boxes if _inside(x, y, r)]
            if not pb:
                raise IrisError(f"{gds}:{top}: label {lb.text} on {layer} lies on no pin shape")
            rects = sorted({r for r in drawn if _inside(x, y, r)})
            if not rects:
                raise IrisError(f"{gds}:{top}: label {lb.text} on {layer} lies on no drawn {layer}")
            if lb.text in pins:
                raise IrisError(f"{gds}:{top}: pin {lb.text} labelled twice")
            pins[lb.text] = (layer, rects)
            used.update((layer, r) for r in rects)
    flat = cell.copy(f"{top}_flat").flatten()
    obs: dict[str, list] = {}
    for layer in ROUTING:
        ln, dt = tech.layer(layer)
        rects = {_bbox(p) for p in flat.polygons if (p.layer, p.datatype) == (ln, dt)}
        obs[layer] = sorted(r for r in rects if (layer, r) not in used)
    return BlockAbstract(top, x1, y1, pins, obs)


def lef_text(gds: Path, top: str, cdl: Path) -> str:
    """The LEF file text (header, one MACRO, END LIBRARY) of block ``top``."""
    a = abstract(gds, top)
    for v, unit, what in ((a.width_um, SITE_W_UM, "width"), (a.height_um, SITE_H_UM, "height")):
        if abs(v / unit - round(v / unit)) > 1e-6:
            raise IrisError(f"{top}: {what} {v} um is not a multiple of {unit} um")
    dirs = pin_directions(cdl, top)
    missing = sorted(set(dirs) ^ set(a.pins))
    if missing:
        raise IrisError(f"{top}: CDL pins and layout pin labels differ: {missing}")
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {top}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {top} 0 0 ;",
           f"  SIZE {_fmt(a.width_um)} BY {_fmt(a.height_um)} ;", "  SYMMETRY X Y ;"]
    for pin in sorted(a.pins):
        layer, rects = a.pins[pin]
        up = pin.upper()
        use = ("POWER" if up in POWER else "GROUND" if up in GROUND
               else "ANALOG" if up.startswith(BIAS_PREFIXES) else "SIGNAL")
        out += [f"  PIN {pin}", f"    DIRECTION {dirs[pin]} ;", f"    USE {use} ;",
                "    PORT", f"      LAYER {layer} ;"]
        out += [_rect_line(r) for r in rects]
        out += ["    END", f"  END {pin}"]
    out.append("  OBS")
    for layer in ROUTING:
        if a.obs[layer]:
            out.append(f"      LAYER {layer} ;")
            out += [_rect_line(r) for r in a.obs[layer]]
    out += ["  END", f"END {top}", "", "END LIBRARY", ""]
    return "\n".join(out)


def read_lef_pins(text: str) -> dict[str, list[tuple[str, tuple[float, float, float, float]]]]:
    """Pin -> [(layer, rect)] from a LEF MACRO text (PORT sections only)."""
    pins: dict[str, list] = {}
    pin, layer, in_port = None, None, False
    for line in text.splitlines():
        w = line.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "PIN":
            pin, in_port = w[1], False
            pins[pin] = []
        elif w[0] == "PORT":
            in_port = True
        elif w[0] == "END" and in_port and len(w) == 1:
            in_port = False
        elif w[0] == "END" and pin is not None and len(w) > 1 and w[1] == pin:
            pin = None
        elif in_port and w[0] == "LAYER":
            layer = w[1]
        elif in_port and w[0] == "RECT" and pin is not None:
            pins[pin].append((layer, tuple(float(v) for v in w[1:5])))
    return pins


def check_lef_pins(lef: Path, gds: Path, top: str) -> list[str]:
    """Problems between a LEF and the layout (empty = consistent).

    Every LEF pin rectangle must lie inside a drawn shape of its layer in the top
    cell that holds a label of that pin; every layout pin label must have a LEF
    pin; no LEF pin may lack one.
    """
    a = abstract(gds, top)
    lef_pins = read_lef_pins(Path(lef).read_text())
    problems = []
    for pin in sorted(set(a.pins) - set(lef_pins)):
        problems.append(f"layout pin {pin} has no LEF pin")
    for pin in sorted(set(lef_pins) - set(a.pins)):
        problems.append(f"LEF pin {pin} has no pin label in the layout")
    for pin in sorted(set(lef_pins) & set(a.pins)):
        layer, shapes = a.pins[pin]
        if not lef_pins[pin]:
            problems.append(f"LEF pin {pin} has no shape")
        for ly, r in lef_pins[pin]:
            ok = ly == layer and any(s[0] - 1e-6 <= r[0] and s[1] - 1e-6 <= r[1] and r[2] <= s[2] + 1e-6
                                     and r[3] <= s[3] + 1e-6 for s in shapes)
            if not ok:
                problems.append(f"LEF pin {pin}: {ly} rect {r} is not on the layout's {layer} shape "
                                f"of {pin} {shapes}")
    return problems


def write_lef(gds: Path, top: str, cdl: Path, out: Path) -> Path:
    out = Path(out)
    out.write_text(lef_text(gds, top, cdl))
    return out
