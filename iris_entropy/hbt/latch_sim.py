"""Simulated CLK->Q delay of a series-gated CML D-latch (spice/delay/latch_bench.spice).

Bench choices (the cells themselves are another module's job):

* all six devices npn13G2(Nx), self-heating on (kit default);
* loads: kit ``rppd`` sized at design time (27 degC, typical) for
  R = swing / I_tail, width from the kit's current-density figure
  (``rppdG2_ikspec``, A per um of width); length from a two-point calibration
  simulation of the kit model, so nothing retypes the resistor equations;
* ideal tail current source (and, for keep-alive, ideal trickle sources);
* clock: ideal differential source, common level VCC - V_LS - swing/2,
  fast 2 ps edge (the delay model is a step-response model);
* data: ideal levels behind R_SRC = R_load (Thevenin equivalent of a CML driver);
* fanout: one identical latch held transparent;
* every device's VCE stays below :data:`VCE_LIMIT_V` (checked from the
  transient, error otherwise) and no kit SOA warning is allowed.
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass, replace

from .. import sim
from ..errors import IrisError
from ..tech import pcell_param
from . import bench

VCC_V = 2.5
V_LS_V = 0.9          # clock level shift below the data levels (about one VBE)
VCE_LIMIT_V = 1.4     # each device, whole transient
SWING_V = 0.3         # design single-ended swing (V), differential 0.6 V
T_EDGE_S = 2e-12      # clock edge 0-100 %
T_D_EDGE_S = 20e-12   # data edge (data settles long before the clock)
T_HOLD_S, T_DATA_S, T_CLK_S, T_STOP_S = 1.0e-9, 2.0e-9, 3.0e-9, 4.0e-9
T_MAX_S = 0.2e-12     # largest time step: resolution of the delay
W_MIN_UM = 0.5


class LatchSimError(IrisError):
    """The latch bench left its operating limits (VCE) or gave no delay."""


@dataclass(frozen=True)
class LatchPoint:
    """One latch configuration.  Currents in A, voltages in V.

    ``k_keep``: fraction of the total current moved from the lower (clock) pair
    to the upper pairs as constant trickles (k/2 of the total each).
    ``r_scale``: load resistors scaled by this (equal-swing comparisons).
    """

    i_total_a: float
    nx: int = 1
    temp_c: float = 27.0
    corner: str = "hbt_typ"
    k_keep: float = 0.0
    swing_v: float = SWING_V
    r_scale: float = 1.0
    vcc_v: float = VCC_V

    @property
    def r_design_ohm(self) -> float:
        return self.r_scale * self.swing_v / self.i_total_a


@dataclass
class LatchResult:
    point: LatchPoint
    tpd_s: float
    swing_hold_v: float   # held (latched) single-ended swing before the clock edge
    swing_on_v: float     # transparent swing at the end
    vce_max_v: float
    r_load_ohm: float     # the rppd's resistance at temp/corner (calibration deck)
    c_rppd_f: float       # rppd parasitic capacitance seen at its output end


def rppd_width_um(i_a: float) -> float:
    """Width (um) for the kit's current-density figure (A/um), at least W_MIN_UM."""
    ik_a_per_um = pcell_param("rppdG2_ikspec")
    return round(max(W_MIN_UM, i_a / ik_a_per_um), 2)


_RPPD_DECK = """
V1 a 0 dc 1 ac 1
XR1 a 0 0 rppd w={w}u l={l1}u b=0
V2 c 0 dc 1 ac 1
XR2 c 0 0 rppd w={w}u l={l2}u b=0
V3 e 0 dc 0 ac 1
XR3 e f 0 rppd w={w}u l={l3}u b=0
Vf f 0 dc 0
.control
op
let r1 = -1/i(V1)
let r2 = -1/i(V2)
print r1 r2
ac lin 1 1e9 1e9
* rppd parasitic: current into the driven end minus the current out of the far (AC-grounded) end
let cp = imag(-i(V3) - i(Vf)) / (2*pi*1e9)
let cp = real(cp)
print cp
.endc
"""


@functools.lru_cache(maxsize=None)
def rppd_calibration(w_um: float, temp_c: float, corner: str, l3_um: float = 1.0) -> tuple[float, float, float]:
    """(ohm at l=0 (heads), ohm per um of length, parasitic F at length l3_um) of a rppd."""
    l1, l2 = 2.0, 20.0
    res = sim.run(_RPPD_DECK.format(w=w_um, l1=l1, l2=l2, l3=l3_um), corner=corner, temp_c=temp_c,
                  name=f"rppd/w{w_um:g}_l{l3_um:.4g}_t{temp_c:g}_{corner}")
    r1, r2 = res["r1"], res["r2"]
    slope = (r2 - r1) / (l2 - l1)
    return r1 - slope * l1, slope, res["cp"]


def rppd_length_um(r_ohm: float, w_um: float) -> float:
    """Length (um) that gives r_ohm at 27 degC, typical (design time)."""
    head, slope, _ = rppd_calibration(w_um, 27.0, "hbt_typ")
    l_um = (r_ohm - head) / slope
    l_min = pcell_param("rppd_minL") * 1e6
    if l_um < l_min:
        raise LatchSimError(f"rppd w={w_um} um cannot be as low as {r_ohm:.1f} ohm (l={l_um:.3f} um < {l_min})")
    return round(l_um, 3)


def rppd_at(w_um: float, l_um: float, temp_c: float, corner) -> tuple[float, float]:
    """(resistance ohm, parasitic capacitance F at the driven end) of a rppd at temp/corner."""
    corner = sim.corner_of(corner)
    head, slope, cp = rppd_calibration(w_um, float(temp_c), corner.hbt, l_um)
    return head + slope * l_um, cp


# DUT and fanout devices: (collector, emitter) node names in the bench
_DEVICES = {
    "x1": ("qb", "n1", "q", "n1", "qb", "n2", "q", "n2", "n1", "t", "n2", "t"),
    "x2": ("fqb", "n1", "fq", "n1", "fqb", "n2", "fq", "n2", "n1", "t", "n2", "t"),
}


def _vce_meas() -> str:
    lines = []
    for inst, nodes in _DEVICES.items():
        for j in range(6):
            c, e = nodes[2 * j], nodes[2 * j + 1]
            cn = c if c in ("q", "qb", "fq", "fqb") else f"{inst}.{c}"
            lines.append(f".meas tran vce_{inst}_q{j + 1} max par('v({cn})-v({inst}.{e})')")
    return "\n".join(lines)


def deck(p: LatchPoint) -> tuple[str, float, float]:
    """(deck text, rppd width um, rppd length um) for one latch point."""
    if not (0.0 <= p.k_keep < 1.0):
        raise LatchSimError(f"keep-alive fraction k={p.k_keep} outside [0, 1)")
    w_um = rppd_width_um(p.i_total_a)
    l_um = rppd_length_um(p.r_design_ohm, w_um)
    r_nom = p.r_design_ohm
    v_hi = p.vcc_v
    v_lo = p.vcc_v - p.swing_v
    clk_mid = p.vcc_v - V_LS_V - p.swing_v / 2
    subs = dict(
        NX=p.nx, RL_W=f"{w_um:g}u", RL_L=f"{l_um:g}u",
        I_LOWER_A=f"{p.i_total_a * (1 - p.k_keep):.6g}", I_KEEP_A=f"{p.i_total_a * p.k_keep / 2:.6g}",
        VCC_V=f"{p.vcc_v:g}", V_CLK_HI=f"{clk_mid + p.swing_v / 2:.6g}", V_CLK_LO=f"{clk_mid - p.swing_v / 2:.6g}",
        V_D_HI=f"{v_hi:.6g}", V_D_LO=f"{v_lo:.6g}", R_SRC_OHM=f"{r_nom:.6g}",
        T_HOLD=f"{T_HOLD_S:g}", T_DATA=f"{T_DATA_S:g}", T_CLK=f"{T_CLK_S:g}", T_STOP=f"{T_STOP_S:g}",
        T_EDGE=f"{T_EDGE_S:g}", T_D_EDGE=f"{T_D_EDGE_S:g}", T_STEP=f"{T_MAX_S:g}", T_MAX=f"{T_MAX_S:g}",
        T_MEAS=f"{T_CLK_S - 0.1e-9:g}", T_SWING=f"{T_CLK_S - 0.05e-9:g}", VCE_MEAS=_vce_meas(),
    )
    return bench.fill("latch_bench.spice", **subs), w_um, l_um


def point_name(p: LatchPoint, tag: str = "latch") -> str:
    return (f"{tag}/nx{p.nx}_i{p.i_total_a * 1e6:.1f}u_k{p.k_keep:g}_rs{p.r_scale:.4g}"
            f"_t{p.temp_c:g}_{p.corner}")


def job(p: LatchPoint, tag: str = "latch") -> sim.Job:
    text, _, _ = deck(p)
    return sim.Job(text, corner=p.corner, temp_c=p.temp_c, name=point_name(p, tag), soa_is_error=True, raw=False)


def result_of(p: LatchPoint, res: sim.Result) -> LatchResult:
    vce = max(v for k, v in res.measures.items() if k.startswith("vce_"))
    if vce >= VCE_LIMIT_V:
        worst = max((k for k in res.measures if k.startswith("vce_")), key=res.measures.get)
        raise LatchSimError(f"deck {res.deck}: {worst} reaches {vce:.3f} V >= {VCE_LIMIT_V} V")
    tpd = res["tpd"]
    if not (0 < tpd < T_STOP_S - T_CLK_S):
        raise LatchSimError(f"deck {res.deck}: implausible delay {tpd:g} s")
    w_um = rppd_width_um(p.i_total_a)
    l_um = rppd_length_um(p.r_design_ohm, w_um)
    r_ohm, c_f = rppd_at(w_um, l_um, p.temp_c, p.corner)
    return LatchResult(p, tpd, res["swing_hold"], res["swing_on"], vce, r_ohm, c_f)


def simulate(points: list[LatchPoint], workers: int | None = None, tag: str = "latch") -> list[LatchResult]:
    """Simulate latch points in parallel."""
    # calibrate the resistors first (serially, cached) so parallel runs do not race on it
    for p in points:
        w = rppd_width_um(p.i_total_a)
        l_um = rppd_length_um(p.r_design_ohm, w)
        rppd_at(w, l_um, p.temp_c, p.corner)
    results = sim.run_many([job(p, tag) for p in points], workers=workers)
    return [result_of(p, r) for p, r in zip(points, results)]


def equal_swing_point(p: LatchPoint, swing_target_v: float, swing_now_v: float) -> LatchPoint:
    """The same point with loads scaled so the held swing becomes swing_target_v."""
    if swing_now_v <= 0:
        raise LatchSimError(f"held swing {swing_now_v} V: cannot scale to equal swing")
    return replace(p, r_scale=p.r_scale * swing_target_v / swing_now_v)
