"""Automatic row plan for an HBT block from its CDL (rows, mirror pairs, differential nets).

* an npn's *level* counts collector-emitter hops from ground: level 0 has its
  emitter on a ground net or on a net no npn collector drives, level k+1 has its emitter on a collector of level k;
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
from ..netlist.cdl import Instance
from .block import BlockSpec, flat_netlist

TIE_EVERY = 4     # devices between two plain substrate ties in an npn row (LU.b: 20 um reach)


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


def body_nets(insts: list[Instance]) -> set[str]:
    """Non-global nets on substrate terminals (npn13G2 4th, rppd 3rd net)."""
    out = set()
    for i in insts:
        n = None
        if i.kind == "Q" and len(i.nets) > 3:
            n = i.nets[3]
        elif i.kind == "R" and i.model.lower() == "rppd" and len(i.nets) > 2:
            n = i.nets[2]
        if n is not None and not n.endswith("!"):
            out.add(n)
    return out


def _with_ties(row: list[str], prefix: str) -> tuple[list[str], list[str]]:
    """The row with a plain tie at both ends and between groups of TIE_EVERY devices."""
    out, ties = [], []
    groups = [row[i:i + TIE_EVERY] for i in range(0, len(row), TIE_EVERY)] or [[]]
    for g in groups:
        ties.append(f"{prefix}{len(ties)}")
        out += [ties[-1]] + g
    ties.append(f"{prefix}{len(ties)}")
    out.append(ties[-1])
    return out, ties


def auto_spec(name: str, cdl: Path, ground: list[str], supply: list[str], bias: list[str],
              search_dirs=()) -> BlockSpec:
    """A :class:`BlockSpec` for cell ``name`` of ``cdl``; strap nets given by role.

    Substrate terminals on a non-global net (the kit stdcell convention: bodies on
    VSS, no ptap1 line) get plain P+ ties on that net, which must be a ground net,
    in every npn row.
    """
    sub = flat_netlist(cdl, name, search_dirs)
    nets = set(sub.nets())
    for role, names in (("ground", ground), ("supply", supply), ("bias", bias)):
        for n in names:
            if n not in nets:
                raise IrisError(f"{name}: {role} net {n!r} is not a net of {cdl}")
    npns = [i for i in sub.instances if _is_npn(i)]
    taps = [i for i in sub.instances if _is_tap(i)]
    others = [i for i in sub.instances if not _is_npn(i) and not _is_tap(i)]
    # level 0: emitter on ground or on a net no npn collector drives (a tail's
    # degeneration resistor, an emitter follower's load)
    collectors = {q.nets[0] for q in npns}
    level: dict[str, int] = {q.name: 0 for q in npns
                             if q.nets[2] in ground or q.nets[2] not in collectors}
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
    res = [i for i in others if i.kind != "M"]
    if res:
        pairs, singles = _pairs(res, lambda r: tuple(sorted(set(r.nets[:2]) & set(supply))))
        mirror += [p for p in pairs]
        rows.append(_row(pairs, singles))
    for mos_model in ("sg13_lv_nmos", "sg13_lv_pmos"):   # MOS rows on top, nmos first
        mos = [i for i in others if i.kind == "M" and i.model.lower() == mos_model]
        if mos:
            pairs, singles = _pairs(mos, lambda m: m.nets[2])   # common source
            mirror += pairs
            rows.append(_row(pairs, singles))
    if not rows:
        raise IrisError(f"{name}: no devices in {cdl}")
    if not npns and taps:
        rows[0] = [t.name for t in taps] + rows[0]
    bodies = body_nets(sub.instances)
    ties: dict[str, str] = {}
    if bodies:
        if len(bodies) > 1 or not bodies <= set(ground):
            raise IrisError(f"{name}: substrate terminals are on {sorted(bodies)}; plain ties need "
                            f"them all on one ground net (ground nets: {ground})")
        tie_net = next(iter(bodies))
        for k in range(max(n_levels, 1)):
            rows[k], names = _with_ties(rows[k], f"TIE{k}_")
            ties.update(dict.fromkeys(names, tie_net))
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
    # bottom channel, bottom up: bias, then ground next to row 0.  Ground columns then reach
    # their strap without crossing another (a Metal2 bridge under a strap puts two pairs of
    # Via2 cuts in series with every tail's degeneration); bias columns carry base current
    # only and cross the ground strap instead.  Every block has the same order, so blocks
    # abutted side by side join their straps net to net.
    straps = {n: 0 for n in bias} | {n: 0 for n in ground} | {n: len(rows) for n in supply}
    return BlockSpec(name=name, cdl=Path(cdl), rows=rows, straps=straps,
                     mirror_pairs=mirror, diff_nets=diff, ties=ties,
                     search_dirs=[Path(d) for d in search_dirs])


GROUND_NAMES = ("VEE", "VSS", "GND", "VGND", "AVSS")
SUPPLY_NAMES = ("VCC", "VDD", "VPWR", "AVDD")
BIAS_PREFIXES = ("VB", "VBIAS", "IB", "BIAS", "VREF", "VCS")


def strap_roles(name: str, cdl: Path, search_dirs=()) -> tuple[list[str], list[str], list[str]]:
    """(ground, supply, bias) block pins of cell ``name``, recognised by their names.

    Clear error naming the pins when no ground or no supply pin is found.
    """
    sub = flat_netlist(cdl, name, search_dirs)
    up = {p.upper(): p for p in sub.pins}
    ground = [p for u, p in up.items() if u in GROUND_NAMES]
    supply = [p for u, p in up.items() if u in SUPPLY_NAMES]
    bias = [p for u, p in up.items() if u.startswith(BIAS_PREFIXES) and p not in ground + supply]
    if not ground or not supply:
        raise IrisError(f"{name}: cannot tell ground/supply among the pins {sub.pins} of {cdl} "
                        f"(ground one of {GROUND_NAMES}, supply one of {SUPPLY_NAMES}); "
                        f"name them in the cell's layout.py")
    return ground, supply, bias


def set_row(spec: BlockSpec, k: int, names: list[str]) -> BlockSpec:
    """A cell's own placement decision: row ``k`` becomes ``names`` (left to right), and
    those devices leave whatever row the automatic plan had put them in.  Every name
    must be a row entry of ``spec`` (a device or a tie) or a tie the caller added to
    ``spec.ties``; rows left empty go."""
    listed = {n for row in spec.rows for n in row} | set(spec.ties)
    unknown = [n for n in names if n not in listed]
    if unknown:
        raise IrisError(f"{spec.name}: set_row({k}): {unknown} are not row entries of the plan")
    if not 0 <= k < len(spec.rows):
        raise IrisError(f"{spec.name}: set_row({k}): the plan has rows 0..{len(spec.rows) - 1}")
    moved = set(names)
    spec.rows = [list(names) if i == k else [n for n in row if n not in moved]
                 for i, row in enumerate(spec.rows)]
    spec.rows = [row for row in spec.rows if row]
    return spec


def tail_resistors(spec: BlockSpec) -> dict[str, str]:
    """Degeneration resistor -> its tail npn in ``spec``'s CDL: an rppd from a ground net
    to the emitter of an npn whose base is on a bias net (a tail mirror fed by irb_bias)."""
    ground, _, bias = strap_roles(spec.name, spec.cdl, spec.search_dirs)
    sub = flat_netlist(spec.cdl, spec.name, spec.search_dirs)
    res = [i for i in sub.instances if i.kind == "R" and i.model.lower() == "rppd"]
    out: dict[str, str] = {}
    for q in (i for i in sub.instances if _is_npn(i)):
        if q.nets[1] not in bias or q.nets[2] in ground:
            continue
        for r in res:
            ends = set(r.nets[:2])
            if q.nets[2] in ends and ends & set(ground) and r.name not in out:
                out[r.name] = q.name
                break
    return out


def short_tail_path(spec: BlockSpec, cuts: int = 4, beside: bool = True, turn: bool = True) -> BlockSpec:
    """A cell's layout decision for the path its tail currents take (tail emitter ->
    degeneration rppd -> ground strap), every ohm of which adds to the 235 ohm
    degeneration and takes tail current away (reports/hbt_rc_margin.md):

    * ``beside``: each degeneration resistor leaves the resistor row for row 0, next to
      its tail npn, on the side away from the row's centre (mirrored tails get mirrored
      resistors) -- no Metal3 column the height of the block on the emitter net or the
      resistor's ground end;
    * ``turn``: a resistor in row 0 whose ground end is its top end is drawn upside down,
      ground end facing the strap below;
    * ``cuts``: the resistors' Metal1 pins and the tail emitter nets' trunks get lines of
      that many Via1/Via2 cuts (9 ohm each).
    """
    ground, _, bias = strap_roles(spec.name, spec.cdl, spec.search_dirs)
    sub = flat_netlist(spec.cdl, spec.name, spec.search_dirs)
    insts = {i.name: i for i in sub.instances}
    tails = tail_resistors(spec)
    if not tails:
        raise IrisError(f"{spec.name}: no tail degeneration resistor (rppd from ground to the emitter of "
                        f"an npn on {bias}) to shorten the path of")
    if beside:
        row0 = [n for n in spec.rows[0] if n not in tails]
        centre = (len(row0) - 1) / 2
        for r, q in sorted(tails.items()):
            if q not in row0:
                raise IrisError(f"{spec.name}: tail {q} of {r} is not in row 0")
            i = row0.index(q)
            row0.insert(i if i < centre else i + 1, r)
        spec = set_row(spec, 0, row0)
        n = len(row0)
        spec.mirror_pairs = [(a, b) for a, b in spec.mirror_pairs if not ({a, b} & set(tails))
                             or (a in row0 and b in row0 and row0.index(a) == n - 1 - row0.index(b))]
    # an rppd's first terminal is drawn at its bottom: turn the ones whose ground end is
    # on top so that end faces the ground strap in the channel below row 0
    if turn:
        up = [r for r in tails if insts[r].nets[1] in ground and r in spec.rows[0]]
        spec.flipped = list(spec.flipped) + [r for r in up if r not in spec.flipped]
    spec.pin_cuts = dict(spec.pin_cuts, **dict.fromkeys(tails, cuts))
    spec.trunk_cuts = dict(spec.trunk_cuts, **{insts[q].nets[2]: cuts for q in tails.values()})
    return spec
