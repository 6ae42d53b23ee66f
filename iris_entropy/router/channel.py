"""Channels between device rows: which channel each net uses, and its track.

Channel k lies below row k (channel 0 at the block bottom, channel R above the
top row).  A net's trunk is one Metal2 track in one channel (the one nearest
its pins); a strap net (supply, ground, bias) is a Metal3 strap across the
whole block in the channel the cell's layout names.  Tracks are packed by the
left-edge algorithm; a differential net pair shares one track when its two
trunks do not overlap (mirrored pins then give equal lengths), else takes two
neighbouring tracks.  A *wide* trunk (a net that carries an emitter's current)
is two cuts tall: its Metal2 covers its own track and reaches into the track
above, which stays empty, and each column lands on it with two Via2 cuts.  A
trunk may ask for more cuts (a tail's emitter net): it then covers as many
tracks above its own as its line of cuts needs, all kept empty, and has them
to itself.
"""
from __future__ import annotations

import math

from dataclasses import dataclass, field

from ..errors import IrisError
from .rules import PITCH_UM, dims


@dataclass
class Trunk:
    net: str
    x0_um: float       # Metal2 extent
    x1_um: float
    cols: list[float]
    edge: str = ""     # 'L' / 'R' when the net is a block pin brought to that edge
    track: int = -1
    cuts: int = 1       # Via2 cuts per column, in a line up from the track; 2+ = a wide trunk

    @property
    def wide(self) -> bool:
        return self.cuts >= 2

    def tracks_above(self) -> int:
        """Tracks above its own that its line of cuts covers (kept empty)."""
        if self.cuts < 2:
            return 0
        return math.ceil((self.cuts - 1) * dims().cut_pitch_um / PITCH_UM - 1e-9)


@dataclass
class Channel:
    index: int
    trunks: list[Trunk] = field(default_factory=list)
    straps: list[str] = field(default_factory=list)
    n_tracks: int = 0
    lanes: list = field(default_factory=list)   # ('track', i) / ('strap', net), bottom-up


def pick_channel(pin_pos: list[float], n_channels: int) -> int:
    """Channel with the least summed distance to the pins (positions in row units)."""
    costs = [sum(abs(k - p) for p in pin_pos) for k in range(n_channels)]
    return min(range(n_channels), key=lambda k: (costs[k], k))


def pack_tracks(ch: Channel, diff_nets: list[tuple[str, str]]) -> None:
    """Left-edge packing; differential pairs first (one shared or two neighbouring tracks).

    A wide trunk goes only on a *wide* track, whose upper neighbour is reserved (empty);
    a narrow trunk may go on any unreserved track.  The two nets of a differential pair
    are both wide or both narrow (the block makes them so)."""
    d = dims()
    gap = d.space_um + 0.03   # metal-to-metal on a track, with margin
    tracks: list[list[Trunk]] = []
    wide_track: list[bool] = []
    reserved: set[int] = set()
    by_net = {t.net: t for t in ch.trunks}
    placed: set[str] = set()

    def new_track(ts: list[Trunk], wide: bool) -> None:
        tracks.append(ts)
        wide_track.append(wide)
        for _ in range(max((t.tracks_above() for t in ts), default=0) if wide else 0):
            tracks.append([])
            wide_track.append(False)
            reserved.add(len(tracks) - 1)

    for a, b in diff_nets:
        if a in by_net and b in by_net:
            ta, tb = by_net[a], by_net[b]
            if ta.wide != tb.wide:
                raise IrisError(f"differential nets {a}/{b}: one wide trunk and one narrow")
            if ta.x1_um + gap <= tb.x0_um or tb.x1_um + gap <= ta.x0_um:
                new_track([ta, tb], ta.wide)     # one track: equal verticals when mirrored
            else:
                new_track([ta], ta.wide)
                new_track([tb], tb.wide)
            placed.update((a, b))
    for t in sorted((t for t in ch.trunks if t.net not in placed), key=lambda t: (t.x0_um, t.net)):
        for i, tr in enumerate(tracks):
            if i in reserved or (t.wide and not wide_track[i]):
                continue
            if t.cuts > 2 or any(o.cuts > 2 for o in tr):   # a many-cut trunk has its tracks alone
                continue
            if all(t.x0_um >= o.x1_um + gap or o.x0_um >= t.x1_um + gap for o in tr):
                tr.append(t)
                break
        else:
            new_track([t], t.wide)
    for i, tr in enumerate(tracks):
        for t in tr:
            t.track = i
    ch.n_tracks = len(tracks)


# strap edge to any trunk centre / channel edge: a column crossing a strap of another net
# dips to Metal2 under it with two Via2 cuts at each side, outside the strap's wide-line space
STRAP_KEEPOUT_UM = 3 * PITCH_UM


def lane_offsets(ch: Channel, bottom: bool) -> tuple[dict, dict, float]:
    """Track centre y and strap (y0, y1) relative to the channel bottom; and the height."""
    strap_h = 2 * PITCH_UM
    order = [("strap", s) for s in ch.straps] + [("track", i) for i in range(ch.n_tracks)]
    if not bottom:
        order = [("track", i) for i in range(ch.n_tracks)] + [("strap", s) for s in ch.straps]
    y = PITCH_UM            # row shapes end below this
    prev = None
    track_y, strap_y = {}, {}
    for kind, key in order:
        if kind == "track":
            y += STRAP_KEEPOUT_UM if prev == "strap" else (PITCH_UM if prev == "track" else 0)
            track_y[key] = round(y, 4)
        else:
            y += STRAP_KEEPOUT_UM if prev is not None else STRAP_KEEPOUT_UM - PITCH_UM
            strap_y[key] = (round(y, 4), round(y + strap_h, 4))
            y += strap_h
        prev = kind
    if prev == "strap":
        y += STRAP_KEEPOUT_UM
    else:
        y += PITCH_UM
    if not order:
        y = PITCH_UM
    ch.lanes = order
    return track_y, strap_y, round(y, 4)


def check_nets(net_pins: dict[str, list], straps: dict[str, int], n_channels: int) -> None:
    """Strap nets must exist and sit in an existing channel."""
    for net, ch in straps.items():
        if not 0 <= ch < n_channels:
            raise IrisError(f"strap net {net}: channel {ch} does not exist (0..{n_channels - 1})")
        if net not in net_pins:
            raise IrisError(f"strap net {net} has no device pin in this cell")
