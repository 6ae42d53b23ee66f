"""Layout source of irb_cml_latch_ka: rows from its hand CDL (irb_cml_latch_ka.cdl), routed by our channel router.

Reads top-down like the schematic: devices (every CDL device once), placement
(rows by npn stack level: tails and the substrate tie at the bottom, switching
pairs above, rppd loads on top, except the clock followers' pull-downs RF1/RF2
and the keep-alive resistors RKH/RKS, which sit in the clock-pair row beside
QC1/QC2 -- RKH/RKS upside down, so their T end faces the tail channel below and
their EH/ES end the channel above; pairs mirrored about the row centre),
routing (Metal2 trunks in the channels, Metal3 columns, differential nets of
each pair on one or neighbouring tracks), pins (ground/bias straps in the
bottom channel, supply strap on top, signal pins on Metal2 at the edges).
Output: build/cells/irb_cml_latch_ka/irb_cml_latch_ka.gds.
"""
from __future__ import annotations

from iris_entropy.router.cellgen import build_cell, cell_spec
from iris_entropy.router.plan import set_row

NAME = "irb_cml_latch_ka"


def edit(spec):
    """The keep-alive branch next to the nodes it feeds: RKS/RKH (ES/EH to T, each beside
    the clock transistor whose collector is its net) and RF1/RF2 (CKL_P/CKL_N to VSS)
    in the clock-pair row.  On the top row, RKH/RKS hung 19 um
    wires on T, ES and EH and cost the keep-alive latch most of its speed-up after
    extraction (reports/hbt_extracted.md).  Also used for every cut of the sweep
    (iris_entropy.blocks.extracted.ka_variant)."""
    spec = set_row(spec, 1, ["TIE1_0", "RF1", "RKS", "QC1", "QC2", "RKH", "RF2", "TIE1_1"])
    spec.flipped = ["RKH", "RKS"]
    return spec


def spec():
    """The router plan (strap roles recognised from the CDL pin names) with :func:`edit`."""
    return cell_spec(NAME, edit=edit)


def build(out_dir=None):
    """Route and write the GDS; returns (BlockResult, gds path)."""
    return build_cell(spec(), out_dir)


if __name__ == "__main__":
    result, gds = build()
    print(f"{NAME}: {gds} {result.width_um} x {result.height_um} um = {result.area_um2} um2")
