"""Layout source of irb_glitch_1 (gdstk, drawn on the row fabric of iris_entropy.rowcells).

Reads top-down like the schematic in irb_glitch_1.cdl:
devices   -- every MOS of the hand CDL, W/L as written there;
placement -- the coupling capacitors of the sense node A (PMOS, gate A, source/drain VDD)
             in one block at the left, sharing their VDD diffusions; the 4 spike
             sensors MS (NMOS, gate A) under the last 4 of them; then every other
             device chained by the fabric's greedy placer (row_layout.place_chain,
             narrowest of all start units) after a diffusion break;
routing   -- Metal1 vertical / Metal2 horizontal grid router (row_layout.route) with A
             isolated: no other signal's Metal2 on a track beside A's (A's coupling to XB,
             RSTV or VB would move it with the flag latch; to VDD it only adds to the
             coupling capacitors);
pins      -- Metal1 + Metal1.pin + 8/25 label per CDL pin; rails VDD/VSS.
"""
from iris_entropy.rowcells import row_layout
from iris_entropy.rowcells.netlist import cell_cdl

CELL = "irb_glitch_1"
ISOLATE = frozenset({"A"})
# index of the first routable candidate of placements() (the 9 narrower ones fail on RSTV
# or XB, about 5 s each); tried first so a build takes ~1 s, the others follow if it fails
FIRST_ROUTABLE = 9


def _cap_block(units):
    """Capacitor units (PMOS gate A on VDD) first, the MS pairs last; columns 1, 3, 5, ..."""
    caps = [u for u in units if u.n is None and u.p.g == "A"]
    pairs = [u for u in units if u.n is not None and u.gate == "A"]
    order, col, n_right = [], 1, None
    for u in caps + pairs:
        o = (None, None, "VDD", "VDD")
        if u.n is not None:   # MS: drain XB, source VSS; alternate so neighbours share
            o = ("VSS", "XB", "VDD", "VDD") if n_right in (None, "VSS") else ("XB", "VSS", "VDD", "VDD")
            n_right = o[1]
        order.append((u, o, col))
        col += 2
    return order, caps + pairs


def placements():
    units = row_layout.make_units(cell_cdl(CELL).devices)
    block, used = _cap_block(units)
    rest = [u for u in units if all(u is not b for b in used)]
    shift = block[-1][2] + 3          # diffusion break after the block
    chains = []
    for first in range(len(rest)):
        for k in range(4):
            chain, gaps = row_layout.place_chain(rest, first, k)
            chains.append((chain[-1][2], gaps, first, k, chain))
    chains.sort(key=lambda t: t[:4])
    for *_, chain in chains:
        yield row_layout.build_placement(block + [(u, o, c + shift) for u, o, c in chain])


def layout() -> row_layout.RowCell:
    schematic = cell_cdl(CELL)                       # devices
    cands = list(placements())                       # placement, narrowest rest first
    for placement in cands[FIRST_ROUTABLE:FIRST_ROUTABLE + 1] + cands:
        try:
            routing = row_layout.route(placement, isolate=ISOLATE)    # routing
        except row_layout.RouteError:
            continue
        cell, pin_rects = row_layout.draw(schematic, placement, routing, schematic.pins)  # pins
        return row_layout.RowCell(cell, round(row_layout.PITCH_UM * (placement.last_col + 2), 4),
                                  placement, routing, pin_rects, row_layout.pin_directions(schematic))
    raise row_layout.RouteError(f"{CELL}: no routable placement")
