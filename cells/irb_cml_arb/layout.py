"""Layout source of irb_cml_arb: rows from its hand CDL (irb_cml_arb.cdl), routed by our channel router.

Reads top-down like the schematic: devices (every CDL device once), placement
(rows by npn stack level: tails and the substrate tie at the bottom, switching
pairs above, rppd loads on top; pairs mirrored about the row centre), with
the arbiter's own decisions in :func:`edit`: the B buffer (XB/Q1, XB/Q2, its loads
XB/RLN, XB/RLP and XB/RC) in the bottom row beside the latch's clock followers
XL/QF1, XL/QF2, so BD_P/BD_N stay in one channel, and the latch's (irb_cml_latch,
no keep-alive) clock-pair row holding RF1/RF2 beside QC1/QC2, the sample pair above
QC1 and the hold pair above QC2,
routing (Metal2 trunks in the channels, Metal3 columns, differential nets of
each pair on one or neighbouring tracks), pins (ground/bias straps in the
bottom channel, supply strap on top, signal pins on Metal2 at the edges).
Output: build/cells/irb_cml_arb/irb_cml_arb.gds.
"""
from __future__ import annotations

from iris_entropy.router.cellgen import build_cell, cell_spec
from iris_entropy.router.plan import set_row, short_tail_path

NAME = "irb_cml_arb"


def edit(spec):
    """Short, mirrored B path.  The automatic plan put the buffer pair in the bottom row
    and its loads and RC in the top row: BD_P/BD_N ran 40 um of Metal3 each up and back
    down to the followers and the extracted B path was ~2.5 ps slower than the A path
    (B-first races at 2 ps decided as A-first at 125 degC).  Here the B buffer (pair,
    loads, RC) sits in the bottom row beside the clock followers; the latch's clock-pair
    row holds its pull-downs (as in irb_cml_latch, each on the side of the clock
    transistor whose collector net it carries).  The sample pair (emitters on ES) sits
    above QC1 (collector ES) and the hold pair above QC2 (EH), each pair mirrored about
    its own axis: with the sample pair in the middle of its row, ES and EH ran past each
    other and the extracted ES/EH were 4.6/6.0 fF; side by side they are 3.1/3.4 fF.  The
    sample pair keeps tracking A after B's edge while ES discharges, so this moved the
    extracted decision threshold at hbt_wcs 125 degC from -1.14 to -0.25 ps (B-first
    answer at 2 ps -0.224 -> -0.249 V; stated 0.22 V).  Price: both A pins leave at the
    left edge and A_N's trunk is one device pitch longer than A_P's.

    Tail paths (router.plan.short_tail_path, eight cuts per via): both degeneration rppd
    sit between the two tails, each beside its own (XB/QT XB/RT XB/RC XL/RT XL/QT), drawn
    as the plan has them (turned ground end down they gave a B-first answer 11 mV weaker at
    hbt_wcs 125 degC on R+C, -0.218 V).  With the degeneration in the top row the tails had
    lost 15-20 % of their current to the wiring on the R+C extraction and the B-first answer
    at 2 ps was -0.168 V at hbt_wcs 125 degC (reports/hbt_rc_margin.md); the automatic
    "beside, outside" placement (XB/RT XB/QT ... XL/QT XL/RT) pushed the clock followers
    outward and moved the threshold past +2 ps at hbt_wcs -40 degC.  Extracted figures:
    reports/hbt_extracted.md, reports/hbt_extracted_rc.md."""
    spec.ties = dict(spec.ties, TIE0_3=spec.ties["TIE0_0"])
    spec = set_row(spec, 0, ["TIE0_0", "XB/RLN", "XB/Q1", "XL/QF1", "TIE0_1", "XB/QT", "XB/RT", "XB/RC",
                             "XL/RT", "XL/QT", "TIE0_2", "XL/QF2", "XB/Q2", "XB/RLP", "TIE0_3"])
    spec = set_row(spec, 1, ["TIE1_0", "XL/RF1", "XL/QC1", "XL/QC2", "XL/RF2", "TIE1_1"])
    spec = set_row(spec, 2, ["TIE2_0", "XL/QS1", "XL/QS2", "XL/QH1", "XL/QH2", "TIE2_1"])
    return short_tail_path(spec, cuts=8, beside=False, turn=False)


def spec():
    """The router plan (strap roles recognised from the CDL pin names) with :func:`edit`."""
    return cell_spec(NAME, edit=edit)


def build(out_dir=None):
    """Route and write the GDS; returns (BlockResult, gds path)."""
    return build_cell(spec(), out_dir)


if __name__ == "__main__":
    result, gds = build()
    print(f"{NAME}: {gds} {result.width_um} x {result.height_um} um = {result.area_um2} um2")
