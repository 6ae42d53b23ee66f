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
import os
from concurrent.futures import ThreadPoolExecutor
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
# Time windows: fixed phases for every point.  Self-heating is on, and the
# device temperatures drift during the phases (the kit card's Rth*Cth is several ns
# at Nx=1); fixed phases give every point the same thermal history (devices
# start at the DC temperatures of the transparent state).  0.5 ns settles the
# slowest point (5 % bias, about 8 output time constants) to under 0.1 %.  The largest step scales with a
# rough output time constant R_design * C_WINDOW_F (only the step, never a result).
PHASE_S = 0.5e-9
C_WINDOW_F = 30e-15
STEP_DIV, STEP_MIN_S, STEP_MAX_S = 100.0, 0.2e-12, 2e-12


@dataclass(frozen=True)
class Timing:
    """Transient windows (s): clock falls at hold, D rises at data, clock rises at clk."""

    hold: float
    data: float
    clk: float
    stop: float
    step: float


def timing(r_design_ohm: float) -> Timing:
    step = min(STEP_MAX_S, max(STEP_MIN_S, r_design_ohm * C_WINDOW_F / STEP_DIV))
    return Timing(PHASE_S, 2 * PHASE_S, 3 * PHASE_S, 4 * PHASE_S, step)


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


def _rppd_deck(geoms: list[tuple[float, float]]) -> str:
    """One deck measuring many rppd (w_um, l_um): DC resistance and the
    capacitance seen at the driven end with the far end AC-grounded."""
    lines, echo_r, echo_c = [], [], []
    for i, (w, l_um) in enumerate(geoms):
        lines += [f"Va{i} a{i} 0 dc 1 ac 1", f"XR{i} a{i} f{i} 0 rppd w={w:g}u l={l_um:g}u b=0",
                  f"Vf{i} f{i} 0 dc 0"]
        echo_r.append(f"let r{i} = 1/i(Vf{i})")
        # parasitic: current into the driven end minus the current out of the far end
        echo_c.append(f"let c{i} = real(imag(-i(Va{i}) - i(Vf{i})) / (2*pi*1e9))")
    body = "\n".join(lines)
    ctl = ["op"] + echo_r + [f'echo "RPPD_R {i} $&r{i}"' for i in range(len(geoms))]
    ctl += ["ac lin 1 1e9 1e9"] + echo_c + [f'echo "RPPD_C {i} $&c{i}"' for i in range(len(geoms))]
    return body + "\n.control\n" + "\n".join(ctl) + "\n.endc\n"


_RPPD_CACHE: dict[tuple, tuple[float, float]] = {}


def rppd_measure(geoms, temp_c: float, corner) -> dict[tuple[float, float], tuple[float, float]]:
    """{(w_um, l_um): (resistance ohm, parasitic F)} at temp_c and corner; one ngspice run, cached."""
    corner = sim.corner_of(corner)
    temp_c = float(temp_c)
    todo = sorted({g for g in geoms if (g, temp_c, corner.hbt) not in _RPPD_CACHE})
    if todo:
        # folder unique per process and geometry set (parallel test workers)
        tag = f"{os.getpid()}_{abs(hash(tuple(todo))) % 10**10}"
        res = sim.run(_rppd_deck(todo), corner=corner, temp_c=temp_c,
                      name=f"rppd/t{temp_c:g}_{corner.hbt}_{tag}")
        vals: dict[int, list] = {}
        for line in res.stdout.splitlines():
            tok = line.strip().strip('"').split()
            if tok and tok[0] in ("RPPD_R", "RPPD_C"):
                vals.setdefault(int(tok[1]), [None, None])[tok[0] == "RPPD_C"] = float(tok[2])
        for i, g in enumerate(todo):
            r, c = vals.get(i, [None, None])
            if r is None or c is None or not (r > 0 and c > 0):
                raise LatchSimError(f"deck {res.deck}: no resistance/capacitance for rppd w,l={g}")
            _RPPD_CACHE[(g, temp_c, corner.hbt)] = (r, c)
    return {g: _RPPD_CACHE[(g, temp_c, corner.hbt)] for g in geoms}


@functools.lru_cache(maxsize=None)
def rppd_line(w_um: float) -> tuple[float, float]:
    """(ohm at l=0, ohm per um) of a rppd of width w_um at 27 degC, typical (design time)."""
    l1, l2 = 2.0, 20.0
    m = rppd_measure([(w_um, l1), (w_um, l2)], 27.0, "hbt_typ")
    r1, r2 = m[(w_um, l1)][0], m[(w_um, l2)][0]
    slope = (r2 - r1) / (l2 - l1)
    return r1 - slope * l1, slope


def rppd_length_um(r_ohm: float, w_um: float) -> float:
    """Length (um) that gives r_ohm at 27 degC, typical (design time)."""
    head, slope = rppd_line(w_um)
    l_um = (r_ohm - head) / slope
    l_min = pcell_param("rppd_minL") * 1e6
    if l_um < l_min:
        raise LatchSimError(f"rppd w={w_um} um cannot be as low as {r_ohm:.1f} ohm (l={l_um:.3f} um < {l_min})")
    return round(l_um, 3)


def rppd_geometry(p: "LatchPoint") -> tuple[float, float]:
    w_um = rppd_width_um(p.i_total_a)
    return w_um, rppd_length_um(p.r_design_ohm, w_um)


def prepare_rppd(points) -> None:
    """Size and measure every point's load resistor: one run for the design
    lines (all widths), one per (temperature, corner) for the geometries."""
    widths = sorted({rppd_width_um(p.i_total_a) for p in points})
    geoms = [(w, l) for w in widths for l in (2.0, 20.0)]
    rppd_measure(geoms, 27.0, "hbt_typ")
    groups: dict[tuple, set] = {}
    for p in points:
        groups.setdefault((float(p.temp_c), sim.corner_of(p.corner).hbt), set()).add(rppd_geometry(p))
    jobs = list(groups.items())
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        list(pool.map(lambda kv: rppd_measure(sorted(kv[1]), kv[0][0], kv[0][1]), jobs))


def rppd_at(w_um: float, l_um: float, temp_c: float, corner) -> tuple[float, float]:
    """(resistance ohm, parasitic capacitance F at the driven end) of a rppd at temp/corner."""
    return rppd_measure([(w_um, l_um)], temp_c, corner)[(w_um, l_um)]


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
    tm = timing(p.r_design_ohm)
    subs = dict(
        NX=p.nx, RL_W=f"{w_um:g}u", RL_L=f"{l_um:g}u",
        I_LOWER_A=f"{p.i_total_a * (1 - p.k_keep):.6g}", I_KEEP_A=f"{p.i_total_a * p.k_keep / 2:.6g}",
        VCC_V=f"{p.vcc_v:g}", V_CLK_HI=f"{clk_mid + p.swing_v / 2:.6g}", V_CLK_LO=f"{clk_mid - p.swing_v / 2:.6g}",
        V_D_HI=f"{v_hi:.6g}", V_D_LO=f"{v_lo:.6g}", R_SRC_OHM=f"{r_nom:.6g}",
        T_HOLD=f"{tm.hold:.6g}", T_DATA=f"{tm.data:.6g}", T_CLK=f"{tm.clk:.6g}", T_STOP=f"{tm.stop:.6g}",
        T_EDGE=f"{T_EDGE_S:g}", T_D_EDGE=f"{T_D_EDGE_S:g}", T_STEP=f"{tm.step:.4g}", T_MAX=f"{tm.step:.4g}",
        T_MEAS=f"{tm.clk - 0.5 * (tm.clk - tm.data):.6g}", T_SWING=f"{tm.clk - 0.05 * (tm.clk - tm.data):.6g}",
        T_ON=f"{tm.stop - 0.02 * (tm.stop - tm.clk):.6g}", VCE_MEAS=_vce_meas(),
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
    tm = timing(p.r_design_ohm)
    if not (0 < tpd < tm.stop - tm.clk):
        raise LatchSimError(f"deck {res.deck}: implausible delay {tpd:g} s")
    r_ohm, c_f = rppd_at(*rppd_geometry(p), p.temp_c, p.corner)
    return LatchResult(p, tpd, res["swing_hold"], res["swing_on"], vce, r_ohm, c_f)


def simulate(points: list[LatchPoint], workers: int | None = None, tag: str = "latch") -> list[LatchResult]:
    """Simulate latch points in parallel."""
    # size and measure the load resistors first (few batched runs, cached)
    prepare_rppd(points)
    results = sim.run_many([job(p, tag) for p in points], workers=workers)
    return [result_of(p, r) for p, r in zip(points, results)]


def equal_swing_point(p: LatchPoint, swing_target_v: float, swing_now_v: float) -> LatchPoint:
    """The same point with loads scaled so the held swing becomes swing_target_v."""
    if swing_now_v <= 0:
        raise LatchSimError(f"held swing {swing_now_v} V: cannot scale to equal swing")
    return replace(p, r_scale=p.r_scale * swing_target_v / swing_now_v)
