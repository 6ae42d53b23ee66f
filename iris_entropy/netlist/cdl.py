"""Read a CDL/SPICE netlist: ``.SUBCKT`` blocks of X/Q/R/M/C/D lines, then flatten.

Supported (what the hand CDL of our cells uses):

* ``+`` continuation lines, ``*`` comment lines, ``$`` fields (``$SUB=``, ``$[rppd]``) ignored;
* ``.SUBCKT name pins... [param=value...]`` / ``.ENDS``, ``.PININFO`` comments;
* device lines ``<letter><name> nets... model [param=value...]`` -- the model is the
  last positional word, the nets are the words between the name and the model;
* ``X`` lines instantiate a subcircuit (the last positional word).

Nets ending in ``!`` (``sub!``) are global: never renamed when flattening.
Malformed input raises :class:`CdlError` naming the file and line.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..errors import IrisError

DEVICE_LETTERS = "QRMCDX"
# fewest nets each device letter needs (R with an ideal value still has 2)
MIN_NETS = {"Q": 3, "R": 2, "M": 4, "C": 2, "D": 2, "X": 0}


class CdlError(IrisError):
    """A CDL file the reader cannot understand (message names file and line)."""


@dataclass
class Instance:
    """One device or subcircuit call.  ``params``: lower-case name -> text value."""

    name: str
    kind: str            # device letter, upper case: Q R M C D X
    nets: list[str]
    model: str
    params: dict[str, str] = field(default_factory=dict)
    where: str = ""      # 'file:line' for messages


@dataclass
class Subckt:
    name: str
    pins: list[str]
    instances: list[Instance] = field(default_factory=list)
    where: str = ""

    def instance(self, name: str) -> Instance:
        for inst in self.instances:
            if inst.name == name:
                return inst
        raise CdlError(f"subcircuit {self.name}: no instance {name!r} "
                       f"(instances: {[i.name for i in self.instances]})")

    def nets(self) -> list[str]:
        seen: dict[str, None] = dict.fromkeys(self.pins)
        for inst in self.instances:
            seen.update(dict.fromkeys(inst.nets))
        return list(seen)


def _logical_lines(text: str, src: str) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    for num, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise CdlError(f"{src}:{num}: continuation line with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((num, line))
    return out


def _split(words: list[str], where: str) -> tuple[list[str], dict[str, str]]:
    """Positional words and ``name=value`` parameters (``a = b`` spacing tolerated)."""
    joined = " ".join(words).replace(" =", "=").replace("= ", "=")
    pos: list[str] = []
    params: dict[str, str] = {}
    for w in joined.split():
        if w.startswith("$"):
            continue
        if "=" in w:
            k, _, v = w.partition("=")
            if not k or not v:
                raise CdlError(f"{where}: parameter {w!r} lacks a name or a value")
            params[k.lower()] = v
        else:
            if params:
                raise CdlError(f"{where}: positional word {w!r} after parameters")
            pos.append(w)
    return pos, params


def read_cdl(path) -> dict[str, Subckt]:
    """All subcircuits of a CDL file, by name (case kept; lookups via :func:`flatten`)."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"CDL file not found: {path}")
    src = str(path)
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    for num, line in _logical_lines(path.read_text(errors="replace"), src):
        where = f"{src}:{num}"
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            if current is not None:
                raise CdlError(f"{where}: .SUBCKT inside .SUBCKT {current.name}")
            pos, _ = _split(words[1:], where)
            if not pos:
                raise CdlError(f"{where}: .SUBCKT without a name")
            if pos[0].lower() in (n.lower() for n in subckts):
                raise CdlError(f"{where}: subcircuit {pos[0]} defined twice")
            current = Subckt(pos[0], pos[1:], where=where)
        elif head == ".ENDS":
            if current is None:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            subckts[current.name] = current
            current = None
        elif head.startswith("."):
            continue  # .PARAM, .GLOBAL, .INCLUDE ...: nothing for layout
        elif head[0] in DEVICE_LETTERS:
            if current is None:
                raise CdlError(f"{where}: device line {words[0]} outside any .SUBCKT")
            pos, params = _split(words[1:], where)
            kind = head[0]
            if len(pos) < MIN_NETS[kind] + 1:
                raise CdlError(f"{where}: {words[0]} has too few nets/model in {line!r}")
            current.instances.append(Instance(words[0], kind, pos[:-1], pos[-1], params, where))
        else:
            raise CdlError(f"{where}: cannot read line {line!r} (unknown element {words[0]!r})")
    if current is not None:
        raise CdlError(f"{src}: .SUBCKT {current.name} ({current.where}) has no .ENDS")
    return subckts


def _find(subckts: dict[str, Subckt], name: str) -> Subckt | None:
    for key, sub in subckts.items():
        if key.lower() == name.lower():
            return sub
    return None


def flatten(subckts: dict[str, Subckt], top: str) -> Subckt:
    """``top`` with every X call expanded; inner names become ``X1/Q1``, inner nets ``X1/n``."""
    root = _find(subckts, top)
    if root is None:
        raise CdlError(f"no .SUBCKT {top} (subcircuits: {sorted(subckts)})")
    flat = Subckt(root.name, list(root.pins), where=root.where)

    def expand(sub: Subckt, prefix: str, netmap: dict[str, str], stack: tuple[str, ...]):
        def net(n: str) -> str:
            if n in netmap:
                return netmap[n]
            return n if n.endswith("!") else prefix + n
        for inst in sub.instances:
            if inst.kind != "X":
                flat.instances.append(Instance(prefix + inst.name, inst.kind,
                                               [net(n) for n in inst.nets], inst.model,
                                               dict(inst.params), inst.where))
                continue
            child = _find(subckts, inst.model)
            if child is None:
                raise CdlError(f"{inst.where}: {inst.name} calls unknown subcircuit {inst.model}")
            if child.name.lower() in stack:
                raise CdlError(f"{inst.where}: recursive subcircuit {child.name}")
            if len(inst.nets) != len(child.pins):
                raise CdlError(f"{inst.where}: {inst.name} gives {len(inst.nets)} nets, "
                               f"{child.name} has {len(child.pins)} pins")
            inner = dict(zip(child.pins, (net(n) for n in inst.nets)))
            expand(child, f"{prefix}{inst.name}/", inner, stack + (child.name.lower(),))

    expand(root, "", {p: p for p in root.pins}, (root.name.lower(),))
    return flat
