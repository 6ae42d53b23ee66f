"""Subcircuits across the cells' hand CDL files, resolved by name.

A cell's CDL may call a subcircuit defined in another cell's CDL
(``irb_cml_div2_ka`` calls ``irb_cml_latch_ka``).  :func:`resolve` reads the
cell's own file, then looks every unknown ``X`` model up among
``cells/*/*.cdl`` by (case-insensitive) subcircuit name.  :func:`write_combined`
writes the top subcircuit and every one it needs, verbatim from the hand files
(dependencies first), as the one CDL file the kit LVS reads.
"""
from __future__ import annotations

from pathlib import Path

from .cdl import CdlError, Subckt, read_cdl


def _index(search_dirs: list[Path]) -> dict[str, Path]:
    """Subcircuit name (lower case) -> the CDL file defining it; a name defined twice is an error."""
    found: dict[str, Path] = {}
    for d in search_dirs:
        for path in sorted(Path(d).glob("*/*.cdl")):
            for name in read_cdl(path):
                key = name.lower()
                if key in found and found[key] != path:
                    raise CdlError(f"subcircuit {name} defined in both {found[key]} and {path}")
                found[key] = path
    return found


def resolve(cdl: Path, top: str, search_dirs: list[Path]) -> tuple[dict[str, Subckt], list[str]]:
    """All subcircuits ``top`` needs and their names in dependency order (callees first).

    ``cdl``: the cell's own file (searched first); ``search_dirs``: folders whose
    ``*/*.cdl`` files are searched for the rest.  Unknown callee -> CdlError naming
    the calling line.
    """
    own = read_cdl(cdl)
    index = None
    subs: dict[str, Subckt] = {}
    order: list[str] = []

    def get(name: str, where: str) -> Subckt:
        nonlocal index
        for k, s in list(own.items()) + list(subs.items()):
            if k.lower() == name.lower():
                return s
        if index is None:
            index = _index(search_dirs)
        path = index.get(name.lower())
        if path is None:
            raise CdlError(f"{where}: subcircuit {name} is defined neither in {cdl} nor in any "
                           f"*/*.cdl under {[str(d) for d in search_dirs]}")
        return next(s for k, s in read_cdl(path).items() if k.lower() == name.lower())

    def visit(name: str, where: str, stack: tuple[str, ...]):
        sub = get(name, where)
        if sub.name.lower() in stack:
            raise CdlError(f"{where}: recursive subcircuit {sub.name}")
        if sub.name in subs:
            return
        for inst in sub.instances:
            if inst.kind == "X":
                visit(inst.model, inst.where, stack + (sub.name.lower(),))
        subs[sub.name] = sub
        order.append(sub.name)

    visit(top, str(cdl), ())
    return subs, order


def _block_text(sub: Subckt) -> str:
    """The verbatim ``.SUBCKT`` .. ``.ENDS`` lines of ``sub`` from its file."""
    src, _, line = sub.where.rpartition(":")
    lines = Path(src).read_text(errors="replace").splitlines()
    start = int(line) - 1
    for end in range(start, len(lines)):
        if lines[end].strip().upper().startswith(".ENDS"):
            return "\n".join(lines[start:end + 1]) + "\n"
    raise CdlError(f"{sub.where}: .SUBCKT {sub.name} has no .ENDS")


def write_combined(cdl: Path, top: str, search_dirs: list[Path], out: Path) -> Path:
    """One CDL file with ``top`` and every subcircuit it calls (callees first)."""
    subs, order = resolve(cdl, top, search_dirs)
    parts = [f"* {top}: combined from the hand CDL files (written by iris_entropy.netlist.library)\n"]
    for name in order:
        parts.append(f"* from {subs[name].where.rpartition(':')[0]}\n" + _block_text(subs[name]))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("".join(parts))
    return out
