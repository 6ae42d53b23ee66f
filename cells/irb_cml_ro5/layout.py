"""Layout source of irb_cml_ro5: rows from its hand CDL (irb_cml_ro5.cdl), routed by our channel router.

Reads top-down like the schematic: devices (every CDL device once), placement
(rows by npn stack level: tails and the substrate tie at the bottom, switching
pairs above, rppd loads on top; pairs mirrored about the row centre),
routing (Metal2 trunks in the channels, Metal3 columns, differential nets of
each pair on one or neighbouring tracks), pins (ground/bias straps in the
bottom channel, supply strap on top, signal pins on Metal2 at the edges).
Output: build/cells/irb_cml_ro5/irb_cml_ro5.gds.
"""
from __future__ import annotations

from iris_entropy.router.cellgen import build_cell, cell_spec

NAME = "irb_cml_ro5"


def spec():
    """The router plan (strap roles recognised from the CDL pin names)."""
    return cell_spec(NAME)


def build(out_dir=None):
    """Route and write the GDS; returns (BlockResult, gds path)."""
    return build_cell(spec(), out_dir)


if __name__ == "__main__":
    result, gds = build()
    print(f"{NAME}: {gds} {result.width_um} x {result.height_um} um = {result.area_um2} um2")
