"""A cell's Verilog specify block against its Liberty: the same arcs with the same edges,
the same setup/hold pairs and pulse widths.

Differential HBT pins: the Liberty gives arcs on the _P pins only (the _N pins are the same
arcs, inverted, ``complementary_pin``); a specify path from an _N input is the _P input's
path with the opposite edge, and a path to an _N output is the _P output's
(:func:`canonical`)."""
from __future__ import annotations

import re

from ..libcheck.libfile import parse

CONSTRAINTS = {"setup_rising", "hold_rising"}

# the input edge of an edge-sensitive arc: (timing_type, timing_sense) -> specify edge
EDGE = {("rising_edge", None): "posedge", ("falling_edge", None): "negedge",
        ("clear", "positive_unate"): "negedge", ("clear", "negative_unate"): "posedge",
        ("preset", "positive_unate"): "posedge", ("preset", "negative_unate"): "negedge"}
_FLIP = {"posedge": "negedge", "negedge": "posedge", None: None}


def specify_view(verilog: str) -> dict:
    """{'paths': {(edge or None, input, output)}, 'checks': {(clock, data)}, 'widths': {(pin,
    'high'|'low')}} of a cell's specify block."""
    m = re.search(r"\bspecify\b(.*?)\bendspecify\b", verilog, re.S)
    body = m.group(1) if m else ""
    body = re.sub(r"//[^\n]*", "", body)
    paths = {(e or None, a, b) for e, a, b in re.findall(r"\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*=>\s*\(?\s*(\w+)", body)}
    checks = {(c, d) for c, d in re.findall(r"\$setuphold\s*\(\s*posedge\s+(\w+)\s*,\s*(?:posedge|negedge)\s+(\w+)", body)}
    widths = {(p, "high" if e == "posedge" else "low") for e, p in re.findall(r"\$width\s*\(\s*(posedge|negedge)\s+(\w+)", body)}
    return {"paths": paths, "checks": checks, "widths": widths}


def canonical(view: dict) -> dict:
    """Differential paths folded onto the _P pins (see module doc)."""
    paths = set()
    for edge, a, b in view["paths"]:
        if a.endswith("_N"):
            a, edge = a[:-2] + "_P", _FLIP[edge]
        if b.endswith("_N"):
            b = b[:-2] + "_P"
        paths.add((edge, a, b))
    return dict(view, paths=paths)


def liberty_view(lib_text: str, cell: str) -> dict:
    c = parse(lib_text).cells[cell]
    paths, checks, widths = set(), set(), set()
    for pin in c.pins.values():
        for t in pin.timings:
            if t.timing_type in CONSTRAINTS:
                checks.add((t.related_pin, pin.name))
            else:
                edge = EDGE.get((t.timing_type, t.timing_sense)) or EDGE.get((t.timing_type, None))
                paths.add((edge, t.related_pin, pin.name))
        widths |= {(pin.name, "high")} if pin.min_pulse_width_high is not None else set()
        widths |= {(pin.name, "low")} if pin.min_pulse_width_low is not None else set()
    return {"paths": paths, "checks": checks, "widths": widths}
