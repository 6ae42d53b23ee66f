"""Automatic row plan for an HBT block from its CDL (rows, mirror pairs, differential nets).

* an npn's *level* counts collector-emitter hops from ground: level 0 has its
  emitter on a ground net, level k+1 has its emitter on a collector of level k;
  row k holds level k, the substrate ties sit in row 0, the rppd loads on top;
* devices of one row sharing an emitter net (or, for resistors, a terminal net)
  and equal parameters, two at a time, are mirror pairs (then, among the
  rest, devices sharing a collector net: emitter followers), nested outside-in
  around the row's centre, unpaired devices in the middle;
* the collectors and the bases of a mirror pair are differential net pairs;
* strap nets (ground, supply, bias) come from the caller.
"""
from __future__ import annotations

from pathlib import Path

from ..errors import IrisError
from ..netlist.cdl import Instance, flatten, read_cdl
from .block import BlockSpec


def _is_npn(i: Instance) -> bool:
    return i.kind == "Q"


def _is_tap(i: Instance) -> bool:
    return i.kind == "R" and i.model.lower() == "ptap1"


def _key(i: Instance) -> tuple:
    return (i.model.lower(), tuple(sorted(i.params.items())))


def _pairs(devs: list[Instance], net_of) -> tuple[list[tuple[str, str]], list[str]]:
    groups: dict[tuple, list[Instance]] = {}
    for d in devs:
        groups.setdefault((net_of(d), _key(d)), []).append(d)
    pairs, singles = [], []
    for members in groups.values():
        members = sorted(members, key=lambda d: d.name)
        while len(members) >= 2:
            a, b = members.pop(0), members.pop(0)
            pairs.append((a.name, b.name))
        singles += [m.name for m in members]
    return pairs, singles


def _row(pairs: list[tuple[str, str]], singles: list[str]) -> list[str]:
    left = [a for a, _ in pairs]
    right = [b for _, b in reversed(pairs)]
    return left + singles + right


def auto_spec(name: str, cdl: Path, ground: list[str], supply: list[str], bias: list[str]) -> BlockSpec:
    """A :class:`BlockSpec` for cell ``name`` of ``cdl``; strap nets given by role."""
    sub = flatten(read_cdl(cdl), name)
    nets = set(sub.nets())
    for role, names in (("ground", ground), ("supply", supply), ("bias", bias)):
        for n in names:
            if n not in nets:
                raise IrisError(f"{name}: {role} net {n!r} is not a net of {cdl}")
    npns = [i for i in sub.instances if _is_npn(i)]
    taps = [i for i in sub.instances if _is_tap(i)]
    others = [i for i in sub.instances if not _is_npn(i) and not _is_tap(i)]
    level: dict[str, int] = {q.name: 0 for q in npns if q.nets[2] in ground}
    changed = True
    while changed:
        changed = False
        for q in npns:
            if q.name in level:
                continue
            below = [level[p.name] for p in npns if p.name in level and p.nets[0] == q.nets[2]]
            if below:
                level[q.name] = max(below) + 1
                changed = True
    for q in npns:
        level.setdefault(q.name, 0)   # emitter on a resistor or a block pin: bottom row
    n_levels = max(level.values(), default=-1) + 1
    rows, mirror = [], []
    for k in range(n_levels):
        devs = [q for q in npns if level[q.name] == k]
        pairs, singles = _pairs(devs, lambda q: q.nets[2])
        more, singles = _pairs([q for q in devs if q.name in singles], lambda q: q.nets[0])
        pairs += more   # e.g. emitter followers: common collector, own emitters
        if k == 0:
            singles = [t.name for t in taps] + singles
        mirror += pairs
        rows.append(_row(pairs, singles))
    if others:
        pairs, singles = _pairs(others, lambda r: tuple(sorted(set(r.nets[:2]) & set(supply))))
        mirror += [p for p in pairs]
        rows.append(_row(pairs, singles))
    if not rows:
        raise IrisError(f"{name}: no devices in {cdl}")
    if not npns and taps:
        rows[0] = [t.name for t in taps] + rows[0]
    insts = {i.name: i for i in sub.instances}
    straps_set = set(ground) | set(supply) | set(bias)
    diff: list[tuple[str, str]] = []
    seen: set[frozenset] = set()
    for a, b in mirror:
        ia, ib = insts[a], insts[b]
        if not _is_npn(ia):
            continue
        for idx in (0, 1):
            pa, pb = ia.nets[idx], ib.nets[idx]
            key = frozenset((pa, pb))
            if pa != pb and key not in seen and not key & straps_set \
                    and not any(key & s for s in seen):
                seen.add(key)
                diff.append((pa, pb))
    straps = {n: 0 for n in ground} | {n: 0 for n in bias} | {n: len(rows) for n in supply}
    return BlockSpec(name=name, cdl=Path(cdl), rows=rows, straps=straps,
                     mirror_pairs=mirror, diff_nets=diff)


GROUND_NAMES = ("VEE", "VSS", "GND", "VGND", "AVSS")
SUPPLY_NAMES = ("VCC", "VDD", "VPWR", "AVDD")
BIAS_PREFIXES = ("VB", "VBIAS", "IB", "BIAS", "VREF", "VCS")


def strap_roles(name: str, cdl: Path) -> tuple[list[str], list[str], list[str]]:
    """(ground, supply, bias) block pins of cell ``name``, recognised by their names.

    Clear error naming the pins when no ground or no supply pin is found.
    """
    sub = flatten(read_cdl(cdl), name)
    up = {p.upper(): p for p in sub.pins}
    ground = [p for u, p in up.items() if u in GROUND_NAMES]
    supply = [p for u, p in up.items() if u in SUPPLY_NAMES]
    bias = [p for u, p in up.items() if u.startswith(BIAS_PREFIXES) and p not in ground + supply]
    if not ground or not supply:
        raise IrisError(f"{name}: cannot tell ground/supply among the pins {sub.pins} of {cdl} "
                        f"(ground one of {GROUND_NAMES}, supply one of {SUPPLY_NAMES}); "
                        f"name them in the cell's layout.py")
    return ground, supply, bias
