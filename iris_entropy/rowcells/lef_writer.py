"""LEF (abstract) of a row cell, written deterministically from the drawn layout.

Pins: the Metal1 shapes of each pin net (rails as the shipped cells show them,
``USE POWER/GROUND``, ``SHAPE ABUTMENT``) and the Metal2 the cell routes that net
on: it is the pin's own metal, and drawn as OBS it blocked every via onto the pin
beside it (DRT-0073, see :mod:`.pin_access`).  OBS: every other Metal1 shape, every
Via1 cut (a router via landing on the pin's Metal2 must keep the cut spacing to ours;
without them one overlapped a cell cut: V1.a and M2.c1 in flow/iris_block) and the
Metal2 of the internal nets.  Same input -> byte-identical text.
"""
from __future__ import annotations

from .. import tech
from .row_layout import RowCell, m2_rects
from .row_rules import measure


def _fmt(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _rect_line(r) -> str:
    return "        RECT " + " ".join(_fmt(v) for v in r) + " ;"


def lef_text(rc: RowCell, pin_metal2: bool = True) -> str:
    """``pin_metal2=False`` writes a pin's own Metal2 as OBS (the LEF before issue 6's
    pin-access fix; kept so the pin-access test shows it fails)."""
    rr = measure()
    name = rc.cell.name
    out = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {_fmt(rc.width_um)} BY {_fmt(rr.height_um)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    pin_set = set()
    m2_pin = {}
    for net, r in m2_rects(rc.routing):
        if pin_metal2 and net in rc.pin_rects and net not in ("VDD", "VSS"):
            m2_pin.setdefault(net, set()).add(tuple(round(v, 4) for v in r))
    m2_pin_all = set().union(*m2_pin.values()) if m2_pin else set()
    for pin in sorted(rc.pin_rects, key=lambda p: (p in ("VDD", "VSS"), p)):
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL")
        out += [f"  PIN {pin}", f"    DIRECTION {rc.pin_dirs[pin]} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT", "      LAYER Metal1 ;"]
        for r in rc.pin_rects[pin]:
            out.append(_rect_line(r))
            pin_set.add(tuple(round(v, 4) for v in r))
        if use == "SIGNAL" and pin in m2_pin:
            out.append("      LAYER Metal2 ;")
            out += [_rect_line(r) for r in sorted(m2_pin[pin])]
        out += ["    END", f"  END {pin}"]
    obs = {"Metal1": [], "Via1": [], "Metal2": []}
    for poly in rc.cell.polygons:
        for lname in obs:
            if (poly.layer, poly.datatype) == tech.layer(lname):
                (x0, y0), (x1, y1) = poly.bounding_box()
                r = tuple(round(v, 4) for v in (x0, y0, x1, y1))
                if lname == "Metal1" and (r in pin_set or y1 <= rr.rail_w_um / 2 + 1e-9
                                          or y0 >= rr.height_um - rr.rail_w_um / 2 - 1e-9):
                    continue
                if lname == "Metal2" and r in m2_pin_all:
                    continue
                obs[lname].append(r)
    out.append("  OBS")
    for lname, rects in obs.items():
        rects = sorted(set(rects))
        if rects:
            out.append(f"      LAYER {lname} ;")
            out += [_rect_line(r) for r in rects]
    out += ["  END", f"END {name}", ""]
    return "\n".join(out)


def lef_file_text(rc: RowCell, pin_metal2: bool = True) -> str:
    return ("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + lef_text(rc, pin_metal2)
            + "\nEND LIBRARY\n")
