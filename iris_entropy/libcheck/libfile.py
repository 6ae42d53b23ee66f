"""The independent Liberty check's own reader of Liberty text.

Written apart from iris_entropy.rowcells.liberty / iris_entropy.blocks.liberty (nothing is
imported or copied from them), so a reading mistake there cannot hide itself here.

Two layers:

* a generic syntax layer: groups ``name (args) { ... }``, simple attributes ``a : v;``,
  complex attributes ``a (v, ...);``, backslash line continuations, ``/* comments */``,
  quoted strings.  Every node keeps its line and its character span in the text, so
  iris_entropy.libcheck.damage can edit one group and leave every other byte alone;
* typed objects (:class:`Library`, :class:`Cell`, :class:`Pin`, :class:`Timing`,
  :class:`InternalPower`, :class:`Table`) whose values are all normalised on reading:
  time in ns, capacitance in pF, internal energy in pJ, leakage in pW, voltage in V.
  ``attrs`` dicts keep the group's simple attributes RAW (file units, numbers as float,
  everything else as str), for attributes the typed fields do not cover (HBT
  ``static_supply_current_ma``, ``complementary_pin`` ...).

Bad text raises :class:`LibFileError` with the line number.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import IrisError


class LibFileError(IrisError):
    """Liberty text this reader cannot take: bad syntax, unknown unit, bad table."""


# ====================================================================== syntax layer
_TOKEN = re.compile(
    r"""
    (?P<cont>\\[ \t]*\r?\n)                 # backslash line continuation: whitespace
  | (?P<nl>\n)
  | (?P<ws>[ \t\r\f\v]+)
  | (?P<comment>/\*[\s\S]*?\*/)
  | (?P<badcomment>/\*)
  | (?P<string>"(?:[^"\\\n]|\\[\s\S])*")   # a newline inside needs a backslash
  | (?P<badstring>")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+|\\)
    """,
    re.VERBOSE,
)


@dataclass
class Tok:
    kind: str      # "word", "string" or "punct"
    text: str      # a string's content (quotes off, backslash-newlines removed)
    line: int
    start: int     # character span in the text, quotes included
    end: int


def tokenize(text: str) -> list[Tok]:
    toks: list[Tok] = []
    line = 1
    pos = 0
    n = len(text)
    while pos < n:
        m = _TOKEN.match(text, pos)
        kind = m.lastgroup
        s = m.group()
        if kind == "badcomment":
            raise LibFileError(f"line {line}: comment '/*' never closed")
        if kind == "badstring":
            raise LibFileError(f"line {line}: quoted string not closed on its line")
        if kind == "string":
            content = re.sub(r"\\[ \t]*\r?\n", "", s[1:-1])
            toks.append(Tok("string", content, line, pos, m.end()))
        elif kind in ("punct", "word"):
            toks.append(Tok(kind, s, line, pos, m.end()))
        line += s.count("\n")
        pos = m.end()
    return toks


@dataclass
class Simple:
    """``name : value ;`` -- value is a string's content or the words joined by spaces."""
    name: str
    value: str
    line: int
    start: int     # span of the value tokens (a string's quotes included)
    end: int


@dataclass
class Complex:
    """``name (arg, arg, ...) ;`` -- each arg with its span (quotes included)."""
    name: str
    args: list[str]
    spans: list[tuple[int, int]]
    line: int
    start: int     # span from the name to ')'
    end: int


@dataclass
class Group:
    """``name (args) { ... }``; ``start``..``end`` spans the name to the closing brace."""
    name: str
    args: list[str]
    line: int
    start: int
    end: int = -1
    head_end: int = -1     # just after the '{'
    simples: list[Simple] = field(default_factory=list)
    complexes: list[Complex] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)

    def simple(self, name: str) -> Simple | None:
        """The last ``name : ...`` of this group (a later one overrides)."""
        hit = None
        for a in self.simples:
            if a.name == name:
                hit = a
        return hit

    def get(self, name: str) -> str | None:
        a = self.simple(name)
        return None if a is None else a.value

    def complex(self, name: str) -> Complex | None:
        hit = None
        for a in self.complexes:
            if a.name == name:
                hit = a
        return hit

    def children(self, name: str) -> list["Group"]:
        return [g for g in self.groups if g.name == name]

    @property
    def title(self) -> str:
        return f"{self.name} ({', '.join(self.args)})"


class _Parser:
    def __init__(self, toks: list[Tok]):
        self.toks = toks
        self.i = 0

    def peek(self) -> Tok | None:
        return self.toks[self.i] if self.i < len(self.toks) else None

    def last_line(self) -> int:
        return self.toks[-1].line if self.toks else 1

    def next(self, what: str) -> Tok:
        t = self.peek()
        if t is None:
            raise LibFileError(f"line {self.last_line()}: text ends where {what} was expected")
        self.i += 1
        return t

    def statements(self, into: Group, top: bool) -> None:
        while True:
            t = self.peek()
            if t is None:
                if top:
                    return
                raise LibFileError(f"line {into.line}: group '{into.title}' opened here is never "
                                   f"closed (unbalanced braces)")
            if t.kind == "punct" and t.text == "}":
                if top:
                    raise LibFileError(f"line {t.line}: '}}' with no open group (unbalanced braces)")
                self.i += 1
                into.end = t.end
                return
            if t.kind == "punct" and t.text == ";":    # a stray ';' is harmless
                self.i += 1
                continue
            self.statement(into)

    def statement(self, into: Group) -> None:
        name = self.next("a name")
        if name.kind != "word":
            raise LibFileError(f"line {name.line}: expected a group or attribute name, "
                               f"found {name.text!r}")
        sep = self.next(f"':' or '(' after {name.text!r}")
        if sep.kind == "punct" and sep.text == ":":
            self.simple_attr(name, into)
        elif sep.kind == "punct" and sep.text == "(":
            self.group_or_complex(name, into)
        else:
            raise LibFileError(f"line {name.line}: expected ':' or '(' after {name.text!r}, "
                               f"found {sep.text!r}")

    def simple_attr(self, name: Tok, into: Group) -> None:
        vals: list[Tok] = []
        while True:
            t = self.peek()
            if t is None:
                break
            if t.kind == "punct" and t.text == ";":
                self.i += 1
                break
            # a missing ';' ends the attribute at its line's end, or at a '}'
            if vals and t.line != vals[-1].line:
                break
            if t.kind == "punct" and t.text in "{}()":
                if t.text == "}" and vals:
                    break
                raise LibFileError(f"line {t.line}: unexpected {t.text!r} in attribute "
                                   f"{name.text!r}")
            vals.append(t)
            self.i += 1
        if not vals:
            raise LibFileError(f"line {name.line}: attribute {name.text!r} has no value")
        value = vals[0].text if len(vals) == 1 else " ".join(v.text for v in vals)
        into.simples.append(Simple(name.text, value, name.line, vals[0].start, vals[-1].end))

    def group_or_complex(self, name: Tok, into: Group) -> None:
        args: list[str] = []
        spans: list[tuple[int, int]] = []
        cur: list[Tok] = []

        def close_arg() -> None:
            if cur:
                args.append(cur[0].text if len(cur) == 1 else " ".join(c.text for c in cur))
                spans.append((cur[0].start, cur[-1].end))
            cur.clear()

        while True:
            t = self.next(f"')' closing {name.text!r}")
            if t.kind == "punct" and t.text == ")":
                close_arg()
                break
            if t.kind == "punct" and t.text == ",":
                close_arg()
                continue
            if t.kind == "punct":
                raise LibFileError(f"line {t.line}: unexpected {t.text!r} in the arguments of "
                                   f"{name.text!r}")
            cur.append(t)
        close = t
        after = self.peek()
        if after is not None and after.kind == "punct" and after.text == "{":
            self.i += 1
            g = Group(name.text, args, name.line, name.start, head_end=after.end)
            self.statements(g, top=False)
            into.groups.append(g)
            return
        if after is not None and after.kind == "punct" and after.text == ";":
            self.i += 1
        into.complexes.append(Complex(name.text, args, spans, name.line, name.start, close.end))


def parse_groups(text: str) -> Group:
    """The syntax tree: a root group (name ``""``) holding the file's top-level statements."""
    toks = tokenize(text)
    root = Group("", [], 1, 0, end=len(text), head_end=0)
    _Parser(toks).statements(root, top=True)
    return root


# ====================================================================== units
_TIME_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
_CAP_PF = {"nf": 1e3, "pf": 1.0, "ff": 1e-3}
_POWER_PW = {"w": 1e12, "mw": 1e9, "uw": 1e6, "nw": 1e3, "pw": 1.0, "fw": 1e-3}
_VOLT_V = {"kv": 1e3, "v": 1.0, "mv": 1e-3}
_CURRENT_MA = {"a": 1e3, "ma": 1.0, "ua": 1e-3, "na": 1e-6}
_UNIT = re.compile(r"^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)?\s*([A-Za-z]+)\s*$")


def _unit(attr: str, raw: str, table: dict[str, float], line: int) -> float:
    m = _UNIT.match(raw)
    if not m or m.group(2).lower() not in table:
        raise LibFileError(f"line {line}: unknown {attr} {raw!r}")
    return float(m.group(1) or 1.0) * table[m.group(2).lower()]


class _Units:
    """Factors from the file's units to ns, pF, pW, V, pJ.  time and voltage default to
    Liberty's documented 1ns / 1V; capacitance and leakage have no default, so a value
    needing one raises instead of being guessed."""

    def __init__(self, lib: Group):
        self.raw: dict = {}
        self.ns = 1.0
        self.v = 1.0
        self.pf: float | None = None
        self.pw: float | None = None
        self.ma: float | None = None
        for attr, table, slot in (("time_unit", _TIME_NS, "ns"), ("voltage_unit", _VOLT_V, "v"),
                                  ("leakage_power_unit", _POWER_PW, "pw"),
                                  ("current_unit", _CURRENT_MA, "ma")):
            a = lib.simple(attr)
            if a is not None:
                self.raw[attr] = a.value
                setattr(self, slot, _unit(attr, a.value, table, a.line))
        c = lib.complex("capacitive_load_unit")
        if c is not None:
            self.raw["capacitive_load_unit"] = ",".join(c.args)
            if len(c.args) != 2:
                raise LibFileError(f"line {c.line}: capacitive_load_unit needs (number, unit), "
                                   f"found ({', '.join(c.args)})")
            try:
                num = float(c.args[0])
            except ValueError:
                raise LibFileError(f"line {c.line}: unknown capacitive_load_unit "
                                   f"({', '.join(c.args)})") from None
            unit = c.args[1].strip().lower()
            if unit not in _CAP_PF:
                raise LibFileError(f"line {c.line}: unknown capacitive_load_unit "
                                   f"({', '.join(c.args)})")
            self.pf = num * _CAP_PF[unit]

    def cap(self, line: int) -> float:
        if self.pf is None:
            raise LibFileError(f"line {line}: a capacitance but the library has no "
                               f"capacitive_load_unit")
        return self.pf

    def leak(self, line: int) -> float:
        if self.pw is None:
            raise LibFileError(f"line {line}: a leakage power but the library has no "
                               f"leakage_power_unit")
        return self.pw

    def energy(self, line: int) -> float:
        # Liberty internal power is energy in capacitive_load_unit x voltage_unit^2
        # (1 pF x (1 V)^2 = 1 pJ).
        return self.cap(line) * self.v * self.v

    def as_dict(self) -> dict:
        d = dict(self.raw)
        d.update(ns=self.ns, pf=self.pf, pw=self.pw, v=self.v, ma=self.ma,
                 pj=None if self.pf is None else self.pf * self.v * self.v)
        return d


# ====================================================================== typed objects
_REL = 1e-9


def _on_grid(x: float, grid: tuple[float, ...]) -> int | None:
    for k, g in enumerate(grid):
        if x == g or abs(x - g) <= _REL * max(abs(x), abs(g)):
            return k
    return None


@dataclass
class Table:
    """A lookup table, normalised: index_1 the input transition (ns), index_2 the output
    load (pF) for delay/power tables (a table stored load-first is transposed on reading);
    constraint tables keep their file order (both indices ns).  A 1-D table has
    ``index_2 == ()`` (values one column); a scalar has both empty and shape (1, 1)."""

    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: np.ndarray

    def at(self, slew_ns: float | None, load_pf: float | None) -> float:
        """The value at an exact grid point (no interpolation: the check compares points)."""
        i = j = 0
        if self.index_1:
            i = _on_grid(slew_ns, self.index_1) if slew_ns is not None else None
            if i is None:
                raise LibFileError(f"table point ({slew_ns} ns, {load_pf} pF): {slew_ns} is not "
                                   f"on index_1 {list(self.index_1)}")
        if self.index_2:
            j = _on_grid(load_pf, self.index_2) if load_pf is not None else None
            if j is None:
                raise LibFileError(f"table point ({slew_ns} ns, {load_pf} pF): {load_pf} is not "
                                   f"on index_2 {list(self.index_2)}")
        return float(self.values[i, j])


@dataclass
class Timing:
    related_pin: str
    timing_sense: str | None
    timing_type: str | None
    when: str | None
    tables: dict[str, Table]


@dataclass
class InternalPower:
    related_pin: str | None
    when: str | None
    tables: dict[str, Table]


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None
    max_capacitance: float | None
    clock: bool
    min_pulse_width_high: float | None
    min_pulse_width_low: float | None
    function: str | None
    timings: list[Timing]
    internal_power: list[InternalPower]
    attrs: dict


@dataclass
class Cell:
    name: str
    area: float | None
    cell_leakage_power: float | None
    leakage_power: list[tuple[str | None, float]]
    pins: dict[str, Pin]
    attrs: dict


@dataclass
class Library:
    name: str
    nom_temperature: float | None
    nom_voltage: float | None
    units: dict
    cells: dict[str, Cell]
    attrs: dict


# ====================================================================== reading
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
_TIME_VARS = {"input_net_transition", "input_transition_time", "constrained_pin_transition",
              "related_pin_transition"}
_CAP_VARS = {"total_output_net_capacitance", "related_out_total_output_net_capacitance",
             "equal_or_opposite_output_net_capacitance"}


def _num(raw: str, what: str, line: int) -> float:
    try:
        v = float(raw)
    except ValueError:
        raise LibFileError(f"line {line}: {what} is not a number: {raw!r}") from None
    if not math.isfinite(v):
        raise LibFileError(f"line {line}: {what} is not finite: {raw!r}")
    return v


def _floats(c: Complex, what: str) -> list[list[float]]:
    """Each argument of a complex attribute as a list of numbers ("0.1, 0.2" -> [0.1, 0.2])."""
    rows = []
    for a in c.args:
        parts = [p for p in re.split(r"[,\s]+", a.strip()) if p]
        rows.append([_num(p, what, c.line) for p in parts])
    return rows


def _raw(value: str):
    """An attrs value: a float when it reads as one, else the string."""
    try:
        return float(value)
    except ValueError:
        return value


def _attrs(g: Group) -> dict:
    return {a.name: _raw(a.value) for a in g.simples}


class _Reader:
    def __init__(self, lib: Group):
        self.lib = lib
        self.u = _Units(lib)
        self.templates: dict[str, Group] = {}
        for kind in TEMPLATE_GROUPS:
            for t in lib.children(kind):
                if t.args:
                    self.templates[t.args[0]] = t

    # -------------------------------------------------- scalars
    def opt(self, g: Group, name: str, scale=None) -> float | None:
        a = g.simple(name)
        if a is None:
            return None
        v = _num(a.value, f"{name}", a.line)
        return v if scale is None else v * scale(a.line)

    # -------------------------------------------------- tables
    def table(self, t: Group, where: str, value_kind: str) -> Table:
        """``value_kind``: "time" (timing groups) or "energy" (internal_power)."""
        tmpl_name = t.args[0] if t.args else None
        tmpl = None
        if tmpl_name and tmpl_name != "scalar":
            tmpl = self.templates.get(tmpl_name)
            if tmpl is None:
                raise LibFileError(f"line {t.line}: {where} {t.name} uses template "
                                   f"{tmpl_name!r}, which the library does not define")
        idx: list[tuple[float, ...]] = []
        var: list[str | None] = []
        for k in (1, 2, 3):
            own = t.complex(f"index_{k}")
            src = own if own is not None else (tmpl.complex(f"index_{k}") if tmpl else None)
            if src is None:
                break
            if k == 3:
                raise LibFileError(f"line {src.line}: {where} {t.name}: 3-D tables are not read")
            vals = [x for row in _floats(src, f"{where} {t.name} index_{k}") for x in row]
            idx.append(tuple(vals))
            var.append(tmpl.get(f"variable_{k}") if tmpl else None)
        vc = t.complex("values")
        if vc is None:
            raise LibFileError(f"line {t.line}: {where} {t.name} has no values")
        rows = _floats(vc, f"{where} {t.name} values")
        n1 = len(idx[0]) if idx else 1
        n2 = len(idx[1]) if len(idx) > 1 else 1
        flat = [x for r in rows for x in r]
        if len(idx) == 2:
            ok = len(rows) == n1 and all(len(r) == n2 for r in rows)
        else:   # scalar or 1-D: one string of n1 numbers (or n1 strings of one)
            ok = len(flat) == n1
        if not ok:
            shape = "x".join(str(len(i)) for i in idx) or "scalar"
            raise LibFileError(f"line {vc.line}: {where} {t.name}: values "
                               f"({len(rows)} row(s) of {[len(r) for r in rows]}) do not match "
                               f"its index sizes ({shape})")
        values = np.array(flat, dtype=float).reshape(n1, n2)
        # units of each index, from the template's variables (position when there are none)
        kinds = []
        for k, v in enumerate(var):
            if v is None:
                kinds.append("time" if k == 0 or t.name.endswith("_constraint") else "cap")
            elif v in _TIME_VARS:
                kinds.append("time")
            elif v in _CAP_VARS:
                kinds.append("cap")
            else:
                raise LibFileError(f"line {t.line}: {where} {t.name}: template {tmpl_name!r} "
                                   f"variable {v!r} is not read")
        scale = {"time": self.u.ns, "cap": self.u.cap(t.line) if "cap" in kinds else None}
        scaled = [tuple(x * scale[kd] for x in i) for i, kd in zip(idx, kinds)]
        vscale = self.u.ns if value_kind == "time" else self.u.energy(t.line)
        values = values * vscale
        i1 = scaled[0] if scaled else ()
        i2 = scaled[1] if len(scaled) > 1 else ()
        if len(kinds) == 2 and kinds == ["cap", "time"]:
            i1, i2, values = i2, i1, values.T.copy()      # slew first, load second
        elif len(kinds) == 1 and kinds == ["cap"]:
            i1, i2, values = (), i1, values.T.copy()     # a load-only 1-D table: one row
        return Table(i1, i2, values)

    def tables(self, g: Group, where: str, value_kind: str) -> dict[str, Table]:
        out = {}
        for t in g.groups:
            if t.complex("values") is not None or t.name in (
                    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
                    "rise_constraint", "fall_constraint", "rise_power", "fall_power", "power"):
                if t.name in out:
                    raise LibFileError(f"line {t.line}: {where} has two {t.name} tables")
                out[t.name] = self.table(t, where, value_kind)
        return out

    # -------------------------------------------------- pins and cells
    def pin(self, g: Group, name: str, cell: str) -> Pin:
        where = f"cell {cell} pin {name}"
        d = g.simple("direction")
        if d is None:
            raise LibFileError(f"line {g.line}: {where} has no direction")
        timings: list[Timing] = []
        for t in g.children("timing"):
            rel = t.get("related_pin")
            if rel is None:
                raise LibFileError(f"line {t.line}: {where}: timing group without related_pin")
            tabs = self.tables(t, f"{where} timing (related_pin {rel})", "time")
            for r in rel.split():      # related_pin : "A B" is one arc from each
                timings.append(Timing(r, t.get("timing_sense"), t.get("timing_type"),
                                      t.get("when"), tabs))
        powers: list[InternalPower] = []
        for p in g.children("internal_power"):
            rel = p.get("related_pin")
            tabs = self.tables(p, f"{where} internal_power (related_pin {rel})", "energy")
            for r in (rel.split() if rel else [None]):
                powers.append(InternalPower(r, p.get("when"), tabs))
        clock = (g.get("clock") or "false").strip().lower()
        if clock not in ("true", "false"):
            raise LibFileError(f"line {g.simple('clock').line}: {where} clock is {clock!r}, "
                               f"not true/false")
        return Pin(
            name=name, direction=d.value,
            capacitance=self.opt(g, "capacitance", self.u.cap),
            max_capacitance=self.opt(g, "max_capacitance", self.u.cap),
            clock=clock == "true",
            min_pulse_width_high=self.opt(g, "min_pulse_width_high", lambda _l: self.u.ns),
            min_pulse_width_low=self.opt(g, "min_pulse_width_low", lambda _l: self.u.ns),
            function=g.get("function"), timings=timings, internal_power=powers,
            attrs=_attrs(g))

    def cell(self, g: Group) -> Cell:
        name = g.args[0] if g.args else ""
        if not name:
            raise LibFileError(f"line {g.line}: cell group without a name")
        pins: dict[str, Pin] = {}
        for p in g.children("pin"):
            if not p.args:
                raise LibFileError(f"line {p.line}: cell {name}: pin group without a name")
            for pn in p.args:     # pin (A, B) { ... } describes each
                if pn in pins:
                    raise LibFileError(f"line {p.line}: cell {name} has pin {pn} twice")
                pins[pn] = self.pin(p, pn, name)
        leaks = []
        for lp in g.children("leakage_power"):
            v = lp.simple("value")
            if v is None:
                raise LibFileError(f"line {lp.line}: cell {name}: leakage_power without value")
            leaks.append((lp.get("when"), _num(v.value, "leakage_power value", v.line)
                          * self.u.leak(v.line)))
        attrs = _attrs(g)
        for kind in ("ff", "latch", "statetable"):   # the state element, for who needs it
            for s in g.children(kind):
                attrs[kind] = {"args": list(s.args), **_attrs(s)}
        return Cell(name, self.opt(g, "area"), self.opt(g, "cell_leakage_power", self.u.leak),
                    leaks, pins, attrs)

    def library(self) -> Library:
        cells: dict[str, Cell] = {}
        for c in self.lib.children("cell"):
            cell = self.cell(c)
            if cell.name in cells:
                raise LibFileError(f"line {c.line}: cell {cell.name} defined twice")
            cells[cell.name] = cell
        attrs = _attrs(self.lib)
        attrs["define"] = [list(c.args) for c in self.lib.complexes if c.name == "define"]
        nom_v = self.opt(self.lib, "nom_voltage")
        return Library(self.lib.args[0] if self.lib.args else "",
                       self.opt(self.lib, "nom_temperature"),
                       None if nom_v is None else nom_v * self.u.v,
                       self.u.as_dict(), cells, attrs)


def library_group(root: Group) -> Group:
    libs = root.children("library")
    if len(libs) != 1:
        raise LibFileError(f"line 1: expected one library group, found {len(libs)}")
    return libs[0]


def parse(text: str, source: str | None = None) -> Library:
    """Read Liberty text; ``source`` (a file name) prefixes error messages."""
    try:
        return _Reader(library_group(parse_groups(text))).library()
    except LibFileError as e:
        if source is None:
            raise
        raise LibFileError(f"{source}: {e}") from None


def read(path) -> Library:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise LibFileError(f"{p}: cannot read Liberty file ({e.strerror})") from None
    return parse(text, source=str(p))
