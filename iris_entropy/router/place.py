"""Placement: device rows in slots, then one unique Metal3 column per device pin.

Rows are given bottom-up as lists of instance names, left to right.  Each
device sits centred in a *slot* whose width is a whole number of routing
pitches; rows are centred in the block.  Every pin gets its own column x
(unique in the whole block), so Metal3 verticals never meet each other.
Mirror pairs get mirrored columns about the pair's axis.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..errors import IrisError
from .access import DeviceUse, PinAccess
from .rules import PITCH_UM, dims, snap

SLOT_GAP_UM = 0.96      # free space between device bounding boxes in a row (>= TRANS spacings)
COLUMN_SLACK = 1.4     # block columns per device pin, at least
SLOT_MARGIN_UM = 0.12   # strips stay this far inside their slot (two strips: 0.24 >= M1/M2 space)


class NoColumnError(IrisError):
    """A pin found no free column (the block is too narrow for its pins)."""


@dataclass
class Placed:
    use: DeviceUse
    row: int
    x_um: float               # device origin, block coordinates
    y_local_um: float         # device origin relative to the row's centre line
    slot: tuple[float, float]

    @property
    def name(self) -> str:
        return self.use.inst.name


@dataclass
class PinSite:
    """A pin with its chosen column; y values are row-local until the rows are stacked."""
    dev: Placed
    acc: PinAccess
    strip: tuple[float, float]        # allowed x range of the pin's strip (block x)
    col_um: float | None = None
    via2_y_local_um: float = 0.0      # where the Metal3 vertical starts (row-local y)
    via2_span_local_um: tuple[float, float] = (0.0, 0.0)   # lowest and highest Via2 centre (row-local y)
    shapes_local: list = field(default_factory=list)  # (layer, x0, y0, x1, y1) row-local

    @property
    def net(self) -> str:
        return self.acc.net

    @property
    def label(self) -> str:
        return f"{self.dev.name}.{self.acc.pin}"


def col_grid(k: int) -> float:
    return round(PITCH_UM * (k + 0.5), 4)


def _slot_pitches(n_pins: int) -> int:
    """Fewest routing pitches in a device's slot: every pin needs its own column, and a
    4-pin MOS (stacked bars) needs spare columns for pins of other rows at the same x."""
    return 3 * n_pins if n_pins >= 4 else max(n_pins + 2, 2 * n_pins)


def place_rows(rows: list[list[DeviceUse]], column_slack: float = None) -> tuple[list[Placed], float]:
    """Slots and x positions; returns placed devices and the block width (um)."""
    widths, slots_per_row = [], []
    for row in rows:
        slots = []
        for use in row:
            bx0, _, bx1, _ = use.bbox()
            need = max(bx1 - bx0 + SLOT_GAP_UM, _slot_pitches(len(use.pins)) * PITCH_UM)
            slots.append(math.ceil(need / PITCH_UM - 1e-9) * PITCH_UM)
        slots_per_row.append(slots)
        widths.append(sum(slots))
    # every pin owns a column of the whole block: keep the block COLUMN_SLACK times wider
    # than its pin count, spreading the slots of narrower rows (one pitch at a time)
    n_pins = sum(len(use.pins) for row in rows for use in row)
    target = math.ceil((column_slack or COLUMN_SLACK) * n_pins) * PITCH_UM
    for slots in (slots_per_row if target > max(widths) else []):
        n, k = len(slots), 0
        # symmetric: slot i and its mirror n-1-i grow together (the middle one alone)
        while n and sum(slots) + (PITCH_UM if (k % ((n + 1) // 2)) == n - 1 - (k % ((n + 1) // 2))
                                  else 2 * PITCH_UM) <= target + 1e-9:
            i = k % ((n + 1) // 2)
            for j in {i, n - 1 - i}:
                slots[j] = round(slots[j] + PITCH_UM, 4)
            k += 1
    widths = [sum(s) for s in slots_per_row]
    width = max(widths)
    placed = []
    for r, (row, slots) in enumerate(zip(rows, slots_per_row)):
        x = round(math.floor((width - sum(slots)) / 2 / PITCH_UM) * PITCH_UM, 4)
        for use, w in zip(row, slots):
            bx0, by0, bx1, by1 = use.bbox()
            ox = snap(x + w / 2 - (bx0 + bx1) / 2)
            oy = snap(-(by0 + by1) / 2)
            placed.append(Placed(use, r, ox, oy, (x, round(x + w, 4))))
            x = round(x + w, 4)
    return placed, round(width, 4)


def _strips(dev: Placed) -> list[PinSite]:
    """Strip range per pin: the slot, split at midpoints where two pins share a height."""
    d = dims()
    lo_slot, hi_slot = dev.slot[0] + SLOT_MARGIN_UM, dev.slot[1] - SLOT_MARGIN_UM
    sites = []
    for a in dev.use.pins:
        lo, hi = lo_slot, hi_slot
        ax0, ay0, ax1, ay1 = a.box
        for b in dev.use.pins:
            if b is a or b.layer != a.layer:
                continue
            bx0, by0, bx1, by1 = b.box
            if by0 < ay1 + d.space_um and ay0 < by1 + d.space_um:
                if bx1 <= ax0:
                    lo = max(lo, dev.x_um + (bx1 + ax0) / 2 + d.space_um / 2)
                elif bx0 >= ax1:
                    hi = min(hi, dev.x_um + (ax1 + bx0) / 2 - d.space_um / 2)
                else:
                    raise IrisError(f"{dev.name}: pins {a.pin} and {b.pin} overlap; cannot reach both")
        sites.append(PinSite(dev, a, (lo, hi)))
    return sites


def candidates(site: PinSite) -> list[float]:
    """Columns where the pin's via lands inside its strip, nearest to the pin first."""
    d = dims()
    reach = d.via_um / 2 + max(d.m1_end_um, d.mx_end_um, d.wire_um / 2 - d.via_um / 2)
    lo, hi = site.strip[0] + reach, site.strip[1] - reach
    centre = site.dev.x_um + (site.acc.box[0] + site.acc.box[2]) / 2
    ks = range(math.ceil(lo / PITCH_UM - 0.5 - 1e-9), math.floor(hi / PITCH_UM - 0.5 + 1e-9) + 1)
    return sorted((col_grid(k) for k in ks), key=lambda x: (abs(x - centre), x))


def assign_columns(placed: list[Placed], mirror_pairs: list[tuple[str, str]]) -> list[PinSite]:
    """One unique column per pin; mirror pairs get mirrored columns.

    Pins (or mirrored pin pairs) with the fewest choices pick first, each the
    free column nearest to the pin.
    """
    by_name = {p.name: p for p in placed}
    sites_by_dev = {p.name: _strips(p) for p in placed}
    units: list[tuple[list[PinSite], list[tuple[float, ...]]]] = []
    paired: set[str] = set()
    for a_name, b_name in mirror_pairs:
        for n in (a_name, b_name):
            if n not in by_name:
                raise IrisError(f"mirror pair ({a_name}, {b_name}): {n} is not placed in any row")
            if n in paired:
                raise IrisError(f"mirror pair ({a_name}, {b_name}): {n} is already in another pair")
        a, b = by_name[a_name], by_name[b_name]
        if a.use.cell.name != b.use.cell.name or a.row != b.row:
            raise IrisError(f"mirror pair ({a_name}, {b_name}) must be the same device in the same row")
        axis2 = (a.slot[0] + a.slot[1] + b.slot[0] + b.slot[1]) / 2  # twice the mirror axis
        sb = {s.acc.pin: s for s in sites_by_dev[b_name]}
        for sa in sites_by_dev[a_name]:
            sbp = sb[sa.acc.pin]
            cb_set = set(candidates(sbp))
            opts = [(x, round(axis2 - x, 4)) for x in candidates(sa)]
            units.append(([sa, sbp], [o for o in opts if o[1] in cb_set and o[0] != o[1]]))
        paired.update((a_name, b_name))
    for p in placed:
        if p.name not in paired:
            units.extend(([s], [(x,) for x in candidates(s)]) for s in sites_by_dev[p.name])
    used: set[float] = set()
    for group, opts in sorted(units, key=lambda u: len(u[1])):
        for xs in opts:
            if not used.intersection(xs):
                for s, x in zip(group, xs):
                    s.col_um = x
                used.update(xs)
                break
        else:
            names = "/".join(s.label for s in group)
            raise NoColumnError(f"no free column for pin {names} (net {group[0].net}): widen its slot")
    return [s for p in placed for s in sites_by_dev[p.name]]
