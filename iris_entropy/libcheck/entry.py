"""One independently measured Liberty entry.

The unit of every value is the Liberty file's: ns for delays, transitions and
constraints, pF for capacitance, pJ for internal energy (rise/fall_power), pW for leakage.
"""
from __future__ import annotations

from dataclasses import dataclass

# entry kinds and what the Liberty side of each is
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("event_energy",)            # internal energy of one input event, summed over outputs
CLOCK_POWER_KINDS = ("clock_rise_power", "clock_fall_power")   # clock pin alone, Q unchanged
CONSTRAINT_KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "mpw_high", "mpw_low")
OTHER_KINDS = ("capacitance", "cell_leakage", "timing_sense", "arc_exists")
KINDS = DELAY_KINDS + POWER_KINDS + CLOCK_POWER_KINDS + CONSTRAINT_KINDS + OTHER_KINDS


@dataclass(frozen=True)
class Entry:
    """What the independent bench measured for one Liberty entry.

    ``pin``: the output pin (delays, transitions, timing_sense, arc_exists), the input pin
    (capacitance), the data pin (setup/hold), the clock pin (mpw, clock power) or the
    input pin of the event (event_energy).  ``related``: the input / clock pin of an arc
    or constraint.  ``slew_ns`` / ``load_pf``: the table point (Liberty index values).
    ``value``: in the Liberty's units; for timing_sense the sense name is in ``text``.
    ``state``: the side-input state that gave the value (the worst one measured).
    ``outputs``: for event_energy, the output pins that switched and their edges,
    ((pin, 'rise'|'fall'), ...), so the Liberty side sums those pins' internal power.
    """

    cell: str
    corner: str
    kind: str
    pin: str
    related: str | None = None
    slew_ns: float | None = None
    load_pf: float | None = None
    value: float = float("nan")
    text: str = ""
    state: str = ""
    outputs: tuple = ()

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"unknown entry kind {self.kind!r}")

    @property
    def key(self) -> str:
        where = f"{self.related}->{self.pin}" if self.related else self.pin
        pt = "" if self.slew_ns is None else f" @{self.slew_ns:g}ns/{self.load_pf:g}pF"
        return f"{self.cell} {self.kind} {where}{pt} [{self.corner}]"


# The entry families each row cell's Liberty is checked on (libcheck.compare.FAMILY): the
# unit of the unmet list's Liberty rows and of tests/test_liberty_check.py.
_COMB = ("delay", "sense", "arcs", "power", "capacitance", "leakage")
_FLOP = ("delay", "sense", "power", "clock power", "constraint", "capacitance", "leakage")
CELL_FAMILIES = {
    "irb_puf_sw_1": _COMB,
    "irb_vn_1": _COMB,
    "irb_samp_dff_1": _FLOP,
    "irb_samp_dff_2": _FLOP,
    "irb_glitch_1": ("arcs", "delay", "power", "capacitance", "leakage"),
    "irb_tmon_1": ("arcs", "delay", "capacitance", "leakage"),
    "irb_shield_1": _FLOP + ("arcs",),
}
# HBT block Liberty entry families (libcheck.hbt rows' "entry", grouped)
HBT_FAMILIES = ("delay", "transition", "capacitance", "supply", "sense")
