"""Judge a Liberty file against the independent measurements (libcheck Entries).

Each Entry names what the cell does at one table point (the worst side-input state);
:func:`judge` finds the Liberty's value for it and compares through
iris_entropy.verify.limits: delay and transition 5 %, internal energy, capacitance and
leakage 10 %, setup/hold/min pulse width 10 ps, timing sense and arc presence exactly.
An entry the Liberty lacks is a failure that says so.

Internal energy: an input event's energy as a power tool adds it up is the sum, over the
outputs that switched, of each output's internal_power (rise_power or fall_power by that
output's edge) related to the event's input pin; that sum must match the event's
internal energy (libcheck.calibrate.internal_energy_pj: the VDD energy less C V^2 of each
rising output plus half the input pin's charge times VDD, as the kit's own Liberty counts).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from ..verify import limits
from .entry import CLOCK_POWER_KINDS, CONSTRAINT_KINDS, DELAY_KINDS, Entry
from .libfile import Library, LibFileError

TOL_DELAY = 0.05          # cell_rise/fall, rise/fall_transition
TOL_POWER = 0.10          # internal energy, clock-pin energy
TOL_CAP = 0.10            # pin capacitance
TOL_LEAK = 0.10           # cell leakage
TOL_CONSTRAINT_NS = 0.010  # setup, hold, min pulse width

FAMILY = {**{k: "delay" for k in DELAY_KINDS}, "event_energy": "power",
          **{k: "clock power" for k in CLOCK_POWER_KINDS},
          **{k: "constraint" for k in CONSTRAINT_KINDS},
          "capacitance": "capacitance", "cell_leakage": "leakage", "timing_sense": "sense",
          "arc_exists": "arcs"}

CONSTRAINT_OF = {"setup_rise": ("setup_rising", "rise_constraint"), "setup_fall": ("setup_rising", "fall_constraint"),
                 "hold_rise": ("hold_rising", "rise_constraint"), "hold_fall": ("hold_rising", "fall_constraint")}
NOT_ARCS = {"setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising",
            "removal_rising", "min_pulse_width"}


@dataclass(frozen=True)
class Verdict:
    entry: Entry
    lib_value: float | None    # None: the Liberty has no such entry
    indep_value: float         # the independent value the Liberty is held to (energy: internal)
    ok: bool
    note: str = ""

    @property
    def family(self) -> str:
        return FAMILY[self.entry.kind]

    @property
    def ratio(self) -> float:
        if self.lib_value is None or not self.indep_value:
            return math.nan
        return self.lib_value / self.indep_value


def _arcs(lib: Library, e: Entry):
    cell = lib.cells.get(e.cell)
    if cell is None or e.pin not in cell.pins:
        return []
    return [t for t in cell.pins[e.pin].timings if t.related_pin == e.related and t.timing_type not in NOT_ARCS]


def _delay(lib: Library, e: Entry) -> tuple[float | None, str]:
    arcs = [t for t in _arcs(lib, e) if e.kind in t.tables]
    if not arcs:
        return None, f"no {e.kind} table for {e.related}->{e.pin}"
    default = [t for t in arcs if not t.when]
    use = default or arcs   # split arcs: the default must cover the worst; without one, the largest
    return max(t.tables[e.kind].at(e.slew_ns, e.load_pf) for t in use), ""


def _energy(lib: Library, e: Entry) -> tuple[float | None, str]:
    cell = lib.cells[e.cell]
    total, missing = 0.0, []
    for out, edge in e.outputs:
        groups = [g for g in cell.pins[out].internal_power if g.related_pin == e.pin]
        table = f"{edge}_power"
        vals = [g.tables[table].at(e.slew_ns, e.load_pf) for g in groups if table in g.tables and not g.when]
        if not vals:
            vals = [g.tables[table].at(e.slew_ns, e.load_pf) for g in groups if table in g.tables]
        if not vals:
            missing.append(f"{out} {table} related to {e.pin}")
            continue
        total += max(vals)
    if missing and len(missing) == len(e.outputs):
        return None, "missing: " + ", ".join(missing)
    return total, ("missing: " + ", ".join(missing)) if missing else ""


def _clock_power(lib: Library, e: Entry) -> tuple[float | None, str]:
    pin = lib.cells[e.cell].pins.get(e.pin)
    table = "rise_power" if e.kind == "clock_rise_power" else "fall_power"
    groups = [g for g in (pin.internal_power if pin else []) if g.related_pin in (None, e.pin) and table in g.tables]
    if not groups:
        return None, f"no internal_power {table} on clock pin {e.pin}"
    return max(g.tables[table].at(e.slew_ns, e.load_pf) for g in groups), ""


def _constraint(lib: Library, e: Entry) -> tuple[float | None, str]:
    cell = lib.cells[e.cell]
    if e.kind in ("mpw_high", "mpw_low"):
        pin = cell.pins.get(e.pin)
        v = None if pin is None else (pin.min_pulse_width_high if e.kind == "mpw_high" else pin.min_pulse_width_low)
        return v, "" if v is not None else f"no min_pulse_width on {e.pin}"
    ttype, table = CONSTRAINT_OF[e.kind]
    pin = cell.pins.get(e.pin)
    groups = [t for t in (pin.timings if pin else []) if t.related_pin == e.related and t.timing_type == ttype
              and table in t.tables]
    if not groups:
        return None, f"no {ttype} {table} of {e.pin} to {e.related}"
    return max(t.tables[table].at(e.slew_ns, e.load_pf) for t in groups), ""


def judge(lib: Library, entries: list[Entry]) -> list[Verdict]:
    """A Verdict per entry.  Energy entries already hold internal energy by the convention
    calibrated on the kit's cells (libcheck.calibrate.internal_energy_pj)."""
    out = []
    for e in entries:
        try:
            out.append(_judge_one(lib, e))
        except LibFileError as exc:
            out.append(Verdict(e, None, e.value, False, f"Liberty: {exc}"))
    return out


def _judge_one(lib: Library, e: Entry) -> Verdict:
    if e.cell not in lib.cells:
        return Verdict(e, None, e.value, False, f"cell {e.cell} not in the Liberty")
    fam = FAMILY[e.kind]
    if fam == "delay":
        v, note = _delay(lib, e)
        return Verdict(e, v, e.value, v is not None and limits.within_rel(v, e.value, TOL_DELAY), note)
    if fam == "sense":
        senses = {t.timing_sense for t in _arcs(lib, e)}
        if not senses:
            return Verdict(e, None, math.nan, False, f"no arc {e.related}->{e.pin}")
        return Verdict(e, math.nan, math.nan, senses == {e.text}, f"Liberty {sorted(s or '-' for s in senses)}, "
                                                                 f"cell {e.text}")
    if fam == "arcs":
        found = bool(_arcs(lib, e))
        return Verdict(e, 1.0 if found else None, 1.0, found, "" if found else f"no arc {e.related}->{e.pin}: {e.text}")
    if fam == "power":
        v, note = _energy(lib, e)
        return Verdict(e, v, e.value, v is not None and not note and limits.within_rel(v, e.value, TOL_POWER), note)
    if fam == "clock power":
        v, note = _clock_power(lib, e)
        return Verdict(e, v, e.value, v is not None and limits.within_rel(v, e.value, TOL_POWER), note)
    if fam == "constraint":
        v, note = _constraint(lib, e)
        return Verdict(e, v, e.value, v is not None and limits.within_abs(v, e.value, TOL_CONSTRAINT_NS), note)
    if fam == "capacitance":
        pin = lib.cells[e.cell].pins.get(e.pin)
        v = None if pin is None else pin.capacitance
        return Verdict(e, v, e.value, v is not None and limits.within_rel(v, e.value, TOL_CAP),
                       "" if v is not None else f"no capacitance on {e.pin}")
    if fam == "leakage":
        v = lib.cells[e.cell].cell_leakage_power
        return Verdict(e, v, e.value, v is not None and limits.within_rel(v, e.value, TOL_LEAK),
                       "" if v is not None else "no cell_leakage_power")
    raise ValueError(f"no rule for entry kind {e.kind}")
