"""Calibration of the independent bench on two KIT cells against the kit's own Liberty.

The benches of iris_entropy.libcheck (50 % delay, 20-80 % transition, linear input ramps,
VDD-source energy, ngspice ``.meas``) are run on sg13g2_inv_1 and sg13g2_dfrbpq_1 of the
kit's sg13g2_stdcell and compared with the kit Liberty of the same corner
(sg13g2_stdcell_<corner>.lib, read with iris_entropy.libcheck.libfile) at exact grid
points of its tables.  Where the bench and the kit agree, the bench's method is sound;
where they do not, the numbers say by how much before our own cells are judged.

Netlists (``netlist=``), each written under build/libcheck/kit/ (reading the kit's netlist or
GDS is not copying a cell: nothing goes into cells/ or lib/):

* ``"schematic"`` (default): the kit's own spice netlist (libs.ref/sg13g2_stdcell/spice):
  devices with diffusion areas/perimeters, no wiring capacitance or resistance;
* ``"extracted"``: this module's Magic extraction of the kit GDS, every parasitic
  capacitance (``ext2spice cthresh 0``), no wire resistance;
* ``"kpex_c"``: klayout-pex of the kit GDS, capacitances only (CC mode).

The kit Liberty lies between the schematic and both extractions: its delays are 5-10 %
slower than the schematic's at light load, its energies and pin capacitances 15-28 %
(Magic) or 10-18 % (kpex) lower than the extractions'.  So it was characterised on a
netlist carrying some parasitics (and wire R, which slows without costing energy) but
less C than Magic or kpex give.  The schematic agrees best overall (energy within 8 %,
constraints within 10-15 ps, leakage within 8 %; the extractions put setup/recovery
45-75 ps off), so it is the default.

Conventions the kit follows, as far as these two cells tell:

* internal energy: :func:`internal_energy_pj` (rail average; see :func:`convention_text`);
* leakage: the power of every source, VDD and each input held high (its gate tunnelling
  current), averaged over the states (:func:`leakage_text`);
* pin capacitance: the charge into the pin while its own ramp runs, over VDD;
* constraints: 10 % push-out of CLK->Q (Q loaded with the second load index), the worst
  of the side-input states for RESET_B's pulse width.
* Delays and transitions use linear ramps; the kit's input waveform is not linear (its
  delay grows faster with input slew: at 0.0966 ns and 0.0234 pF the kit is 8-17 %
  slower than a linear ramp gives, while an RC-shaped edge of the same 20-80 % time
  gives 6-10 % more than the kit), so points above the first slew index carry that
  difference.

``calibrate(corner_name)`` -> rows; ``agreement_text(rows)`` -> summary.  Constraints
are searched by bisection (a count of steps, never a time limit).
"""
from __future__ import annotations

import dataclasses
import functools
import hashlib
import math
import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import sim, spec, tech
from ..build import build_dir
from . import deck as D
from . import libfile
from .deck import BenchError

INV, DFF = "sg13g2_inv_1", "sg13g2_dfrbpq_1"
KIT_CELLS = (INV, DFF)
NETLISTS = ("schematic", "extracted", "kpex_c")
KIT_LIB = ("libs.ref", "sg13g2_stdcell")

# ------------------------------------------------------------------ the kit's netlists


def kit_gds() -> Path:
    return tech.kit_file(*KIT_LIB, "gds", "sg13g2_stdcell.gds")


@functools.lru_cache(maxsize=None)
def kit_netlist(cell: str, source: str = "schematic") -> Path:
    """A ngspice file holding ``.subckt <cell>`` of the kit (see module docstring)."""
    if cell not in KIT_CELLS:
        raise BenchError(f"kit cell {cell!r} is not calibrated here; known: {', '.join(KIT_CELLS)}")
    if source == "schematic":
        kit_spice = tech.kit_file(*KIT_LIB, "spice", "sg13g2_stdcell.spice")
        m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b.*?$", kit_spice.read_text(),
                      re.M | re.S | re.I)
        if not m:
            raise BenchError(f"{kit_spice}: no .subckt {cell}")
        out = build_dir("libcheck", "kit", "schematic") / f"{cell}.spice"
        text = f"* {cell} from {kit_spice} (schematic: no wiring capacitance)\n{m.group(0)}\n"
        if not out.is_file() or out.read_text() != text:
            out.write_text(text)
        return out
    if source == "extracted":
        from ..verify.magic import magic_extract

        gds = kit_gds()
        key = hashlib.sha1(gds.read_bytes()).hexdigest()[:12]
        run_dir = build_dir("libcheck", "kit", "extract", cell, key)
        out = run_dir / f"{cell}.spice"
        if not out.is_file():
            tmp = Path(tempfile.mkdtemp(dir=run_dir, prefix="x"))
            os.replace(magic_extract(gds, cell, tmp, parasitic_c=True), out)
        return out
    if source == "kpex_c":
        from ..verify.pex import pex_run

        gds = kit_gds()
        key = hashlib.sha1(gds.read_bytes()).hexdigest()[:12]
        out = build_dir("libcheck", "kit", source, cell, key) / f"{cell}.spice"
        if not out.is_file():
            res = pex_run(gds, cell, build_dir("libcheck", "kit", source, cell, key, "run"),
                          mode="CC")
            tmp = out.with_suffix(".tmp")
            tmp.write_text(_ngspice_names(res.netlist.read_text()))
            os.replace(tmp, out)
        return out
    raise BenchError(f"netlist source {source!r}: use one of {', '.join(NETLISTS)}")


def _ngspice_names(text: str) -> str:
    """klayout-pex node names (``\\$12``, ``\\$10.$1.Metal1``) -> plain ngspice names."""
    def node(tok: str) -> str:
        return re.sub(r"[^A-Za-z0-9_]", "_", tok.replace("\\$", "n").replace("$", "n"))

    out = []
    for ln in text.splitlines():
        w = ln.split()
        if not w or ln.startswith("*") or w[0].startswith("."):
            out.append(ln)
        elif w[0][0] in "RrCc":
            out.append(" ".join([w[0], node(w[1]), node(w[2])] + w[3:]))
        elif w[0][0] in "Xx":
            k = next(i for i, t in enumerate(w) if t.startswith("sg13_"))
            out.append(" ".join([w[0]] + [node(t) for t in w[1:k]] + w[k:]))
        else:
            out.append(ln)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------ decks on a netlist file
def kit_deck(netlist: Path, cell: str, vdd: float, drive: dict, loads: dict | None = None, **kw) -> D.Deck:
    """deck.Deck on a kit netlist file: ``loads`` maps output pins to pF."""
    return D.Deck(cell, vdd, drive, netlist=netlist, loads=dict(loads or {}), **kw)


# ngspice 45 can stop with 'Timestep too small' when a time point lands a rounding error
# short of a PWL corner (seen with a 2 ps maximum step at a corner 5.9845 ns): the same deck
# with a slightly different maximum step runs.  One retry per deck, by count.
RETRY_TMAX = 0.9


def _jobs(decks, corner):
    return [sim.Job(deck=d.text(), name=f"libcheck/kit/{corner.name}/{n}", raw=False,
                    corner={"mos": D.MOS_SECTION[corner.process]}, temp_c=corner.temp_c) for d, n in decks]


def run_decks(decks: list[tuple[D.Deck, str]], corner: spec.RowCorner) -> list[dict[str, float]]:
    """Each deck's .meas values (lower-case names), the decks run in parallel."""
    res = sim.run_many(_jobs(decks, corner), keep_errors=True)
    again = [i for i, r in enumerate(res) if isinstance(r, Exception) and "timestep too small" in str(r).lower()]
    if again:
        retry = [(dataclasses.replace(decks[i][0], tmax_s=decks[i][0].tmax_s * RETRY_TMAX), decks[i][1])
                 for i in again]
        for i, r in zip(again, sim.run_many(_jobs(retry, corner), keep_errors=True)):
            res[i] = r
    for r in res:
        if isinstance(r, Exception):
            raise r
    return [{k.lower(): v for k, v in r.measures.items()} for r in res]


def meas_rail_charges(tag: str, inp: str, t0_s: float, t1_s: float) -> list[str]:
    """Charge out of VDD, into VSS and into the input pin ``inp`` between t0 and t1 (C)."""
    return [D.meas_charge(f"qdd_{tag}", t0_s, t1_s),
            f".meas tran qss_{tag} INTEG par('i(VSS)') FROM={t0_s:.4e} TO={t1_s:.4e}",
            f".meas tran qin_{tag} INTEG par('-i(V{inp})') FROM={t0_s:.4e} TO={t1_s:.4e}"]


def meas_pin_charge(tag: str, inp: str, t0_s: float, t1_s: float) -> str:
    return f".meas tran {tag} INTEG par('-i(V{inp})') FROM={t0_s:.4e} TO={t1_s:.4e}"


# ------------------------------------------------------------------ internal energy convention
# Decided from sg13g2_inv_1 (convention_text shows the numbers): the kit's rise_power does
# not grow with the load (slope ~0.02 pJ/pF against V^2 = 1.44 pJ/pF), so the whole load
# energy C V^2 of a rising output is taken out; and the kit's rise and fall values are
# nearly equal while the VDD energy of the two events differs by ~3x at light load -- the
# input pin's own charge runs through the rails (a falling input draws it from VDD, a
# rising one returns it).  Averaging the two rails removes that share: the internal
# energy of an event is V (Q_VDD + Q_VSS) / 2 - C_L V^2 / 2 for either output edge, i.e.
# E_VDD - C_L V^2 + Q_in V / 2 on a rising output and E_VDD + Q_in V / 2 on a falling one
# (Q_in the charge into the switching input pin, signed).
def internal_energy_pj(e_vdd_pj: float, outputs: tuple, load_pf: float, vdd: float,
                       q_in_pc: float | None = None) -> float:
    """Internal energy (pJ) of one input event whose VDD source delivered ``e_vdd_pj``.

    ``outputs``: ((pin, 'rise'|'fall'), ...) the outputs that switched, each loaded with
    ``load_pf``: every rising output's load energy C V^2 is taken out (the kit's slope);
    a falling output's load is discharged to VSS and costs VDD nothing.  ``q_in_pc``: the
    charge (pC) that flowed into the switching input pin during the event (positive for a
    rising input); half of it, times V, is put back -- the rail average the kit's split
    between rise and fall follows.  Without it the VDD-only value is returned, which on a
    small cell carries the input pin's charge (see convention_text)."""
    for out in outputs:
        if len(out) != 2 or out[1] not in ("rise", "fall"):
            raise BenchError(f"internal_energy_pj: output {out!r} is not (pin, 'rise'|'fall')")
    e = e_vdd_pj - sum(load_pf * vdd * vdd for _, edge in outputs if edge == "rise")
    if q_in_pc is not None:
        e += q_in_pc * vdd / 2
    return e


# ------------------------------------------------------------------ kit corner and Liberty
@dataclass(frozen=True)
class KitCorner:
    name: str
    lib: Path
    row: spec.RowCorner


def kit_corner(corner_name: str = "typ") -> KitCorner:
    """The STA corner of spec/library.toml: its kit Liberty and its process/VDD/temperature."""
    s = spec.load()
    sta = s.sta_corner(corner_name)
    row = s.row_corner(sta.row_lib)
    return KitCorner(corner_name, tech.kit_file(*KIT_LIB, "lib", sta.kit_lib), row)


@functools.lru_cache(maxsize=None)
def kit_library(path: Path) -> libfile.Library:
    return libfile.read(path)


def _timing(pin: libfile.Pin, related: str, ttype: str) -> libfile.Timing:
    for t in pin.timings:
        if t.related_pin == related and t.timing_type == ttype:
            return t
    raise BenchError(f"kit Liberty: pin {pin.name} has no {ttype} timing to {related}")


def _power(pin: libfile.Pin, related: str | None, when: str | None) -> libfile.InternalPower:
    for p in pin.internal_power:
        if p.related_pin == related and (p.when or None) == when:
            return p
    raise BenchError(f"kit Liberty: pin {pin.name} has no internal_power related {related} when {when}")


# ------------------------------------------------------------------ rows
def _row(cell, entry, point, kit, bench, unit, **extra) -> dict:
    ratio = kit / bench if bench else math.nan
    return {"cell": cell, "entry": entry, "point": point, "kit": kit, "bench": bench,
            "ratio": ratio, "unit": unit, **extra}


def _pt(slew_ns, load_pf=None) -> str:
    return f"{slew_ns:g}ns" + ("" if load_pf is None else f"/{load_pf:g}pF")


# ------------------------------------------------------------------ sg13g2_inv_1
INV_T_RISE_IN, INV_T_FALL_IN = 1.0e-9, 3.5e-9    # A rises (Y falls), then A falls (Y rises)
EVENT_S = 2.0e-9                                 # energy window after an edge: every node settled
PRE_S = 0.1e-9                                   # and before its ramp starts


def _window(t50_s: float, slew_ns: float) -> tuple[float, float]:
    return t50_s - D.ramp_s(slew_ns) / 2 - PRE_S, t50_s + EVENT_S


def _ramp(t50_s: float, slew_ns: float) -> tuple[float, float]:
    h = D.ramp_s(slew_ns) / 2
    return t50_s - h, t50_s + h


def inv_deck(net: Path, vdd: float, slew_ns: float, load_pf: float, cell: str = INV) -> D.Deck:
    """A rises at 1 ns and falls at 3.5 ns: both arcs, both events' rail charges, A's charge."""
    t1, t2 = INV_T_RISE_IN, INV_T_FALL_IN
    m = [D.meas_delay("d_fall", "A", True, "Y", False, vdd, t1 - 0.5e-9),
         D.meas_transition("t_fall", "Y", False, vdd, t1 - 0.5e-9),
         D.meas_delay("d_rise", "A", False, "Y", True, vdd, t2 - 0.5e-9),
         D.meas_transition("t_rise", "Y", True, vdd, t2 - 0.5e-9)]
    for tag, t in (("fall", t1), ("rise", t2)):     # named by Y's edge
        m += meas_rail_charges(tag, "A", *_window(t, slew_ns))
        m.append(meas_pin_charge(f"qramp_{tag}", "A", *_ramp(t, slew_ns)))
    return kit_deck(net, cell, vdd, {"A": D.pwl(0, [(t1, slew_ns), (t2, slew_ns)], vdd)}, {"Y": load_pf},
                   tstop_s=t2 + EVENT_S + 0.1e-9, meas=m)


def leak_deck(net: Path, cell: str, vdd: float, state: dict, loads: dict) -> D.Deck:
    """One static state by a DC operating point (a transient does not reach it: a node between
    two off transistors settles through their subthreshold currents, ~1/t, still nA after
    tens of ns).  ``leak`` (W): the power every source delivers -- VDD's and each input's
    (an input held high feeds its gates' tunnelling current; the kit counts it, see
    leakage_text); ``leakdd``: VDD's alone.  A bistable cell's state comes from
    :func:`leak_states` (nodesets)."""
    power = " + ".join([f"i(VDD)*{vdd:g}"] + [f"i(V{p})*v({p})" for p in state])
    m = [f"let leak = -({power})", "print leak", f"let leakdd = -i(VDD)*{vdd:g}", "print leakdd"]
    return kit_deck(net, cell, vdd, dict(state), loads, meas=m, analysis="op")


# ------------------------------------------------------------------ sg13g2_dfrbpq_1
DFF_T_QR, DFF_T_QF = 0.8e-9, 2.0e-9       # timing deck: the clock edges that raise / lower Q


def dff_timing_deck(net: Path, vdd: float, slew_ns: float, load_pf: float) -> D.Deck:
    """CLK->Q both edges: RESET_B released, D rises, CLK rises at 0.8 ns (Q rises), falls at
    1.3 ns, D falls at 1.5 ns, CLK rises at 2 ns (Q falls).  Fine steps: transitions."""
    r = D.ramp_s(slew_ns)
    clk = D.pwl(0, [(DFF_T_QR, slew_ns), (1.3e-9, slew_ns), (DFF_T_QF, slew_ns)], vdd)
    d = D.pwl(0, [(0.3e-9 + r, slew_ns), (1.5e-9, slew_ns)], vdd)
    rb = D.pwl(0, [(0.1e-9 + r / 2, slew_ns)], vdd)
    m = [D.meas_delay("d_rise", "CLK", True, "Q", True, vdd, DFF_T_QR - 0.2e-9),
         D.meas_transition("t_rise", "Q", True, vdd, DFF_T_QR - 0.2e-9),
         D.meas_delay("d_fall", "CLK", True, "Q", False, vdd, DFF_T_QF - 0.2e-9),
         D.meas_transition("t_fall", "Q", False, vdd, DFF_T_QF - 0.2e-9)]
    return kit_deck(net, DFF, vdd, {"CLK": clk, "D": d, "RESET_B": rb}, {"Q": load_pf},
                   tstop_s=DFF_T_QF + 0.8e-9, meas=m)


# Energy deck, one per (slew, load): RESET_B released at 0.3 ns (Q = 0), D rises at 1 ns, then
# CLK edges every 2 ns: 2 rise (Q rises), 4 fall, 6 rise (Q stays 1), 8 fall, D falls at 9.4,
# 10 rise (Q falls), 12 fall, 14 rise (Q stays 0); RESET_B falls at 16 (Q already 0).
# Each event's window is 1.2 ns: every node has settled (checked: 1.8 ns windows agree to 0.1 %).
DFF_RB_RISE, DFF_D_RISE, DFF_D_FALL, DFF_RB_FALL = 0.3e-9, 1.0e-9, 9.4e-9, 16.0e-9
DFF_CLK = (2e-9, 4e-9, 6e-9, 8e-9, 10e-9, 12e-9, 14e-9)
# clock events by name: (time, CLK edge, Q before, Q after, D)
DFF_EVENTS = {"clk_r_q_r": (2e-9, "rise", 0, 1, 1), "clk_f_d1q1": (4e-9, "fall", 1, 1, 1),
              "clk_r_d1q1": (6e-9, "rise", 1, 1, 1), "clk_r_q_f": (10e-9, "rise", 1, 0, 0),
              "clk_f_d0q0": (12e-9, "fall", 0, 0, 0), "clk_r_d0q0": (14e-9, "rise", 0, 0, 0)}
DFF_EVENT_S = 1.2e-9
ENERGY_TMAX_S = 10e-12    # charges to ~0.5 % (checked against 1 ps steps)


def dff_energy_deck(net: Path, vdd: float, slew_ns: float, load_pf: float) -> D.Deck:
    clk = D.pwl(0, [(t, slew_ns) for t in DFF_CLK], vdd)
    d = D.pwl(0, [(DFF_D_RISE, slew_ns), (DFF_D_FALL, slew_ns)], vdd)
    rb = D.pwl(0, [(DFF_RB_RISE, slew_ns), (DFF_RB_FALL, slew_ns)], vdd)
    m = []
    h = D.ramp_s(slew_ns) / 2
    for tag, (t, *_rest) in DFF_EVENTS.items():
        m += meas_rail_charges(tag, "CLK", t - h - PRE_S, t + DFF_EVENT_S)
        m.append(meas_pin_charge(f"qramp_{tag}", "CLK", *_ramp(t, slew_ns)))
    for tag, pin, t in (("d_rise", "D", DFF_D_RISE), ("d_fall", "D", DFF_D_FALL),
                        ("rb_rise", "RESET_B", DFF_RB_RISE), ("rb_fall", "RESET_B", DFF_RB_FALL)):
        m.append(meas_pin_charge(f"qramp_{tag}", pin, *_ramp(t, slew_ns)))
        m.append(meas_pin_charge(f"qfull_{tag}", pin, t - h - PRE_S, t + 0.25e-9))
    return kit_deck(net, DFF, vdd, {"CLK": clk, "D": d, "RESET_B": rb}, {"Q": load_pf},
                   tstop_s=DFF_RB_FALL + 0.6e-9, tmax_s=ENERGY_TMAX_S, meas=m)


# the twelve static states of the kit's leakage_power groups, reached in this order
# (Q follows from the sequence: reset, then captures); (CLK, D, RESET_B, Q)
DFF_LEAK_STATES = [(0, 0, 0, 0), (0, 1, 0, 0), (1, 1, 0, 0), (1, 0, 0, 0), (0, 0, 1, 0), (0, 1, 1, 0),
                   (1, 1, 1, 1), (1, 0, 1, 1), (0, 0, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (1, 0, 1, 0),
                   (1, 1, 1, 0)]
DFF_LEAK_SKIP = (10,)   # a step to the next state (D falls before the capture of 0): state 8 again
LEAK_HOLD_S = 2e-9      # the transient that walks the states holds each this long


def _when(state: tuple) -> str:
    names = ("CLK", "D", "RESET_B", "Q")
    return "&".join(n if v else f"!{n}" for n, v in zip(names, state))


def leak_states(net: Path, cell: str, vdd: float, states: list[dict], loads: dict,
                corner: spec.RowCorner, name: str) -> list[dict[str, float]]:
    """The leak_deck measures of each state.  A transient walks the states in order (so a
    latch holds what the sequence stored in it); every node's voltage at the end of each
    hold becomes the .nodeset of that state's operating point, which then settles the
    slow nodes exactly and stays in the same latch state."""
    drive = {}
    for p in states[0]:
        pts = [(0.0, states[0][p] * vdd)]
        for k in range(1, len(states)):
            t = k * LEAK_HOLD_S
            pts += [(t, states[k - 1][p] * vdd), (t + 10e-12, states[k][p] * vdd)]
        drive[p] = "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"
    walk = kit_deck(net, cell, vdd, drive, loads, tstop_s=len(states) * LEAK_HOLD_S, tmax_s=20e-12,
                   extra=[".options method=gear"])
    res = sim.run(walk.text(), corner={"mos": D.MOS_SECTION[corner.process]}, temp_c=corner.temp_c,
                  name=f"libcheck/kit/{corner.name}/{name}/walk", raw=True)
    vec = res.vectors()
    t = vec["time"]
    decks = []
    for k, state in enumerate(states):
        i = min(int(np.searchsorted(t, (k + 1) * LEAK_HOLD_S - 1e-12)), len(t) - 1)
        ns = [f".nodeset v({n[2:-1]})={vec[n][i]:.6g}" for n in vec if n.startswith("v(") and "." in n]
        d = leak_deck(net, cell, vdd, state, loads)
        d.extra = ns
        decks.append((d, f"{name}/op{k}"))
    return run_decks(decks, corner)


# ------------------------------------------------------------------ constraints of the flop
# Each constraint is a bisection on one time x (s): the smallest x at which the flop does
# the right thing.  'Right' (``criterion``):
#   "pushout": Q makes the expected edge, its delay from the clock (or reset) edge at most
#              PUSHOUT x the delay with x far from the edge, and Q settles on the expected
#              rail (within 10 % of VDD); for removal (Q must not move) Q stays below 10 %;
#   "passfail": Q ends on the expected side of 50 % (removal: never above 50 %).
PUSHOUT = 1.10
SETTLE_FRAC = 0.10
BISECT_STEPS = 10          # 0.9 ns searched to 0.9 ps
CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery", "removal",
               "mpw_high", "mpw_low", "mpw_low_reset", "mpw_low_reset_clk1")
# search interval (fail end, pass end) in ns; mpw's fail end is raised to one ramp
CONSTRAINT_RANGE_NS = {"setup_rise": (-0.3, 0.6), "setup_fall": (-0.3, 0.6), "hold_rise": (-0.5, 0.5),
                       "hold_fall": (-0.5, 0.5), "recovery": (-0.3, 0.6), "removal": (-0.5, 0.5),
                       "mpw_high": (0.0, 0.6), "mpw_low": (0.0, 0.6), "mpw_low_reset": (0.0, 0.6),
                       "mpw_low_reset_clk1": (0.0, 0.6)}
CONSTRAINT_TEND_S = 1.0e-9   # Q judged this long after the last edge that matters
CONSTRAINT_TMAX_S = 10e-12   # delays to ~0.1 ps (checked against 1 ps steps)


@dataclass(frozen=True)
class ConstraintSetup:
    """What one constraint deck drives and expects."""

    drive: dict            # pin -> PWL text
    ref_pin: str           # the edge Q's delay is measured from
    ref_rise: bool
    ref_after_s: float     # that edge is the first of its direction after this time
    q_rise: bool | None    # Q's expected edge; None: Q must stay low (removal)
    t_end_s: float


def _src(vdd, start, edges):
    """A PWL source; edges whose ramps overlap would give a PWL running back in time."""
    edges = sorted(edges)
    for (t1, s1), (t2, s2) in zip(edges, edges[1:]):
        if t2 - D.ramp_s(s2) / 2 <= t1 + D.ramp_s(s1) / 2:
            raise BenchError(f"constraint bench: edges at {t1 * 1e9:.4g} and {t2 * 1e9:.4g} ns overlap "
                             f"(slews {s1:g}, {s2:g} ns): the search interval is too wide for these slews")
    return D.pwl(start, edges, vdd)


def dff_constraint(kind: str, x_s: float, vdd: float, slew_ns: float, clk_slew_ns: float) -> ConstraintSetup:
    """The stimulus of constraint ``kind`` at offset ``x_s`` (see CONSTRAINTS).  ``slew_ns``:
    the constrained pin's transition (D, RESET_B; CLK for CLK's pulse widths)."""
    r = D.ramp_s(max(slew_ns, clk_slew_ns))
    rb0 = (0.1e-9 + r, slew_ns)                                   # RESET_B released: Q = 0
    preset = [(0.25e-9 + 2 * r, clk_slew_ns), (0.5e-9 + 3 * r, clk_slew_ns)]   # a pulse loading D = 1
    base = 0.6e-9 + 4 * r                                         # every preset edge is over
    tc = base + 0.6e-9 + r                                        # the edge the constraint is about
    end = tc + max(x_s, 0.0) + CONSTRAINT_TEND_S
    if kind == "setup_rise":
        drv = {"RESET_B": _src(vdd, 0, [rb0]), "D": _src(vdd, 0, [(tc - x_s, slew_ns)]),
               "CLK": _src(vdd, 0, [(tc, clk_slew_ns)])}
        return ConstraintSetup(drv, "CLK", True, tc - 0.3e-9, True, end)
    if kind == "setup_fall":
        drv = {"RESET_B": _src(vdd, 0, [rb0]), "D": _src(vdd, 1, [(tc - x_s, slew_ns)]),
               "CLK": _src(vdd, 0, preset + [(tc, clk_slew_ns)])}
        return ConstraintSetup(drv, "CLK", True, tc - 0.3e-9, False, end)
    if kind == "hold_rise":       # 0 captured (Q was 1), D rises x after the clock
        drv = {"RESET_B": _src(vdd, 0, [rb0]), "D": _src(vdd, 1, [(base, slew_ns), (tc + x_s, slew_ns)]),
               "CLK": _src(vdd, 0, preset + [(tc, clk_slew_ns)])}
        return ConstraintSetup(drv, "CLK", True, tc - 0.3e-9, False, end)
    if kind == "hold_fall":       # 1 captured (Q was 0), D falls x after the clock
        drv = {"RESET_B": _src(vdd, 0, [rb0]), "D": _src(vdd, 0, [(base, slew_ns), (tc + x_s, slew_ns)]),
               "CLK": _src(vdd, 0, [(tc, clk_slew_ns)])}
        return ConstraintSetup(drv, "CLK", True, tc - 0.3e-9, True, end)
    if kind == "recovery":        # RESET_B rises x before the clock; the clock must load D = 1
        drv = {"RESET_B": _src(vdd, 0, [(tc - x_s, slew_ns)]), "D": _src(vdd, 1, []),
               "CLK": _src(vdd, 0, [(tc, clk_slew_ns)])}
        return ConstraintSetup(drv, "CLK", True, tc - 0.3e-9, True, end)
    if kind == "removal":         # RESET_B rises x after the clock; the clock must not load D = 1
        drv = {"RESET_B": _src(vdd, 0, [(tc + x_s, slew_ns)]), "D": _src(vdd, 1, []),
               "CLK": _src(vdd, 0, [(tc, clk_slew_ns)])}
        return ConstraintSetup(drv, "CLK", True, tc - 0.3e-9, None, end)
    if kind == "mpw_high":        # CLK high for x: D = 1 must reach Q
        drv = {"RESET_B": _src(vdd, 0, [rb0]), "D": _src(vdd, 1, []),
               "CLK": _src(vdd, 0, [(base, slew_ns), (base + x_s, slew_ns)])}
        return ConstraintSetup(drv, "CLK", True, base - 0.3e-9, True, base + x_s + CONSTRAINT_TEND_S)
    if kind == "mpw_low":         # CLK low for x between two rising edges: D = 1 must be loaded
        drv = {"RESET_B": _src(vdd, 0, [rb0]), "D": _src(vdd, 0, [(preset[1][0], slew_ns)]),
               "CLK": _src(vdd, 0, [(preset[0][0], slew_ns), (base, slew_ns), (base + x_s, slew_ns)])}
        return ConstraintSetup(drv, "CLK", True, base, True, base + x_s + CONSTRAINT_TEND_S)
    if kind in ("mpw_low_reset", "mpw_low_reset_clk1"):   # RESET_B low for x: Q (1) must be cleared
        # CLK low (master transparent) or, _clk1, high (slave transparent) during the pulse
        clk = preset if kind == "mpw_low_reset" else preset[:1]
        drv = {"RESET_B": _src(vdd, 0, [rb0, (base, slew_ns), (base + x_s, slew_ns)]), "D": _src(vdd, 1, []),
               "CLK": _src(vdd, 0, clk)}
        return ConstraintSetup(drv, "RESET_B", False, base - 0.2e-9, False, base + x_s + CONSTRAINT_TEND_S)
    raise BenchError(f"unknown constraint {kind!r}; known: {', '.join(CONSTRAINTS)}")


def constraint_deck(net: Path, kind: str, x_s: float, vdd: float, slew_ns: float, clk_slew_ns: float,
                    load_pf: float) -> D.Deck:
    cs = dff_constraint(kind, x_s, vdd, slew_ns, clk_slew_ns)
    tg = cs.t_end_s - 0.05e-9
    # a guard node that crosses 50 % at tg whatever Q did, so the delay .meas always ends
    # (a delay at or past tg means Q never made its edge)
    q = "v(Q)" if cs.q_rise in (True, None) else f"({vdd:g}-v(Q))"
    extra = [f"BQG QG 0 V={{{q}+{vdd:g}*u(time-{tg:.4e})}}"]
    ti = "RISE" if cs.ref_rise else "FALL"
    lv = vdd * D.DELAY_LEVEL
    m = [f".meas tran tq TRIG v({cs.ref_pin}) VAL={lv:g} {ti}=1 TD={cs.ref_after_s:.4e} "
         f"TARG v(QG) VAL={lv:g} RISE=1 TD={cs.ref_after_s:.4e}",
         f".meas tran tref WHEN v({cs.ref_pin})={lv:g} {ti}=1 TD={cs.ref_after_s:.4e}",
         f".meas tran qend FIND v(Q) AT={cs.t_end_s:.4e}",
         f".meas tran qmax MAX v(Q) FROM={cs.ref_after_s:.4e} TO={cs.t_end_s:.4e}",
         f".meas tran tg PARAM='{tg:.4e}'"]
    return kit_deck(net, DFF, vdd, cs.drive, {"Q": load_pf}, tstop_s=cs.t_end_s + 0.02e-9,
                   tmax_s=CONSTRAINT_TMAX_S, meas=m, extra=extra)


def _verdict(kind: str, m: dict, ref: dict | None, vdd: float, criterion: str) -> bool:
    q_rise = dff_constraint(kind, 0.5e-9, vdd, 0.1, 0.1).q_rise
    tq, qend, qmax, tg = m["tq"], m["qend"], m["qmax"], m["tg"]
    made = m["tref"] + tq < tg - 1e-13    # Q's edge came before the guard's
    if criterion == "passfail":
        if q_rise is None:
            return qmax < 0.5 * vdd
        return qend > 0.5 * vdd if q_rise else qend < 0.5 * vdd
    if criterion != "pushout":
        raise BenchError(f"criterion {criterion!r}: use 'pushout' or 'passfail'")
    if q_rise is None:
        return qmax < SETTLE_FRAC * vdd
    settled = qend > (1 - SETTLE_FRAC) * vdd if q_rise else qend < SETTLE_FRAC * vdd
    if ref is None:
        return settled and made
    return settled and made and tq <= PUSHOUT * ref["tq"]


def search_constraints(net: Path, corner: spec.RowCorner, kinds, slew_ns: float, clk_slew_ns: float,
                       load_pf: float, criterion: str = "pushout", steps: int = BISECT_STEPS,
                       tag: str = "") -> dict[str, float]:
    """The smallest passing x (ns) of each constraint, all bisected side by side (one deck of
    each per step, run in parallel).  NaN when the pass end of the interval does not pass."""
    vdd = corner.vdd_v
    lo, hi = {}, {}
    for k in kinds:
        a, b = CONSTRAINT_RANGE_NS[k]
        if k.startswith("mpw"):    # a pulse at least one ramp wide (the PWL needs it)
            a = max(a, D.ramp_s(slew_ns) * 1e9 + 0.002)
        lo[k], hi[k] = a * 1e-9, b * 1e-9

    def batch(xs: dict) -> dict:
        decks = [(constraint_deck(net, k, x, vdd, slew_ns, clk_slew_ns, load_pf),
                  f"c{tag}/{criterion}/{k}") for k, x in xs.items()]
        return dict(zip(xs, run_decks(decks, corner)))

    ref = batch(hi)
    live = [k for k in kinds if _verdict(k, ref[k], None, vdd, criterion)]
    for _ in range(steps):
        mid = {k: (lo[k] + hi[k]) / 2 for k in live}
        for k, m in batch(mid).items():
            if _verdict(k, m, ref[k], vdd, criterion):
                hi[k] = mid[k]
            else:
                lo[k] = mid[k]
    return {k: (hi[k] * 1e9 if k in live else math.nan) for k in kinds}


# ------------------------------------------------------------------ the calibration
def _energy_row(cell, entry, point, kit, e_vdd_pj, q_in_pc, outputs, load_pf, vdd, event) -> dict:
    bench = internal_energy_pj(e_vdd_pj, outputs, load_pf, vdd, q_in_pc)
    vdd_only = internal_energy_pj(e_vdd_pj, outputs, load_pf, vdd)
    return _row(cell, entry, point, kit, bench, "pJ", e_vdd_pj=e_vdd_pj, q_in_pc=q_in_pc,
                vdd_only=vdd_only, event=event, load_pf=load_pf, vdd=vdd)


def _inv_rows(kc: KitCorner, net: Path, lib: libfile.Library) -> list[dict]:
    vdd, cell = kc.row.vdd_v, lib.cells[INV]
    arc = _timing(cell.pins["Y"], "A", "combinational")
    pw = _power(cell.pins["Y"], "A", None)
    t = arc.tables["cell_rise"]
    pts = [(s, c) for s in t.index_1[:2] for c in t.index_2[:2]]
    res = run_decks([(inv_deck(net, vdd, s, c), f"inv/{k}") for k, (s, c) in enumerate(pts)], kc.row)
    rows = []
    for (s, c), m in zip(pts, res):
        for edge in ("rise", "fall"):           # Y's edge
            rows.append(_row(INV, f"cell_{edge}", _pt(s, c), arc.tables[f"cell_{edge}"].at(s, c),
                             m[f"d_{edge}"] * 1e9, "ns"))
            rows.append(_row(INV, f"{edge}_transition", _pt(s, c), arc.tables[f"{edge}_transition"].at(s, c),
                             m[f"t_{edge}"] * 1e9, "ns"))
            rows.append(_energy_row(INV, f"{edge}_power", _pt(s, c), pw.tables[f"{edge}_power"].at(s, c),
                                    m[f"qdd_{edge}"] * vdd * 1e12, m[f"qin_{edge}"] * 1e12, (("Y", edge),),
                                    c, vdd, f"A {'falls' if edge == 'rise' else 'rises'}"))
    # pin capacitance: the charge into A while its own ramp runs, over VDD -- what the kit's
    # values follow; the whole-event charge (the output's Miller share once A has arrived)
    # is 25-30 % larger: the row's whole_event
    s0, c0 = pts[0]
    m = res[0]
    pin = cell.pins["A"]
    cr = abs(m["qramp_fall"]) / vdd * 1e12       # A rises while Y falls
    cf = abs(m["qramp_rise"]) / vdd * 1e12
    unit = lib.units["pf"]
    rows.append(_row(INV, "rise_capacitance", f"A {_pt(s0, c0)}", pin.attrs["rise_capacitance"] * unit, cr, "pF",
                     whole_event=abs(m["qin_fall"]) / vdd * 1e12))
    rows.append(_row(INV, "fall_capacitance", f"A {_pt(s0, c0)}", pin.attrs["fall_capacitance"] * unit, cf, "pF",
                     whole_event=abs(m["qin_rise"]) / vdd * 1e12))
    rows.append(_row(INV, "capacitance", f"A {_pt(s0, c0)}", pin.capacitance, (cr + cf) / 2, "pF"))
    rows += _leak_rows(kc, net, INV, [((1,), {"A": 1}), ((0,), {"A": 0})], {"Y": c0}, cell,
                       lambda st: "A&!Y" if st[0] else "!A&Y")
    return rows


def _leak_rows(kc, net, cellname, states, loads, cell, when_of) -> list[dict]:
    res = leak_states(net, cellname, kc.row.vdd_v, [d for _, d in states], loads, kc.row, f"{cellname}/leak")
    kit = dict(cell.leakage_power)
    rows, total = [], 0.0
    for (st, _), m in zip(states, res):
        w = when_of(st)
        total += m["leak"] * 1e12
        rows.append(_row(cellname, "leakage_power", w, kit[w], m["leak"] * 1e12, "pW", vdd_only=m["leakdd"] * 1e12))
    rows.append(_row(cellname, "cell_leakage_power", f"mean of {len(res)} states", cell.cell_leakage_power,
                     total / len(res), "pW"))
    return rows


def _dff_rows(kc: KitCorner, net: Path, lib: libfile.Library, criterion: str) -> list[dict]:
    vdd, cell = kc.row.vdd_v, lib.cells[DFF]
    q, clk = cell.pins["Q"], cell.pins["CLK"]
    arc = _timing(q, "CLK", "rising_edge")
    t = arc.tables["cell_rise"]
    pts = [(s, c) for s in t.index_1[:2] for c in t.index_2[:2]]
    epts = [pts[0], pts[-1]]
    decks = [(dff_timing_deck(net, vdd, s, c), f"dff/t{k}") for k, (s, c) in enumerate(pts)]
    decks += [(dff_energy_deck(net, vdd, s, c), f"dff/e{k}") for k, (s, c) in enumerate(epts)]
    res = run_decks(decks, kc.row)
    rows = []
    for (s, c), m in zip(pts, res[:len(pts)]):
        for edge in ("rise", "fall"):
            rows.append(_row(DFF, f"cell_{edge}", f"CLK->Q {_pt(s, c)}", arc.tables[f"cell_{edge}"].at(s, c),
                             m[f"d_{edge}"] * 1e9, "ns"))
            rows.append(_row(DFF, f"{edge}_transition", f"CLK->Q {_pt(s, c)}",
                             arc.tables[f"{edge}_transition"].at(s, c), m[f"t_{edge}"] * 1e9, "ns"))
    qp = _power(q, "CLK", None)
    for (s, c), m in zip(epts, res[len(pts):]):
        def ev(tag):
            return m[f"qdd_{tag}"] * vdd * 1e12, m[f"qin_{tag}"] * 1e12
        # Q switches: the kit puts the event on Q's arc (the CLK pin's group for that state is 0)
        for tag, edge in (("clk_r_q_r", "rise"), ("clk_r_q_f", "fall")):
            rows.append(_energy_row(DFF, f"{edge}_power", f"CLK->Q {_pt(s, c)}", qp.tables[f"{edge}_power"].at(s, c),
                                    *ev(tag), (("Q", edge),), c, vdd, tag))
        # Q holds: the CLK pin's own group for the state before the edge.  The kit's
        # (D * RESET_B * Q) fall_power is twice its (!D * RESET_B * !Q) one and equals its
        # (D * RESET_B * !Q) fall (the master flipping); with Q = D = 1 the master holds 1
        # already and nothing flips, so the bench finds half: a kit value, not a method gap
        for tag, when, edge in (("clk_r_d1q1", "(D * RESET_B * Q)", "rise"), ("clk_f_d1q1", "(D * RESET_B * Q)", "fall"),
                                ("clk_r_d0q0", "(!D * RESET_B * !Q)", "rise"),
                                ("clk_f_d0q0", "(!D * RESET_B * !Q)", "fall")):
            rows.append(_energy_row(DFF, f"CLK {edge}_power", f"when {when} {_pt(s)}",
                                    _power(clk, None, when).tables[f"{edge}_power"].at(s, None), *ev(tag), (),
                                    0.0, vdd, tag))
        if (s, c) == epts[0]:
            unit = lib.units["pf"]
            for pin, tag in (("CLK", "clk_r_d1q1"), ("D", "d_rise"), ("RESET_B", "rb_rise")):
                key_r = f"qramp_{tag}"
                key_f = {"CLK": "qramp_clk_f_d1q1", "D": "qramp_d_fall", "RESET_B": "qramp_rb_fall"}[pin]
                cr, cf = abs(m[key_r]) / vdd * 1e12, abs(m[key_f]) / vdd * 1e12
                p = cell.pins[pin]
                rows.append(_row(DFF, "rise_capacitance", f"{pin} {_pt(s)}", p.attrs["rise_capacitance"] * unit, cr, "pF"))
                rows.append(_row(DFF, "fall_capacitance", f"{pin} {_pt(s)}", p.attrs["fall_capacitance"] * unit, cf, "pF"))
                rows.append(_row(DFF, "capacitance", f"{pin} {_pt(s)}", p.capacitance, (cr + cf) / 2, "pF"))
    rows += _constraint_rows(kc, net, cell, t.index_1[0], t.index_2[CONSTRAINT_LOAD_INDEX], criterion)
    states = [(st, dict(zip(("CLK", "D", "RESET_B"), st[:3]))) for st in DFF_LEAK_STATES]
    leak = _leak_rows(kc, net, DFF, states, {"Q": pts[0][1]}, cell, _when)
    # the step state (a repeat) is measured but not a row of its own
    keep = [r for k, r in enumerate(leak[:-1]) if k not in DFF_LEAK_SKIP]
    mean = sum(r["bench"] for r in keep) / len(keep)
    rows += keep + [_row(DFF, "cell_leakage_power", f"mean of {len(keep)} states", cell.cell_leakage_power, mean, "pW")]
    return rows


# The kit's constraints fit a Q load of its second load index (0.0234 pF) best: with the
# 10 % pushout criterion the load sets how much later Q may come (checked at 0.001, 0.0234
# and 0.1 pF: 0.0234 puts every constraint within 10 ps of the kit, 0.001 misses by 15 ps).
CONSTRAINT_LOAD_INDEX = 1
# constraint -> (pin, related pin, timing_type, table) in the kit Liberty; mpw: (pin, pin, type, table)
KIT_CONSTRAINT = {"setup_rise": ("D", "CLK", "setup_rising", "rise_constraint"),
                  "setup_fall": ("D", "CLK", "setup_rising", "fall_constraint"),
                  "hold_rise": ("D", "CLK", "hold_rising", "rise_constraint"),
                  "hold_fall": ("D", "CLK", "hold_rising", "fall_constraint"),
                  "recovery": ("RESET_B", "CLK", "recovery_rising", "rise_constraint"),
                  "removal": ("RESET_B", "CLK", "removal_rising", "rise_constraint"),
                  "mpw_high": ("CLK", "CLK", "min_pulse_width", "rise_constraint"),
                  "mpw_low": ("CLK", "CLK", "min_pulse_width", "fall_constraint"),
                  "mpw_low_reset": ("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint")}


def _constraint_rows(kc, net, cell, slew_ns, load_pf, criterion) -> list[dict]:
    found = search_constraints(net, kc.row, CONSTRAINTS, slew_ns, slew_ns, load_pf, criterion, tag="dff")
    # RESET_B's pulse: the worse of CLK low and CLK high during it
    found["mpw_low_reset"] = max(found.pop("mpw_low_reset"), found.pop("mpw_low_reset_clk1"))
    rows = []
    for k, (pin, rel, ttype, table) in KIT_CONSTRAINT.items():
        tab = _timing(cell.pins[pin], rel, ttype).tables[table]
        kit = tab.at(slew_ns, slew_ns if tab.index_2 else None)
        r = _row(DFF, k, f"{pin}/{rel} {_pt(slew_ns)}/{_pt(slew_ns)} Q {load_pf:g}pF", kit, found[k], "ns")
        r["diff_ps"] = (kit - found[k]) * 1e3
        rows.append(r)
    return rows


def calibrate(corner_name: str = "typ", netlist: str = "schematic", criterion: str = "pushout") -> list[dict]:
    """Bench vs kit Liberty rows for sg13g2_inv_1 and sg13g2_dfrbpq_1 at an STA corner of
    spec/library.toml (its kit Liberty, MOS corner, VDD and temperature).  Each row: cell,
    entry, point, kit (the Liberty value), bench, ratio (kit / bench), unit; energy rows
    also carry e_vdd_pj, q_in_pc, vdd_only (the VDD-only internal energy); constraint
    rows diff_ps (kit - bench)."""
    if netlist not in NETLISTS:
        raise BenchError(f"netlist {netlist!r}: use one of {', '.join(NETLISTS)}")
    kc = kit_corner(corner_name)
    lib = kit_library(kc.lib)
    for c in KIT_CELLS:
        if c not in lib.cells:
            raise BenchError(f"{kc.lib}: no cell {c}")
    rows = _inv_rows(kc, kit_netlist(INV, netlist), lib)
    rows += _dff_rows(kc, kit_netlist(DFF, netlist), lib, criterion)
    for r in rows:
        r.update(corner=corner_name, netlist=netlist)
    return rows


# ------------------------------------------------------------------ summaries
TOL = {"delay": 0.05, "transition": 0.05, "power": 0.10, "capacitance": 0.10, "leakage": 0.10}
TOL_CONSTRAINT_PS = 10.0


def family(entry: str) -> str:
    if "leakage" in entry:
        return "leakage"
    if entry.startswith("cell_"):
        return "delay"
    if entry.endswith("_transition"):
        return "transition"
    if entry.endswith("_power"):
        return "power"
    if "capacitance" in entry:
        return "capacitance"
    return "constraint"


def agreement_text(rows: list[dict]) -> str:
    """The worst row of each entry family and entry (|ratio - 1|; constraints |kit - bench|
    in ps), against the libcheck tolerances."""
    out = []
    fams: dict[str, list[dict]] = {}
    for r in rows:
        fams.setdefault(family(r["entry"]), []).append(r)
    for fam, rs in fams.items():
        if fam == "constraint":
            w = max(rs, key=lambda r: abs(r["diff_ps"]) if math.isfinite(r["diff_ps"]) else math.inf)
            ok = all(math.isfinite(r["diff_ps"]) and abs(r["diff_ps"]) <= TOL_CONSTRAINT_PS for r in rs)
            out.append(f"{fam}: worst {w['cell']} {w['entry']} {w['point']}: kit {w['kit'] * 1e3:.1f} ps, "
                       f"bench {w['bench'] * 1e3:.1f} ps ({w['diff_ps']:+.1f} ps; tolerance "
                       f"{TOL_CONSTRAINT_PS:g} ps) -> {'within' if ok else 'OUTSIDE'}")
            continue
        w = max(rs, key=lambda r: abs(r["ratio"] - 1) if math.isfinite(r["ratio"]) else math.inf)
        n_out = sum(1 for r in rs if not (math.isfinite(r["ratio"]) and abs(r["ratio"] - 1) <= TOL[fam]))
        out.append(f"{fam}: worst {w['cell']} {w['entry']} {w['point']}: kit {w['kit']:.5g}, bench "
                   f"{w['bench']:.5g} {w['unit']} (ratio {w['ratio']:.3f}; tolerance {TOL[fam]:.0%}); "
                   f"{n_out} of {len(rs)} outside")
    return "\n".join(out)


def table_text(rows: list[dict]) -> str:
    """Every row as a Markdown table."""
    lines = ["| cell | entry | point | kit | bench | kit/bench | unit |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        extra = f" ({r['diff_ps']:+.1f} ps)" if "diff_ps" in r else ""
        lines.append(f"| {r['cell']} | {r['entry']} | {r['point']} | {r['kit']:.5g} | {r['bench']:.5g} | "
                     f"{r['ratio']:.3f}{extra} | {r['unit']} |")
    return "\n".join(lines)


def convention_text(rows: list[dict]) -> str:
    """How the kit counts internal energy, from the sg13g2_inv_1 and flop energy rows: the
    slope of rise_power against load, then kit / bench for VDD-only and rail-average."""
    inv = [r for r in rows if r["cell"] == INV and r["entry"] == "rise_power"]
    by_slew: dict[str, list[dict]] = {}
    for r in inv:
        by_slew.setdefault(r["point"].split("/")[0], []).append(r)
    out = []
    for slew, rs in by_slew.items():
        if len(rs) < 2:
            continue
        a, b = sorted(rs, key=lambda r: r["load_pf"])[:2]
        dl = b["load_pf"] - a["load_pf"]
        k_slope = (b["kit"] - a["kit"]) / dl
        e_slope = (b["e_vdd_pj"] - a["e_vdd_pj"]) / dl
        out.append(f"{INV} rise_power at {slew}: kit slope {k_slope:.3f} pJ/pF; bench VDD energy slope "
                   f"{e_slope:.3f} pJ/pF (V^2 = {a['vdd'] ** 2:.3f}: a rising output's load draws C V^2 from "
                   f"VDD); the kit's slope is ~0, so the whole C V^2 is taken out (C V^2 / 2 would leave "
                   f"{a['vdd'] ** 2 / 2:.2f} pJ/pF)")
    for r in rows:
        if "vdd_only" in r and r["entry"].endswith("_power") and "leakage" not in r["entry"]:
            out.append(f"{r['cell']} {r['entry']} {r['point']} ({r['event']}): kit {r['kit']:.5f} pJ; "
                       f"VDD-only {r['vdd_only']:.5f} (kit/bench {r['kit'] / r['vdd_only']:.3f}); rail average "
                       f"{r['bench']:.5f} (kit/bench {r['ratio']:.3f})")
    return "\n".join(out)


def leakage_text(rows: list[dict]) -> str:
    """kit / bench for each leakage state, counting VDD alone and VDD plus the inputs."""
    out = []
    for r in rows:
        if r["entry"] == "leakage_power":
            out.append(f"{r['cell']} {r['point']}: kit {r['kit']:.2f} pW; VDD alone {r['vdd_only']:.2f} "
                       f"(kit/bench {r['kit'] / r['vdd_only']:.3f}); every source {r['bench']:.2f} "
                       f"(kit/bench {r['ratio']:.3f})")
    return "\n".join(out)
