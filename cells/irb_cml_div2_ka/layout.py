"""Layout source of irb_cml_div2_ka: rows from its hand CDL (irb_cml_div2_ka.cdl), routed by our channel router.

Reads top-down like the schematic: devices (every CDL device once), placement
(rows by npn stack level: tails and the substrate tie at the bottom, switching
pairs above, rppd loads on top; pairs mirrored about the row centre),
routing (Metal2 trunks in the channels, Metal3 columns, differential nets of
each pair on one or neighbouring tracks), pins (ground/bias straps in the
bottom channel, supply strap on top, signal pins on Metal2 at the edges).
Output: build/cells/irb_cml_div2_ka/irb_cml_div2_ka.gds.
"""
from __future__ import annotations

from iris_entropy.router.cellgen import build_cell, cell_spec
from iris_entropy.router.plan import short_tail_path

NAME = "irb_cml_div2_ka"


def edit(spec):
    """Short tail paths (router.plan.short_tail_path): each latch's degeneration rppd beside
    its tail in row 0, ground end down, eight cuts per via on the path.  On the R+C extraction the divider did not divide at hbt_wcs 125 degC (25 GHz
    clock, swing 0.125 V; the tails had lost 18 % of their current to the wiring, the
    emitter nets and the rppd ground ends running the block's height in single Metal3
    columns): reports/hbt_rc_margin.md, reports/hbt_extracted_rc.md."""
    return short_tail_path(spec, cuts=8)


def spec():
    """The router plan (strap roles recognised from the CDL pin names) with :func:`edit`."""
    return cell_spec(NAME, edit=edit)


def build(out_dir=None):
    """Route and write the GDS; returns (BlockResult, gds path)."""
    return build_cell(spec(), out_dir)


if __name__ == "__main__":
    result, gds = build()
    print(f"{NAME}: {gds} {result.width_um} x {result.height_um} um = {result.area_um2} um2")
