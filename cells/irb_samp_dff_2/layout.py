"""Layout source of irb_samp_dff_2 (gdstk, drawn on the row fabric of iris_entropy.rowcells).

Reads top-down like the schematic in irb_samp_dff_2.cdl:
devices   -- every MOS of the hand CDL, W/L as written there;
placement -- NMOS/PMOS pairs sharing a gate net in one column, chained for shared
             source/drain (row_layout.placements);
routing   -- Metal1 vertical / Metal2 horizontal grid router (row_layout.route);
pins      -- Metal1 + Metal1.pin + 8/25 label per CDL pin; rails VDD/VSS.
"""
from iris_entropy.rowcells import row_layout
from iris_entropy.rowcells.netlist import cell_cdl

CELL = "irb_samp_dff_2"


def layout() -> row_layout.RowCell:
    schematic = cell_cdl(CELL)                       # devices
    candidates = row_layout.placements(schematic.devices)   # placement, narrowest first
    for placement in candidates:
        try:
            routing = row_layout.route(placement)    # routing
        except row_layout.RouteError:
            continue
        cell, pin_rects = row_layout.draw(schematic, placement, routing, schematic.pins)  # pins
        return row_layout.RowCell(cell, round(row_layout.PITCH_UM * (placement.last_col + 2), 4),
                                  placement, routing, pin_rects, row_layout.pin_directions(schematic))
    raise row_layout.RouteError(f"{CELL}: no routable placement")
