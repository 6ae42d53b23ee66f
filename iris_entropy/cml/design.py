"""Design targets of the HBT CML cells, and checks of user input.

Supply: VCC = 2.6 V +-5 %.  Why this value (see reports/hbt_core.md, VCE table):
a latch stacks the load swing (0.3 V), the upper pair, the lower (clock) pair
whose base sits one emitter-follower Vbe below VCC, and a degenerated tail
mirror (about 0.2 V across its rppd).  At -40 degC the two Vbe drops are about
0.95 V each, so at VCC - 5 % the tail keeps ~0.4 V of VCE; at +5 % and 125 degC
no device exceeds ~1.2 V, below the kit's BVCEO (1.4 V min).  The largest VCE is
on the switched-off clock transistor (emitter pulled one Vbe below the other
side) and does not grow with VCC.
"""
from __future__ import annotations

import math

from .. import spec
from ..errors import IrisError

_SPEC = spec.load()      # spec/library.toml: supplies, HBT corners and limits
VCC_V = _SPEC.vcc_v      # HBT CML supply, volts (2.6)
VCC_TOL = _SPEC.vcc_tol  # +-5 %
VDD_V = _SPEC.vdd_v      # CMOS rail that irb_cml2cmos drives, volts (1.2)
VCE_BAR_V = float(_SPEC.hbt["vce_bar_v"])   # our bar: BVCEO min of the kit's process spec (1.4)

CORNERS = tuple(_SPEC.hbt["corners"])
TEMPS_C = tuple(float(t) for t in _SPEC.hbt["temps_c"])
TEMP_RANGE_C = (-40.0, 125.0)   # the npn13G2 model card's stated range

# Tail current targets, as fractions of the peak-fT collector current of the
# switching devices (npn13G2 Nx=1): the delay-model table says ~40 % gives most
# of the speed; above 60 % delay gains vanish and Kirk effect looms.
TAIL_PEAK_FT_MAX = 0.60
TAIL_PEAK_FT_MIN = 0.25   # stated minimum
I_TAIL_TARGET_A = 0.85e-3  # design centre at hbt_typ, 27 degC (irb_bias R1/R2 chosen for it)
# VCE at which the peak-fT current is looked up in reports/delay_model/peak_ft.csv:
# the lowest VCE that table holds.  Our conducting switches sit at 0.6-1.0 V,
# where the peak-fT current is a little lower, so the reported fraction is a
# little optimistic; the report says so.
VCE_SWITCH_V = 1.0

SWING_NOM_V = 0.30         # single-ended swing at typ 27 degC (353 ohm x 0.85 mA)
SWING_MIN_V = float(_SPEC.hbt["swing_min_v"])   # 0.22 V, stated: every CML output reaches at least this, everywhere
                           # (keep-alive cells: see swing_min_v)
SWING_MAX_V = float(_SPEC.hbt["swing_max_v"])   # 0.40 V, and no more (upper-pair saturation)

ARB_SKEW_MIN_PS = float(_SPEC.hbt["arb_skew_min_ps"])   # 2 ps, stated: irb_cml_arb resolves both orders of edges this far apart

# Keep-alive: the trickle resistors run from each upper-pair emitter node to
# the tail node, across roughly one lower-pair VCE.  V_KA_V is that voltage
# (mean over the corners of the measured cut at V_KA_V = 1.0 V gave 0.84 V); the
# latch bench reports the cut actually obtained.
KA_CUT_DEFAULT_PCT = 20.0
KA_SPEEDUP_MIN = 0.03      # stated: the 20 % keep-alive latch is at least 3 % faster
                           # (CLK->Q) than irb_cml_latch at every corner/temperature
                           # -- at circuit level (schematic, hand CDL)
KA_SPEEDUP_EXT_MIN = 0.02  # stated after extraction (kpex C-only, our layouts): at least 2 %.
                           # Not the circuit figure: the keep-alive branch's own wiring (two
                           # 19 um rppd beside the clock pair) takes 2.6-3.1 points back at every
                           # corner (both latches in one placement), and the delay model gives
                           # the keep-alive latch no gain at equal held swing: the 3 % had no room
                           # for the branch's wiring (evidence: reports/hbt_extracted.md).
KA_CUT_RANGE_PCT = (0.0, 30.0)
V_KA_V = 0.84


class CmlInputError(IrisError, ValueError):
    """Bad user input: keep-alive cut, corner, temperature or cell name."""


def check_cut_pct(cut_pct) -> float:
    """The keep-alive cut in percent, or one clear error."""
    try:
        cut = float(cut_pct)
    except (TypeError, ValueError):
        raise CmlInputError(f"keep-alive cut {cut_pct!r} is not a number (percent, 0-30)") from None
    lo, hi = KA_CUT_RANGE_PCT
    if not math.isfinite(cut) or not (lo <= cut <= hi):
        raise CmlInputError(f"keep-alive cut {cut_pct!r} % is outside {lo:g}-{hi:g} %")
    return cut


def check_corner(corner: str) -> str:
    """An HBT corner name ('hbt_typ', 'hbt_bcs', 'hbt_wcs'), or one clear error."""
    if corner not in CORNERS:
        raise CmlInputError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    return corner


def check_temp_c(temp_c) -> float:
    """A temperature inside the HBT model range, or one clear error."""
    try:
        t = float(temp_c)
    except (TypeError, ValueError):
        raise CmlInputError(f"temperature {temp_c!r} is not a number (degC)") from None
    lo, hi = TEMP_RANGE_C
    if not math.isfinite(t) or not (lo <= t <= hi):
        raise CmlInputError(f"temperature {temp_c!r} degC is outside the npn13G2 model range {lo:g}..{hi:g} degC")
    return t


def check_vcc_v(vcc_v) -> float:
    v = float(vcc_v)
    lo, hi = VCC_V * (1 - VCC_TOL), VCC_V * (1 + VCC_TOL)
    if not (lo - 1e-9 <= v <= hi + 1e-9):
        raise CmlInputError(f"supply {vcc_v!r} V is outside VCC {VCC_V:g} V +-{VCC_TOL:.0%}")
    return v


def supplies_v() -> tuple[float, float, float]:
    """VCC at -tol, nominal, +tol."""
    return (round(VCC_V * (1 - VCC_TOL), 4), VCC_V, round(VCC_V * (1 + VCC_TOL), 4))


# Cells whose outputs come from a keep-alive latch: in hold, the trickle in the
# sample pair follows D and takes back cut x swing (reference 000, sec. 5: the
# keep-alive "trades noise margin for circuit speed").
KA_CELLS = ("irb_cml_latch_ka", "irb_cml_div2_ka")   # irb_cml_arb: plain irb_cml_latch, full swing


def swing_min_v(cell: str, cut_pct: float = KA_CUT_DEFAULT_PCT) -> float:
    """Stated minimum single-ended swing (V) of a cell's CML output."""
    if cell in KA_CELLS:
        return SWING_MIN_V * (1.0 - check_cut_pct(cut_pct) / 100.0)
    return SWING_MIN_V
