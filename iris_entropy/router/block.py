"""A block from a cell's hand CDL: place rows, reach pins, route channels, draw, pin.

The layout source of a cell (``cells/<name>/layout.py``) gives a :class:`BlockSpec`
(rows of instance names, strap nets and their channels, mirror pairs,
differential net pairs) and calls :func:`build_block`.
"""
from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import tech
from ..devices.common import PRECISION_M, UNIT_M
from ..errors import IrisError
from ..netlist.cdl import Instance, Subckt, flatten
from ..netlist.library import resolve
from .access import TIE_KIND, device_for, flip_use, mirror_use
from .channel import Channel, Trunk, check_nets, lane_offsets, pack_tracks, pick_channel
from .edges import edge_straps, keepout_um, outline_intruders
from .place import NoColumnError, Placed, PinSite, assign_columns, place_rows
from .rules import PITCH_UM, ROW_UNIT_UM, dims, snap
from .stack import build_stack

STRAP_PIN_UM = 2 * PITCH_UM   # length of a strap's pin shape at the left edge
IO_PIN_UM = PITCH_UM          # length of a signal pin shape at its edge (just inside the outline)
COLUMN_SLACKS = (1.4, 1.7, 2.0, 2.5, 3.0)   # block columns per pin, tried in turn
MAX_CUTS = 8     # longest line of cuts a pin or trunk may ask for (V1.b/V2.b spacing holds in a line)


@dataclass
class BlockSpec:
    """What a cell's layout source decides; the router does the rest.

    ``rows``: bottom row first, instance names left to right (every CDL device once).
    ``straps``: net -> channel index (0 = below row 0, len(rows) = above the top row).
    ``mirror_pairs``: device pairs drawn mirror-symmetric (same device, same row).
    ``diff_nets``: net pairs routed on neighbouring tracks of one channel, same layers.
    ``flipped``: devices drawn upside down (reflected about their x axis), e.g. a long
    resistor whose two ends should face the channels of the nets they carry.
    ``ties``: plain substrate ties (no CDL line) by name -> net; they may sit in rows
    like devices, and the substrate terminals of the CDL may then be on those nets.
    ``search_dirs``: folders whose ``*/*.cdl`` define subcircuits the CDL calls.
    ``pin_cuts``: device -> Via1/Via2 cuts in the line of each of its Metal1 pins (default
    2 for npn/rppd/ties, 1 for MOS).  ``trunk_cuts``: net -> Via2 cuts per column on its
    trunk (default 2 for nets carrying an emitter's current and their partners, else 1).
    """
    name: str
    cdl: Path
    rows: list[list[str]]
    straps: dict[str, int]
    mirror_pairs: list[tuple[str, str]] = field(default_factory=list)
    diff_nets: list[tuple[str, str]] = field(default_factory=list)
    flipped: list[str] = field(default_factory=list)
    ties: dict[str, str] = field(default_factory=dict)
    search_dirs: list[Path] = field(default_factory=list)
    pin_cuts: dict[str, int] = field(default_factory=dict)
    trunk_cuts: dict[str, int] = field(default_factory=dict)


@dataclass
class BlockResult:
    cell: gdstk.Cell
    library: gdstk.Library
    width_um: float
    height_um: float
    net_length_um: dict[str, dict[str, float]]   # net -> layer -> drawn centre-line length
    trunk_point_um: dict[str, tuple[float, float]] = field(default_factory=dict)  # a point on each Metal2 trunk

    @property
    def area_um2(self) -> float:
        return round(self.width_um * self.height_um, 4)

    def write(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))
        return path


class _Drawer:
    def __init__(self, cell: gdstk.Cell):
        self.cell = cell

    def rect(self, layer: str, x0, y0, x1, y1):
        ln, dt = tech.layer(layer)
        xa, xb = sorted((snap(x0, 0.001), snap(x1, 0.001)))
        ya, yb = sorted((snap(y0, 0.001), snap(y1, 0.001)))
        self.cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=ln, datatype=dt))

    def label(self, layer: str, text: str, x, y):
        ln, dt = tech.layer(layer)
        self.cell.add(gdstk.Label(text, (snap(x, 0.001), snap(y, 0.001)), layer=ln, texttype=dt))


def _pin_pos(site: PinSite, row_h: list[float]) -> float:
    """Pin height in row units: row r spans (r, r+1) between channels r and r+1."""
    return site.dev.row + 0.5 + site.via2_y_local_um / max(row_h[site.dev.row], 1e-6)


def flat_netlist(cdl: Path, name: str, search_dirs=()) -> Subckt:
    """Subcircuit ``name`` of ``cdl``, flattened; callees found across ``search_dirs``."""
    subs, _ = resolve(Path(cdl), name, [Path(d) for d in search_dirs])
    return flatten(subs, name)


def build_block(spec: BlockSpec) -> BlockResult:
    d = dims()
    sub = flat_netlist(spec.cdl, spec.name, spec.search_dirs)
    insts = {i.name: i for i in sub.instances}
    for tie, net in spec.ties.items():
        if tie in insts:
            raise IrisError(f"{spec.name}: tie name {tie!r} is also a device of {spec.cdl}")
        if net not in sub.nets():
            raise IrisError(f"{spec.name}: tie {tie} is on net {net!r}, not a net of {spec.cdl}")
        insts[tie] = Instance(tie, TIE_KIND, [net], "plain_ptap", where=f"{spec.name} tie {tie}")
    body_nets = frozenset(spec.ties.values())
    listed = [n for row in spec.rows for n in row]
    for n in listed:
        if n not in insts:
            raise IrisError(f"{spec.name}: row entry {n!r} is not a device of {spec.cdl}")
    dup = sorted({n for n in listed if listed.count(n) > 1})
    missing = sorted(set(insts) - set(listed))
    if dup or missing:
        raise IrisError(f"{spec.name}: rows must hold every device once (twice: {dup}, missing: {missing})")

    # ---- devices and placement
    right_of_pair = {b for _, b in spec.mirror_pairs}
    for n in spec.flipped:
        if n not in insts:
            raise IrisError(f"{spec.name}: flipped device {n!r} is not a device of {spec.cdl}")

    for n, k in spec.pin_cuts.items():
        if n not in insts:
            raise IrisError(f"{spec.name}: pin_cuts names {n!r}, not a device of {spec.cdl}")
        if not (isinstance(k, int) and 1 <= k <= MAX_CUTS):
            raise IrisError(f"{spec.name}: pin_cuts[{n}] = {k!r}; cuts in a line are 1..{MAX_CUTS}")
    for net, k in spec.trunk_cuts.items():
        if net not in sub.nets():
            raise IrisError(f"{spec.name}: trunk_cuts names {net!r}, not a net of {spec.cdl}")
        if not (isinstance(k, int) and 1 <= k <= MAX_CUTS):
            raise IrisError(f"{spec.name}: trunk_cuts[{net}] = {k!r}; cuts in a line are 1..{MAX_CUTS}")

    def use_of(n: str):
        use = device_for(insts[n], body_nets)
        if n in spec.pin_cuts:
            use = dataclasses.replace(use, pins=[dataclasses.replace(p, cuts=spec.pin_cuts[n])
                                                 if p.layer == "Metal1" else p for p in use.pins])
        use = flip_use(use) if n in spec.flipped else use
        return mirror_use(use) if n in right_of_pair else use

    rows = [[use_of(n) for n in row] for row in spec.rows]
    for slack in COLUMN_SLACKS:   # widen the block until every pin finds its column
        placed, width = place_rows(rows, slack)
        try:
            sites = assign_columns(placed, spec.mirror_pairs)
            break
        except NoColumnError:
            if slack == COLUMN_SLACKS[-1]:
                raise
    for s in sites:
        build_stack(s)

    # row bands (row-local y extents of devices and pin stacks)
    n_rows = len(rows)
    band = [[math.inf, -math.inf] for _ in range(n_rows)]
    for p in placed:
        _, by0, _, by1 = p.use.bbox()
        band[p.row][0] = min(band[p.row][0], by0 + p.y_local_um)
        band[p.row][1] = max(band[p.row][1], by1 + p.y_local_um)
    for s in sites:
        for _, _, y0, _, y1 in s.shapes_local:
            band[s.dev.row][0] = min(band[s.dev.row][0], y0)
            band[s.dev.row][1] = max(band[s.dev.row][1], y1)
    # row heights in whole pitches: every channel, track and strap then lies on the PITCH_UM grid from
    # the block's bottom edge, so edge pins (Metal2 trunks, Metal3 straps) of blocks placed side by side
    # either coincide or stand a pitch apart (the abutment array's DRC)
    row_h = [math.ceil((b[1] - b[0]) / PITCH_UM - 1e-9) * PITCH_UM for b in band]

    # ---- nets to channels
    net_sites: dict[str, list[PinSite]] = {}
    for s in sites:
        net_sites.setdefault(s.net, []).append(s)
    n_ch = n_rows + 1
    check_nets(net_sites, spec.straps, n_ch)
    block_pins = list(sub.pins)
    for pin in block_pins:
        if pin not in net_sites:
            raise IrisError(f"{spec.name}: block pin {pin} reaches no device pin")
    for net, ss in net_sites.items():
        if len(ss) < 2 and net not in spec.straps and net not in block_pins:
            raise IrisError(f"{spec.name}: net {net} has a single pin ({ss[0].label}) and is no block pin")
    channels = [Channel(k) for k in range(n_ch)]
    for net, k in spec.straps.items():
        channels[k].straps.append(net)
    net_channel: dict[str, int] = dict(spec.straps)
    diff_of = {a: b for a, b in spec.diff_nets} | {b: a for a, b in spec.diff_nets}
    for net, ss in sorted(net_sites.items()):
        if net in net_channel:
            continue
        pos = [_pin_pos(s, row_h) for s in ss]
        if net in diff_of and diff_of[net] in net_sites:
            pos += [_pin_pos(s, row_h) for s in net_sites[diff_of[net]]]
        net_channel[net] = pick_channel(pos, n_ch)
    for a, b in spec.diff_nets:
        if net_channel.get(a) != net_channel.get(b):
            raise IrisError(f"{spec.name}: differential nets {a}/{b} landed in different channels")

    # ---- trunks; a net carrying an emitter's current (tails, emitter degeneration, emitter
    # followers) gets a wide trunk with two Via2 cuts per column, and so does its differential partner
    wide = {s.net for s in sites if s.dev.use.inst.kind == "Q" and s.acc.pin == "E"}
    wide |= {diff_of[n] for n in wide if n in diff_of}
    pin_in = keepout_um("Metal2")
    for net, ss in net_sites.items():
        if net in spec.straps:
            continue
        cols = sorted(s.col_um for s in ss)
        x0, x1 = cols[0] - d.half_end_um, cols[-1] + d.half_end_um
        edge = ""
        if net in block_pins:   # brought to the nearer side, stopping short of the outline (router.edges)
            edge = "L" if (cols[0] + cols[-1]) / 2 <= width / 2 else "R"
            x0, x1 = (pin_in, x1) if edge == "L" else (x0, width - pin_in)
        if x1 - x0 < d.min_len_um:
            x1 = x0 + d.min_len_um
        cuts = spec.trunk_cuts.get(net, 2 if net in wide else 1)
        channels[net_channel[net]].trunks.append(Trunk(net, snap(x0), snap(x1), cols, edge, cuts=cuts))
    for ch in channels:
        pack_tracks(ch, spec.diff_nets)

    # ---- stack rows and channels bottom-up
    track_abs: dict[tuple[int, int], float] = {}
    strap_abs: dict[str, tuple[float, float]] = {}
    row_offset = [0.0] * n_rows
    y = 0.0
    ch_heights = []
    for k, ch in enumerate(channels):
        ty, sy, h = lane_offsets(ch, bottom=(k == 0))
        for i, v in ty.items():
            track_abs[(k, i)] = y + v
        for net, (a, b) in sy.items():
            strap_abs[net] = (y + a, y + b)
        ch_heights.append(h)
        y += h
        if k < n_rows:
            row_offset[k] = y - band[k][0]
            y += row_h[k]
    height = math.ceil(y / ROW_UNIT_UM - 1e-9) * ROW_UNIT_UM
    width = math.ceil(width / PITCH_UM - 1e-9) * PITCH_UM

    # ---- draw
    lib = gdstk.Library(unit=UNIT_M, precision=PRECISION_M)
    top = gdstk.Cell(spec.name)
    lib.add(top)
    known: dict[str, gdstk.Cell] = {}
    for p in placed:
        c = known.setdefault(p.use.cell.name, p.use.cell)
        if c is p.use.cell:
            lib.add(c)
            for dep in c.dependencies(True):
                if dep.name not in known:
                    known[dep.name] = dep
                    lib.add(dep)
        origin = (snap(p.x_um, 0.001), snap(p.y_local_um + row_offset[p.row], 0.001))
        # gdstk: x_reflection reflects about the x axis (y -> -y) before the rotation
        if p.use.mirrored and p.use.flipped:   # x -> -x, y -> -y
            top.add(gdstk.Reference(c, origin, rotation=math.pi))
        elif p.use.mirrored:  # reflect about y = 0, then turn by 180 deg: x -> -x
            top.add(gdstk.Reference(c, origin, rotation=math.pi, x_reflection=True))
        elif p.use.flipped:   # y -> -y
            top.add(gdstk.Reference(c, origin, x_reflection=True))
        else:
            top.add(gdstk.Reference(c, origin))
    dr = _Drawer(top)
    lengths: dict[str, dict[str, float]] = {}

    def add_len(net, layer, v):
        lengths.setdefault(net, {}).setdefault(layer, 0.0)
        lengths[net][layer] = round(lengths[net][layer] + v, 4)

    for s in sites:
        off = row_offset[s.dev.row]
        for ly, x0, y0, x1, y1 in s.shapes_local:
            dr.rect(ly, x0, y0 + off, x1, y1 + off)
    # trunks
    trunk_y: dict[str, float] = {}
    trunk_cuts: dict[str, list[float]] = {}
    trunk_pt: dict[str, tuple[float, float]] = {}
    for ch in channels:
        for t in ch.trunks:
            ty = track_abs[(ch.index, t.track)]
            trunk_y[t.net] = ty
            trunk_cuts[t.net] = [snap(ty + i * d.cut_pitch_um) for i in range(t.cuts)]
            trunk_pt[t.net] = (snap((t.x0_um + t.x1_um) / 2, 0.005), ty)
            dr.rect("Metal2", t.x0_um, ty - d.wire_um / 2, t.x1_um, trunk_cuts[t.net][-1] + d.wire_um / 2)
            add_len(t.net, "Metal2", t.x1_um - t.x0_um)
            for x in t.cols:
                for cy in trunk_cuts[t.net]:
                    dr.rect("Via2", x - d.via_um / 2, cy - d.via_um / 2, x + d.via_um / 2, cy + d.via_um / 2)
            if t.edge:
                px0 = t.x0_um if t.edge == "L" else t.x1_um - IO_PIN_UM
                dr.rect("Metal2.pin", px0, ty - d.wire_um / 2, px0 + IO_PIN_UM, ty + d.wire_um / 2)
                dr.label("Metal2.text", t.net, px0 + IO_PIN_UM / 2, ty)
                if t.edge == "R" and abs(t.x1_um - (width - pin_in)) > 1e-6:
                    raise IrisError(f"{t.net}: trunk does not reach the right edge")
    # straps: the edge lanes' nets run to the outline, every other strap stops short of it
    on_lane = edge_straps(spec.straps, n_ch - 1)
    lane_boxes = []
    for net, (a, b) in strap_abs.items():
        sx0 = 0.0 if net in on_lane else keepout_um("Metal3")
        sx1 = width - sx0
        dr.rect("Metal3", sx0, a, sx1, b)
        dr.rect("Metal3.pin", sx0, a, sx0 + STRAP_PIN_UM, b)
        dr.label("Metal3.text", net, sx0 + STRAP_PIN_UM / 2, (a + b) / 2)
        if net in on_lane:
            lane_boxes.append(("Metal3", tuple(round(snap(v, 0.001), 3) for v in (sx0, a, sx1, b))))
    # verticals, with Metal2 bridges under straps of other nets (two Via2 cuts at each end)
    hv = d.via_um / 2
    for s in sites:
        x = s.col_um
        off = row_offset[s.dev.row]
        y_pin = s.via2_y_local_um + off
        pin_lo, pin_hi = s.via2_span_local_um[0] + off, s.via2_span_local_um[1] + off
        if s.net in strap_abs:
            a, b = strap_abs[s.net]
            end_lo = end_hi = (a + b) / 2
        else:
            end_lo, end_hi = trunk_cuts[s.net][0], trunk_cuts[s.net][-1]
        lo, hi = min(pin_lo, end_lo), max(pin_hi, end_hi)
        seg_lo = lo - d.half_end_um
        crossings = sorted((sa, sb) for n, (sa, sb) in strap_abs.items()
                           if n != s.net and lo < sa and sb < hi)
        for sa, sb in crossings:
            v_lo = sa - d.wide_space_um - d.half_end_um
            v_hi = sb + d.wide_space_um + d.half_end_um
            b_lo, b_hi = v_lo - d.cut_pitch_um, v_hi + d.cut_pitch_um
            if b_lo - d.half_end_um < seg_lo - 1e-9:
                raise IrisError(f"{spec.name}: column of {s.label} meets strap at y={sa:g} too close to its start")
            dr.rect("Metal3", x - d.wire_um / 2, seg_lo, x + d.wire_um / 2, v_lo + d.half_end_um)
            add_len(s.net, "Metal3", v_lo - seg_lo - d.half_end_um)
            for vy in (b_lo, v_lo, v_hi, b_hi):
                dr.rect("Via2", x - hv, vy - hv, x + hv, vy + hv)
            dr.rect("Metal2", x - d.wire_um / 2, b_lo - d.half_end_um, x + d.wire_um / 2, b_hi + d.half_end_um)
            add_len(s.net, "Metal2", v_hi - v_lo)
            seg_lo = v_hi - d.half_end_um
        seg_hi = hi + d.half_end_um
        if seg_hi - seg_lo < d.min_len_um:
            seg_hi = seg_lo + d.min_len_um
        dr.rect("Metal3", x - d.wire_um / 2, seg_lo, x + d.wire_um / 2, seg_hi)
        add_len(s.net, "Metal3", seg_hi - seg_lo - 2 * d.half_end_um)
    # outline, and nothing but the edge lanes at its left and right sides
    dr.rect("prBoundary.boundary", 0.0, 0.0, width, height)
    intruders = outline_intruders(top, width, lane_boxes)
    if intruders:
        raise IrisError(f"{spec.name}: shapes at the outline a neighbour would touch: " + "; ".join(intruders[:4]))
    return BlockResult(top, lib, round(width, 4), round(height, 4), lengths, trunk_pt)
