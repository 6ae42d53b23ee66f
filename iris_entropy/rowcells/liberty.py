"""Liberty characterisation of the row cells by ngspice on the Magic-extracted netlists.

Corners (``CORNERS``): tt 1.2 V at -40/27/125 degC, ss 1.08 V/125 degC, ff 1.32 V/-40 degC.
Thresholds: delay at 50 % of VDD, transition 20..80 % (as the kit's Liberty).
Units: ns, pF, V, uA; energies (internal_power) in pJ, leakage in pW.

Per combinational arc: NLDM cell_rise/fall and rise/fall_transition over
input transition x output load, and internal power from the VDD charge.
Per flip-flop: CLK->Q tables, setup and hold (bisection on the D edge until the
wrong value is captured), minimum CLK pulse width (bisection).  Input pin
capacitance from the charge the input source delivers on a rising edge.
Leakage: VDD current averaged over every static input state.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import numpy as np

from .. import sim
from .func_check import MOS_SECTION
from .netlist import Subckt, to_ngspice

SLEWS_NS = (0.02, 0.15, 0.6)          # input transition 20..80 %
LOADS_PF = (0.001, 0.01, 0.04)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float


CORNERS = (
    Corner("tt_1p20V_m40C", "tt", 1.2, -40.0),
    Corner("tt_1p20V_27C", "tt", 1.2, 27.0),
    Corner("tt_1p20V_125C", "tt", 1.2, 125.0),
    Corner("ss_1p08V_125C", "ss", 1.08, 125.0),
    Corner("ff_1p32V_m40C", "ff", 1.32, -40.0),
)


@dataclass(frozen=True)
class Arc:
    out: str
    inp: str
    sense: str          # positive_unate / negative_unate / non_unate
    side: tuple = ()    # ((pin, 0/1), ...) other inputs held static


# the arcs characterised per cell (side inputs chosen so the input toggles the output)
COMB_ARCS = {
    "irb_puf_sw_1": [Arc("Y0", "A0", "negative_unate", (("A1", 0), ("S", 0))),
                     Arc("Y0", "A1", "negative_unate", (("A0", 0), ("S", 1))),
                     Arc("Y0", "S", "non_unate", (("A0", 1), ("A1", 0))),
                     Arc("Y1", "A1", "negative_unate", (("A0", 0), ("S", 0))),
                     Arc("Y1", "A0", "negative_unate", (("A1", 0), ("S", 1))),
                     Arc("Y1", "S", "non_unate", (("A0", 0), ("A1", 1)))],
    "irb_vn_1": [Arc("V", "A", "non_unate", (("B", 0),)),
                 Arc("V", "B", "non_unate", (("A", 0),)),
                 Arc("Q", "A", "positive_unate", (("B", 0),)),
                 Arc("Q", "B", "negative_unate", (("A", 1),))],
}
FLOPS = {"irb_samp_dff_1": ("CLK", "D", "Q"), "irb_samp_dff_2": ("CLK", "D", "Q")}


def _ramp_full_s(slew_ns):
    return slew_ns * 1e-9 / 0.6  # 0..100 % ramp whose 20..80 % part lasts slew_ns


def _crossings(t, y, level):
    s = np.sign(y - level)
    idx = np.where(s[:-1] * s[1:] < 0)[0]
    return [t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]) for i in idx]


def _first_after(t, y, level, t0):
    cs = [c for c in _crossings(t, y, level) if c > t0]
    if not cs:
        raise AssertionError(f"no crossing of {level:.3f} V after {t0 * 1e9:.3f} ns")
    return cs[0]


def _vec(vec, node):
    key = next((k for k in vec if k.lower() == f"v({node.lower()})"), None)
    if key is None:
        raise KeyError(f"no vector for node {node}: {sorted(vec)[:8]}")
    return vec[key]


def _cur(vec, src):
    key = next(k for k in vec if k.lower() == f"i({src.lower()})")
    return vec[key]


# ------------------------------------------------------------------ combinational
T_RISE_S, T_FALL_S, T_END_S = 1e-9, 6e-9, 11e-9


def comb_deck(sub: Subckt, arc: Arc, slew_ns: float, vdd: float) -> str:
    r = _ramp_full_s(slew_ns)
    lines = [to_ngspice(sub), f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    lines.append(f"VIN {arc.inp} 0 PWL(0 0 {T_RISE_S:.4e} 0 {T_RISE_S + r:.4e} {vdd} "
                 f"{T_FALL_S:.4e} {vdd} {T_FALL_S + r:.4e} 0)")
    for pin, val in arc.side:
        lines.append(f"V{pin} {pin} 0 {val * vdd}")
    outs = [p for p in sub.pins if p not in ("VDD", "VSS") and p != arc.inp and p not in dict(arc.side)]
    for k, load in enumerate(LOADS_PF):
        # one DUT per load, its own VDD source so the supply charge is per load
        lines.append(f"VDD{k} VDD{k} 0 {vdd}")
        conn = []
        for p in sub.pins:
            if p == "VDD":
                conn.append(f"VDD{k}")
            elif p in outs:
                conn.append(f"{p}_{k}")
            else:
                conn.append(p)
        lines.append(f"X{k} {' '.join(conn)} {sub.name}")
        for p in outs:
            lines.append(f"C{p}_{k} {p}_{k} 0 {load}p")
    lines.append(f".tran 2p {T_END_S:.4e}")
    return "\n".join(lines) + "\n"


def comb_measure(vec, arc: Arc, slew_ns: float, vdd: float):
    """Per load: (delay after the input rise, out transition, delay after fall, transition,
    energy pJ of the rise event, of the fall event), plus the input pin cap (pF)."""
    t = vec["time"]
    r = _ramp_full_s(slew_ns)
    rows = []
    for k, load in enumerate(LOADS_PF):
        y = _vec(vec, f"{arc.out}_{k}")
        res = {}
        for t_in, label in ((T_RISE_S, "in_rise"), (T_FALL_S, "in_fall")):
            t50_in = t_in + r / 2
            t50 = _first_after(t, y, vdd / 2, t_in)
            lo = _first_after(t, y, 0.2 * vdd, t_in)
            hi = _first_after(t, y, 0.8 * vdd, t_in)
            out_rises = y[np.searchsorted(t, t50 + 1e-9 if t50 + 1e-9 < t[-1] else t[-1]) - 1] > vdd / 2
            tr = abs(hi - lo)
            i = _cur(vec, f"VDD{k}")
            w = (t > t_in) & (t < t_in + 4.5e-9)
            q = -np.trapezoid(i[w], t[w])           # charge delivered by VDD (C)
            e = q * vdd * 1e12                      # pJ
            if out_rises:
                e -= load * 1e-12 * vdd * vdd * 1e12  # remove the energy stored in the load
            res[label] = (t50 - t50_in, tr, bool(out_rises), e)
        rows.append(res)
    iin = _cur(vec, "VIN")
    w = (t > T_RISE_S) & (t < T_RISE_S + r + 1e-9)
    qin = -np.trapezoid(iin[w], t[w])
    cin_pf = qin / vdd / 3 * 1e12                  # three DUTs share the input
    return rows, cin_pf


# ------------------------------------------------------------------ flip-flops
def flop_deck(sub: Subckt, pins, vdd, d_rise_s, d_fall_s, clk_edges_s, clk_slew_ns=0.05, load_pf=0.005,
              clk_high_s=1.0e-9, t_end_s=None):
    clk, d, q = pins
    r = _ramp_full_s(clk_slew_ns)
    pts = ["0 0"]
    for te in clk_edges_s:
        pts.append(f"{te - r / 2:.5e} 0 {te + r / 2:.5e} {vdd} {te + clk_high_s - r / 2:.5e} {vdd} "
                   f"{te + clk_high_s + r / 2:.5e} 0")
    rd = _ramp_full_s(0.05)
    dpts = f"0 0 {d_rise_s - rd / 2:.5e} 0 {d_rise_s + rd / 2:.5e} {vdd} {d_fall_s - rd / 2:.5e} {vdd} {d_fall_s + rd / 2:.5e} 0"
    end = t_end_s or (clk_edges_s[-1] + 2.5e-9)
    lines = [to_ngspice(sub), f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f"VCLK {clk} 0 PWL({' '.join(pts)})", f"VD {d} 0 PWL({dpts})",
             f"CQ {q} 0 {load_pf}p", f"X0 {' '.join(sub.pins)} {sub.name}", f".tran 2p {end:.4e}"]
    return "\n".join(lines) + "\n"


@dataclass
class Characterised:
    cell: str
    corner: Corner
    area_um2: float
    pin_cap_pf: dict = field(default_factory=dict)
    leakage_pw: float = 0.0
    comb: dict = field(default_factory=dict)    # (out, inp) -> dict of tables
    flop: dict = field(default_factory=dict)


def _run(jobs):
    return sim.run_many([sim.Job(deck=d, corner={"mos": MOS_SECTION[c.process]}, temp_c=c.temp_c, name=n)
                         for d, c, n in jobs])


def characterise_comb(cell: str, sub: Subckt, corner: Corner, tag: str) -> dict:
    jobs, keys = [], []
    for arc in COMB_ARCS[cell]:
        for s_i, slew in enumerate(SLEWS_NS):
            jobs.append((comb_deck(sub, arc, slew, corner.vdd_v), corner,
                         f"lib_{tag}_{cell}_{corner.name}_{arc.out}_{arc.inp}_{s_i}"))
            keys.append((arc, s_i))
    results = _run(jobs)
    tables = {}
    caps = {}
    for (arc, s_i), res in zip(keys, results):
        rows, cin = comb_measure(res.vectors(), arc, SLEWS_NS[s_i], corner.vdd_v)
        caps.setdefault(arc.inp, []).append(cin)
        tb = tables.setdefault((arc.out, arc.inp), {"arc": arc, "cell_rise": np.zeros((3, 3)),
                                                    "cell_fall": np.zeros((3, 3)), "rise_transition": np.zeros((3, 3)),
                                                    "fall_transition": np.zeros((3, 3)), "rise_power": np.zeros((3, 3)),
                                                    "fall_power": np.zeros((3, 3))})
        for l_i, row in enumerate(rows):
            for label in ("in_rise", "in_fall"):
                delay, tr, out_rises, e = row[label]
                kind = "rise" if out_rises else "fall"
                tb[f"cell_{kind}"][s_i, l_i] = delay * 1e9
                tb[f"{kind}_transition"][s_i, l_i] = tr * 1e9
                tb[f"{kind}_power"][s_i, l_i] = e
    return {"tables": tables, "caps": {p: float(np.mean(v)) for p, v in caps.items()}}


def leakage_pw(sub: Subckt, corner: Corner, tag: str) -> float:
    ins = [p for p in sub.pins if p not in ("VDD", "VSS")]
    from .netlist import cell_cdl
    from .row_layout import pin_directions
    dirs = pin_directions(cell_cdl(sub.name))   # directions from the hand CDL's *.PININFO
    inputs = [p for p in ins if dirs[p] == "INPUT"]
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    step = 3e-9
    lines = [to_ngspice(sub), f"VDD VDD 0 {corner.vdd_v}", "VSS VSS 0 0"]
    for k, pin in enumerate(inputs):
        pts = []
        for i, st in enumerate(states):
            v = st[k] * corner.vdd_v
            pts.append(f"{i * step + (1e-12 if i else 0):.5e} {v} {(i + 1) * step - 1e-12:.5e} {v}")
        lines.append(f"V{pin} {pin} 0 PWL({' '.join(pts)})")
    lines += [f"X0 {' '.join(sub.pins)} {sub.name}", f".tran 10p {len(states) * step:.4e}"]
    res = sim.run("\n".join(lines) + "\n", corner={"mos": MOS_SECTION[corner.process]}, temp_c=corner.temp_c,
                  name=f"lib_{tag}_{sub.name}_{corner.name}_leak")
    vec = res.vectors()
    t, i = vec["time"], _cur(vec, "VDD")
    vals = [abs(float(np.interp((k + 0.97) * step, t, i))) for k in range(len(states))]
    return float(np.mean(vals)) * corner.vdd_v * 1e12


def characterise_flop(cell: str, sub: Subckt, corner: Corner, tag: str) -> dict:
    clk, d, q = FLOPS[cell]
    vdd = corner.vdd_v
    # CLK->Q tables: D settled long before; capture 1 then 0
    edges = (2e-9, 6e-9)
    jobs, keys = [], []
    for s_i, slew in enumerate(SLEWS_NS):
        for l_i, load in enumerate(LOADS_PF):
            jobs.append((flop_deck(sub, FLOPS[cell], vdd, 0.5e-9, 4.5e-9, edges, slew, load, 2e-9, 10e-9),
                         corner, f"lib_{tag}_{cell}_{corner.name}_ckq_{s_i}_{l_i}"))
            keys.append((s_i, l_i))
    out = {k: np.zeros((3, 3)) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for (s_i, l_i), res in zip(keys, _run(jobs)):
        vec = res.vectors()
        t, y = vec["time"], _vec(vec, q)
        for te, kind in ((edges[0], "rise"), (edges[1], "fall")):
            t50 = _first_after(t, y, vdd / 2, te - 0.3e-9)
            lo = _first_after(t, y, 0.2 * vdd, te - 0.3e-9)
            hi = _first_after(t, y, 0.8 * vdd, te - 0.3e-9)
            out[f"cell_{kind}"][s_i, l_i] = (t50 - te) * 1e9
            out[f"{kind}_transition"][s_i, l_i] = abs(hi - lo) * 1e9
    out["setup_rise"], out["setup_fall"], out["hold_rise"], out["hold_fall"] = (
        _constraint(cell, sub, corner, tag, kind) for kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"))
    out["min_pulse_width_high"] = _min_pulse(cell, sub, corner, tag)
    return out


def _captures(vec, q, vdd, t_check, want):
    t, y = vec["time"], _vec(vec, q)
    v = float(np.interp(t_check, t, y))
    return (v > 0.5 * vdd) == bool(want)


def _bisect(fn_ok, lo, hi, steps=7):
    """fn_ok(x) is True at hi and False at lo; returns the smallest passing x (to the step)."""
    if not fn_ok(hi) or fn_ok(lo):
        raise AssertionError(f"bisection bracket [{lo}, {hi}] does not straddle the pass/fail edge")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if fn_ok(mid):
            hi = mid
        else:
            lo = mid
    return hi


def _constraint(cell, sub, corner, tag, kind):
    """Setup: the latest D edge before CLK that is still captured (ns, positive = before).
    Hold: the earliest D edge after CLK that no longer disturbs the captured value."""
    clk, d, q = FLOPS[cell]
    vdd = corner.vdd_v
    te = 3e-9
    counter = [0]

    def sim_one(offset_ns):
        counter[0] += 1
        td = te + offset_ns * 1e-9
        if kind == "setup_rise":      # D rises at td (before CLK): Q must be 1
            deck = flop_deck(sub, FLOPS[cell], vdd, td, 20e-9, (1e-9, te), t_end_s=te + 2e-9, clk_high_s=0.8e-9)
            want = 1
        elif kind == "setup_fall":    # D high, falls at td: Q must be 0
            deck = flop_deck(sub, FLOPS[cell], vdd, 0.2e-9, td, (1.2e-9, te), t_end_s=te + 2e-9, clk_high_s=0.8e-9)
            want = 0
        elif kind == "hold_rise":     # D low at the edge, rises at td after it: Q must stay 0
            deck = flop_deck(sub, FLOPS[cell], vdd, td, 20e-9, (1e-9, te), t_end_s=te + 2e-9, clk_high_s=0.8e-9)
            want = 0
        else:                         # hold_fall: D high at the edge, falls at td: Q must stay 1
            deck = flop_deck(sub, FLOPS[cell], vdd, 0.2e-9, td, (1.2e-9, te), t_end_s=te + 2e-9, clk_high_s=0.8e-9)
            want = 1
        res = sim.run(deck, corner={"mos": MOS_SECTION[corner.process]}, temp_c=corner.temp_c,
                      name=f"lib_{tag}_{cell}_{corner.name}_{kind}")
        return _captures(res.vectors(), q, vdd, te + 1.5e-9, want)

    if kind.startswith("setup"):
        # offset (ns) of D before CLK: passes for large offsets
        x = _bisect(lambda s: sim_one(-s), -0.5, 1.0)
        return x
    x = _bisect(lambda h: sim_one(h), -0.5, 1.0)
    return x


def _min_pulse(cell, sub, corner, tag):
    clk, d, q = FLOPS[cell]
    vdd = corner.vdd_v

    def ok(width_ns):
        # D=1 at the first pulse, D=0 at the second: both must be captured
        deck = flop_deck(sub, FLOPS[cell], vdd, 0.2e-9, 2.0e-9, (1.0e-9, 3.0e-9), clk_slew_ns=0.02,
                         clk_high_s=width_ns * 1e-9, t_end_s=5e-9)
        res = sim.run(deck, corner={"mos": MOS_SECTION[corner.process]}, temp_c=corner.temp_c,
                      name=f"lib_{tag}_{cell}_{corner.name}_mpw")
        vec = res.vectors()
        return _captures(vec, q, vdd, 2.9e-9, 1) and _captures(vec, q, vdd, 4.9e-9, 0)
    return _bisect(ok, 0.0, 0.9)
