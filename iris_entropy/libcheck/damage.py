"""Damaged copies of a Liberty file: what the independent check must catch.

Each transform takes the Liberty text, edits only the targeted group(s) -- located with
the syntax tree of iris_entropy.libcheck.libfile, every other byte kept -- and returns
``(damaged_text, description)``.  It raises :class:`LibFileError` when the target is not
in the text, and also when the edit would change nothing (a swap of two equal tables):
a damaged copy that is not damaged would make the check look stronger than it is.
Every result is read back with :func:`libfile.parse` before it is returned.

Numbers are rewritten in place inside the ``values ("...")`` strings, so templates,
indices, line breaks and continuations stay as they were.
"""
from __future__ import annotations

import re

import numpy as np

from . import libfile
from .libfile import Group, LibFileError

POWER_TABLES = ("rise_power", "fall_power", "power")
_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# attributes whose unit scale_attr/shift_attr convert: libfile's normalised unit per kind
_ATTR_KIND = {"capacitance": "pf", "max_capacitance": "pf", "rise_capacitance": "pf",
              "fall_capacitance": "pf", "min_pulse_width_high": "ns",
              "min_pulse_width_low": "ns", "min_period": "ns", "cell_leakage_power": "pw"}


# ------------------------------------------------------------------ locating
def _lib(text: str) -> Group:
    return libfile.library_group(libfile.parse_groups(text))


def _cell(lib: Group, cell: str) -> Group:
    hits = [g for g in lib.children("cell") if g.args and g.args[0] == cell]
    if not hits:
        raise LibFileError(f"damage: no cell {cell!r} in the library")
    return hits[0]


def _pin(lib: Group, cell: str, pin: str) -> Group:
    hits = [g for g in _cell(lib, cell).children("pin") if pin in g.args]
    if not hits:
        raise LibFileError(f"damage: cell {cell} has no pin {pin!r}")
    return hits[0]


def _related(g: Group, related: str) -> bool:
    return related in (g.get("related_pin") or "").split()


def _arcs(lib: Group, cell: str, pin: str, related: str, table: str,
          timing_type: str | None = None) -> list[Group]:
    """The timing (or, for a power table, internal_power) groups of ``pin`` from ``related``
    that hold ``table``; every one of them (one per ``when``) is a target.  Groups of
    different timing types (setup and hold both hold rise_constraint) need ``timing_type``."""
    kind = "internal_power" if table in POWER_TABLES else "timing"
    groups = [g for g in _pin(lib, cell, pin).children(kind)
              if _related(g, related) and g.children(table)
              and (timing_type is None or g.get("timing_type") == timing_type)]
    what = f"{cell} {related}->{pin}" + (f" {timing_type}" if timing_type else "")
    if not groups:
        raise LibFileError(f"damage: {what} has no {kind} group with a {table} table")
    types = {g.get("timing_type") for g in groups}
    if len(types) > 1:
        raise LibFileError(f"damage: {what} {table} is in timing groups of types "
                           f"{sorted(t or 'none' for t in types)}: give timing_type")
    return groups


def _table(g: Group, name: str) -> Group:
    hits = g.children(name)
    if not hits:
        raise LibFileError(f"line {g.line}: damage: group {g.title} has no {name} table")
    return hits[0]


# ------------------------------------------------------------------ editing
def _fmt(v: float) -> str:
    return "0" if v == 0 else f"{v:.10g}"


def _map_values(text: str, table: Group, fn) -> list[tuple[int, int, str]]:
    """Edits that replace every number of the table's values strings x by fn(x)."""
    vals = table.complex("values")
    if vals is None:
        raise LibFileError(f"line {table.line}: damage: {table.name} has no values")
    return [(s, e, _NUM.sub(lambda m: _fmt(fn(float(m.group()))), text[s:e]))
            for s, e in vals.spans]


def _body(text: str, g: Group) -> tuple[int, int, str]:
    """A group's text after its name (args, braces, contents): what a swap exchanges."""
    s = g.start + len(g.name)
    return s, g.end, text[s:g.end]


def _apply(text: str, edits: list[tuple[int, int, str]]) -> str:
    edits = sorted(edits)
    for (s0, e0, _), (s1, _e1, _) in zip(edits, edits[1:]):
        if s1 < e0:
            raise LibFileError("damage: overlapping edits")   # a bug here, not in the file
    out, pos = [], 0
    for s, e, new in edits:
        out.append(text[pos:s])
        out.append(new)
        pos = e
    out.append(text[pos:])
    return "".join(out)


def _checked(text: str, new: str, probe, what: str) -> str:
    """Read the damaged copy back; its target (``probe(library)``) must differ."""
    before = probe(libfile.parse(text))
    after = probe(libfile.parse(new))
    if _same(before, after):
        raise LibFileError(f"damage: {what} changes nothing (the values are equal already)")
    return new


def _same(a, b) -> bool:
    if isinstance(a, (list, tuple)):
        return len(a) == len(b) and all(_same(x, y) for x, y in zip(a, b))
    if isinstance(a, np.ndarray):
        return a.shape == b.shape and bool(np.array_equal(a, b))
    return a == b


def _probe_tables(cell: str, pin: str, related: str, names: tuple[str, ...],
                  timing_type: str | None = None):
    power = names[0] in POWER_TABLES

    def probe(lib: libfile.Library):
        p = lib.cells[cell].pins[pin]
        groups = p.internal_power if power else p.timings
        out = []
        for g in groups:
            if g.related_pin != related:
                continue
            if not power and timing_type is not None and g.timing_type != timing_type:
                continue
            out.append([g.tables[n].values if n in g.tables else None for n in names])
        return out
    return probe


# ------------------------------------------------------------------ transforms
def scale_table(text: str, cell: str, pin: str, related: str, table: str, factor: float,
                timing_type: str | None = None) -> tuple[str, str]:
    """Every value of one table x ``factor`` (1.06 / 0.94 / 1.11 / 0.89: just past a limit)."""
    lib = _lib(text)
    groups = _arcs(lib, cell, pin, related, table, timing_type)
    edits = [e for g in groups for e in _map_values(text, _table(g, table), lambda x: x * factor)]
    desc = f"{cell} {related}->{pin} {table} x{factor:g}"
    new = _checked(text, _apply(text, edits),
                   _probe_tables(cell, pin, related, (table,), timing_type), desc)
    return new, desc


def double_delay(text: str, cell: str, pin: str, related: str,
                 table: str = "cell_rise") -> tuple[str, str]:
    return scale_table(text, cell, pin, related, table, 2.0)


def double_power(text: str, cell: str, pin: str, related: str,
                 table: str = "rise_power") -> tuple[str, str]:
    if table not in POWER_TABLES:
        raise LibFileError(f"damage: {table!r} is not an internal power table")
    return scale_table(text, cell, pin, related, table, 2.0)


def shift_constraint(text: str, cell: str, pin: str, related: str, timing_type: str,
                     table: str, delta_ns: float) -> tuple[str, str]:
    """Every value of a setup/hold/... constraint table + ``delta_ns`` (in the file's unit)."""
    ns = libfile.parse(text).units["ns"]
    lib = _lib(text)
    groups = _arcs(lib, cell, pin, related, table, timing_type)
    edits = [e for g in groups
             for e in _map_values(text, _table(g, table), lambda x: x + delta_ns / ns)]
    desc = f"{cell} {related}->{pin} {timing_type} {table} {delta_ns * 1e3:+g} ps"
    new = _checked(text, _apply(text, edits),
                   _probe_tables(cell, pin, related, (table,), timing_type), desc)
    return new, desc


def swap_rise_fall(text: str, cell: str, pin: str, related: str) -> tuple[str, str]:
    """cell_rise <-> cell_fall and rise_transition <-> fall_transition, in every timing group
    of the arc (a pair of which only one side exists cannot be swapped: raise)."""
    lib = _lib(text)
    groups = _arcs(lib, cell, pin, related, "cell_rise")
    edits, swapped = [], set()
    for g in groups:
        for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            ga, gb = g.children(a), g.children(b)
            if not ga and not gb:
                continue
            if not (ga and gb):
                raise LibFileError(f"line {g.line}: damage: {cell} {related}->{pin} has "
                                   f"{a if ga else b} but not {b if ga else a}: nothing to swap with")
            sa, ea, ta = _body(text, ga[0])
            sb, eb, tb = _body(text, gb[0])
            edits += [(sa, ea, tb), (sb, eb, ta)]
            swapped.add(f"{a}<->{b}")
    desc = f"{cell} {related}->{pin} {', '.join(sorted(swapped))} swapped"
    names = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    new = _checked(text, _apply(text, edits), _probe_tables(cell, pin, related, names), desc)
    return new, desc


_FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}


def flip_timing_sense(text: str, cell: str, pin: str, related: str) -> tuple[str, str]:
    """positive_unate <-> negative_unate on every timing group of the arc; non_unate has no
    opposite, so it raises."""
    lib = _lib(text)
    groups = [g for g in _pin(lib, cell, pin).children("timing")
              if _related(g, related) and g.simple("timing_sense") is not None]
    if not groups:
        raise LibFileError(f"damage: {cell} {related}->{pin} has no timing_sense")
    edits, flips = [], []
    for g in groups:
        a = g.simple("timing_sense")
        if a.value not in _FLIP:
            raise LibFileError(f"line {a.line}: damage: {cell} {related}->{pin} is {a.value}: "
                               f"no opposite sense to flip to")
        raw = text[a.start:a.end]
        edits.append((a.start, a.end, raw.replace(a.value, _FLIP[a.value])))
        flips.append(f"{a.value}->{_FLIP[a.value]}")
    desc = f"{cell} {related}->{pin} timing_sense {', '.join(flips)}"

    def probe(lib):
        return [t.timing_sense for t in lib.cells[cell].pins[pin].timings if t.related_pin == related]
    return _checked(text, _apply(text, edits), probe, desc), desc


def hold_to_setup(text: str, cell: str, pin: str, related: str) -> tuple[str, str]:
    """The hold group's constraint tables replaced by the setup group's of the same clock
    edge (hold_rising <- setup_rising; hold_falling <- setup_falling if there is no rising
    pair): the minimum-side check gets maximum-side numbers."""
    lib = _lib(text)
    timings = [g for g in _pin(lib, cell, pin).children("timing") if _related(g, related)]
    for edge in ("rising", "falling"):
        hold = [g for g in timings if g.get("timing_type") == f"hold_{edge}"]
        setup = [g for g in timings if g.get("timing_type") == f"setup_{edge}"]
        if hold and setup:
            break
    else:
        raise LibFileError(f"damage: {cell} {related}->{pin} has no hold_rising/setup_rising "
                           f"(or _falling) pair")
    if len(hold) != 1 or len(setup) != 1:
        raise LibFileError(f"damage: {cell} {related}->{pin} has {len(hold)} hold_{edge} and "
                           f"{len(setup)} setup_{edge} groups: which to use is unclear")
    edits, names = [], []
    for t in ("rise_constraint", "fall_constraint"):
        h, s = hold[0].children(t), setup[0].children(t)
        if not h:
            continue
        if not s:
            raise LibFileError(f"line {setup[0].line}: damage: setup_{edge} of {cell} "
                               f"{related}->{pin} has no {t} to copy")
        hs, he, _ = _body(text, h[0])
        edits.append((hs, he, _body(text, s[0])[2]))
        names.append(t)
    if not edits:
        raise LibFileError(f"line {hold[0].line}: damage: hold_{edge} of {cell} "
                           f"{related}->{pin} has no constraint table")
    desc = f"{cell} {related}->{pin} hold_{edge} {'/'.join(names)} <- setup_{edge} values"
    new = _checked(text, _apply(text, edits),
                   _probe_tables(cell, pin, related, tuple(names), f"hold_{edge}"), desc)
    return new, desc


def cap_unit_off(text: str) -> tuple[str, str]:
    """capacitive_load_unit (1,pf) -> (1,ff): every capacitance reads 1000x smaller."""
    lib = _lib(text)
    c = lib.complex("capacitive_load_unit")
    if c is None or len(c.args) != 2:
        raise LibFileError("damage: the library has no capacitive_load_unit (number, unit)")
    if c.args[1].strip().lower() != "pf":
        raise LibFileError(f"line {c.line}: damage: capacitive_load_unit is "
                           f"({', '.join(c.args)}), not pf")
    s, e = c.spans[1]
    raw = text[s:e]
    new = _apply(text, [(s, e, raw.replace("pf", "ff").replace("Pf", "Ff")
                         .replace("pF", "fF").replace("PF", "FF"))])
    desc = f"capacitive_load_unit ({c.args[0]},{c.args[1]}) -> ({c.args[0]},ff)"
    return _checked(text, new, lambda lib: lib.units["pf"], desc), desc


# ------------------------------------------------------------------ simple attributes
def _attr_target(lib: Group, cell: str, pin: str | None, attr: str):
    g = _cell(lib, cell) if pin is None else _pin(lib, cell, pin)
    a = g.simple(attr)
    if a is None:
        raise LibFileError(f"damage: {cell}{'' if pin is None else ' pin ' + pin} has no {attr}")
    return a


def _attr_probe(cell: str, pin: str | None, attr: str):
    def probe(lib):
        obj = lib.cells[cell] if pin is None else lib.cells[cell].pins[pin]
        return getattr(obj, attr, obj.attrs.get(attr))
    return probe


def _edit_attr(text: str, cell: str, pin: str | None, attr: str, fn, desc: str):
    a = _attr_target(_lib(text), cell, pin, attr)
    raw = text[a.start:a.end]
    new = _apply(text, [(a.start, a.end, _NUM.sub(lambda m: _fmt(fn(float(m.group()))), raw, 1))])
    return _checked(text, new, _attr_probe(cell, pin, attr), desc), desc


def scale_attr(text: str, cell: str, pin: str | None, attr: str,
               factor: float) -> tuple[str, str]:
    """A numeric simple attribute x ``factor`` (pin None: a cell attribute such as
    cell_leakage_power).  For capacitance / leakage / min pulse width just-past cases."""
    where = cell if pin is None else f"{cell} pin {pin}"
    return _edit_attr(text, cell, pin, attr, lambda x: x * factor, f"{where} {attr} x{factor:g}")


def shift_attr(text: str, cell: str, pin: str | None, attr: str,
               delta: float) -> tuple[str, str]:
    """A numeric simple attribute + ``delta`` in libfile's normalised unit (ns for pulse
    widths, pF for capacitances, pW for leakage), converted to the file's unit."""
    kind = _ATTR_KIND.get(attr)
    if kind is None:
        raise LibFileError(f"damage: shift_attr does not know the unit of {attr!r}")
    scale = libfile.parse(text).units[kind]
    where = cell if pin is None else f"{cell} pin {pin}"
    return _edit_attr(text, cell, pin, attr, lambda x: x + delta / scale,
                      f"{where} {attr} {delta:+g} {kind}")
