"""Extracted SPICE netlists in one canonical form, so that the same layout always
gives the same file, byte for byte.

Why: Magic's ``ext2spice`` writes the parasitic capacitors in hash-table order,
which changes from run to run (the same GDS extracted four times gave four
different files, equal once sorted, with the ``C0..`` names renumbered).  The
element order sets ngspice's matrix order, so the simulated figures (and the
Liberty tables made from them) moved in their last digits between runs.

klayout-pex 0.6.12 is not stable either: its header carries the run's date, and
on a larger block (irb_cml_ro5) the order of the ``.SUBCKT`` ports and the
device numbering (``X$14`` ...) changed between runs of the same GDS.

Canonical form:
  * every comment line is dropped (kpex writes the date); one fixed comment line
    naming the tool comes first;
  * continuation lines (``+ ...``) are joined to their line;
  * with ``sort_ports`` the ``.subckt`` ports are sorted by name (callers then
    connect by name, never by position);
  * capacitors ``Cname a b value`` (exactly four fields): the node pair is
    ordered, capacitors between the same pair are merged (values summed exactly,
    in decimal), exact zeros are dropped, the rest are sorted by node pair and
    named ``C0, C1, ...``; values are written in femtofarads (``0.02285f``);
  * every other element keeps its text, and the elements are sorted by model
    (the last field without ``=``), parameters, nodes, then name; with
    ``renumber_devices`` they are renamed ``<letter>0, <letter>1, ...`` in that
    order (Magic's names are only its output order); otherwise their names are
    kept (they must then be unique).  Sorting by nodes first was tried: that one
    order left the extracted irb_cml_ro5 bench at hbt_typ 125 degC without a DC
    operating point, while kpex's own order, seven random shuffles and
    model-first all converged -- that operating point is order-sensitive;
  * with ``renumber_pins`` (kpex R+C netlists) the device-terminal nodes
    ``<net>.P<k>.<layer>`` are renumbered: kpex numbers them in its own device
    order, which changes between runs of the same GDS (two R+C runs of
    irb_cml_buf swapped ``E.P0``/``E.P1`` on the two emitters).  The devices
    are sorted with those indices masked, and each (net, layer) gets its
    indices in the order its pin nodes first appear on the sorted devices, then
    on the sorted remaining elements;
  * lines outside ``.subckt`` blocks (``.end`` ...) keep their place.
"""
from __future__ import annotations

import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from ..errors import IrisError

_SCALE_TO_F = {"a": Decimal("1e-3"), "f": Decimal(1), "p": Decimal("1e3"), "n": Decimal("1e6"),
               "u": Decimal("1e9"), "m": Decimal("1e12"), "": Decimal("1e15")}
_CAP_VALUE = re.compile(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)[fF]?")


def cap_femtofarad(value: str, where: str = "") -> Decimal:
    """'0.02285f' -> Decimal('0.02285'); '1.5e-15' -> Decimal('1.5'); exact (decimal)."""
    m = _CAP_VALUE.fullmatch(value.strip())
    if not m:
        raise IrisError(f"cannot read capacitance {value!r}{' in ' + where if where else ''}")
    try:
        return Decimal(m.group(1)) * _SCALE_TO_F[m.group(2).lower()]
    except InvalidOperation as exc:
        raise IrisError(f"cannot read capacitance {value!r}{' in ' + where if where else ''}") from exc


def _format_ff(v: Decimal) -> str:
    text = format(v.normalize(), "f")
    return f"{text}f"


def _joined(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] = lines[-1].rstrip() + " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _element_key(tok: list[str]):
    """Model (the last field without '='), then parameters, then nodes, then name."""
    bare = [t for t in tok[1:] if "=" not in t]
    params = [t for t in tok[1:] if "=" in t]
    return (bare[-1:], params, bare[:-1], tok[0])


_PIN_NODE = re.compile(r"(.+)\.P(\d+)\.([A-Za-z0-9_]+)")


def _masked(tok: list[str]) -> list[str]:
    return [_PIN_NODE.sub(r"\1.P?.\3", t) if _PIN_NODE.fullmatch(t) else t for t in tok]


def _renumber_pin_nodes(body: list[str]) -> list[str]:
    """kpex's per-run ``<net>.P<k>.<layer>`` numbering replaced by one from the sorted devices."""
    toks = [line.split() for line in body if line.split()]
    devices = [t for t in toks if t[0][0] not in "RrCc"]
    others = [t for t in toks if t[0][0] in "RrCc"]
    new_name: dict[str, str] = {}
    count: dict[tuple[str, str], int] = {}
    for group in (devices, others):
        for t in sorted(group, key=lambda t: _element_key(_masked(t))):
            for node in t[1:]:
                m = _PIN_NODE.fullmatch(node)
                if m and node not in new_name:
                    key = (m.group(1), m.group(3))
                    n = count.get(key, 0)
                    count[key] = n + 1
                    new_name[node] = f"{m.group(1)}.P{n}.{m.group(3)}"
    return [" ".join([t[0]] + [new_name.get(x, x) for x in t[1:]]) for t in toks]


def _canonical_block(body: list[str], renumber_devices: bool, where: str,
                     renumber_pins: bool = False) -> list[str]:
    if renumber_pins:
        body = _renumber_pin_nodes(body)
    elements = []
    caps: dict[tuple[str, str], Decimal] = {}
    for line in body:
        tok = line.split()
        if not tok:
            continue
        if tok[0][0] in "Cc" and len(tok) == 4:
            a, b = sorted(tok[1:3])
            caps[(a, b)] = caps.get((a, b), Decimal(0)) + cap_femtofarad(tok[3], where)
        else:
            elements.append(tok)
    elements.sort(key=_element_key)
    out: list[str] = []
    if renumber_devices:
        count: dict[str, int] = {}
        for t in elements:
            letter = t[0][0].upper()
            n = count.get(letter, 0)
            count[letter] = n + 1
            out.append(" ".join([f"{letter}{n}"] + t[1:]))
    else:
        names = [t[0] for t in elements]
        dup = sorted({n for n in names if names.count(n) > 1})
        if dup:
            raise IrisError(f"{where}: element name(s) used twice: {dup[:5]}")
        out += [" ".join(t) for t in elements]
    i = 0
    for (a, b), v in sorted(caps.items()):
        if v == 0:
            continue
        out.append(f"C{i} {a} {b} {_format_ff(v)}")
        i += 1
    return out


def canonical_spice(text: str, tool: str, renumber_devices: bool = True, sort_ports: bool = False,
                    where: str = "netlist", renumber_pins: bool = False) -> str:
    """The canonical form (see module doc) of a SPICE netlist text written by ``tool``."""
    out: list[str] = [f"* {tool} extraction, canonical form (iris_entropy.verify.canonical)"]
    body: list[str] | None = None
    for line in _joined(text):
        tok = line.split()
        word = tok[0].lower() if tok else ""
        if not tok or tok[0].startswith("*"):
            continue
        if word == ".subckt":
            if body is not None:
                raise IrisError(f"{where}: .subckt inside .subckt {out[-1]!r}")
            if len(tok) < 2:
                raise IrisError(f"{where}: .subckt without a name")
            ports = [t for t in tok[2:] if "=" not in t]
            params = [t for t in tok[2:] if "=" in t]
            out.append(" ".join(tok[:2] + (sorted(ports) if sort_ports else ports) + params))
            body = []
        elif word == ".ends":
            if body is None:
                raise IrisError(f"{where}: .ends without .subckt")
            out += _canonical_block(body, renumber_devices, where, renumber_pins)
            out.append(line)
            body = None
        elif body is not None:
            body.append(line)
        else:
            out.append(line)
    if body is not None:
        raise IrisError(f"{where}: .subckt without .ends")
    return "\n".join(out) + "\n"


def canonicalise_file(path: Path, tool: str, renumber_devices: bool = True,
                      sort_ports: bool = False, renumber_pins: bool = False) -> Path:
    """Rewrite ``path`` in canonical form (in place); returns ``path``."""
    path = Path(path)
    path.write_text(canonical_spice(path.read_text(errors="replace"), tool, renumber_devices,
                                    sort_ports, str(path), renumber_pins))
    return path
