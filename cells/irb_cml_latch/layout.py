"""Layout source of irb_cml_latch: rows from its hand CDL (irb_cml_latch.cdl), routed by our channel router.

Reads top-down like the schematic: devices (every CDL device once), placement
(rows by npn stack level: tails and the substrate tie at the bottom, switching
pairs above, rppd loads on top, except the clock
followers' pull-downs RF1/RF2, which sit in the clock-pair row beside QC1/QC2 so
the CKL nets stay in the channel between the followers and the clock pair; pairs mirrored about the row centre),
routing (Metal2 trunks in the channels, Metal3 columns, differential nets of
each pair on one or neighbouring tracks), pins (ground/bias straps in the
bottom channel, supply strap on top, signal pins on Metal2 at the edges).
Output: build/cells/irb_cml_latch/irb_cml_latch.gds.
"""
from __future__ import annotations

from iris_entropy.router.cellgen import build_cell, cell_spec
from iris_entropy.router.plan import set_row

NAME = "irb_cml_latch"


def edit(spec):
    """RF1/RF2 (CKL_P/CKL_N to VSS) into the clock-pair row, mirrored about its centre:
    their CKL ends face the channel below, where the follower emitters are (extracted
    CKL 5.2 -> 3.0 fF each, reports/hbt_extracted.md)."""
    return set_row(spec, 1, ["TIE1_0", "RF1", "QC1", "QC2", "RF2", "TIE1_1"])


def spec():
    """The router plan (strap roles recognised from the CDL pin names) with :func:`edit`."""
    return cell_spec(NAME, edit=edit)


def build(out_dir=None):
    """Route and write the GDS; returns (BlockResult, gds path)."""
    return build_cell(spec(), out_dir)


if __name__ == "__main__":
    result, gds = build()
    print(f"{NAME}: {gds} {result.width_um} x {result.height_um} um = {result.area_um2} um2")
