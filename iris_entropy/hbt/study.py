"""The latch-delay study behind reports/delay_model.md: simulation vs model,
the paper's observations, keep-alive.  Pure computation; the report module
writes files.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from . import delay_model, ft, latch_sim

NX = 1
VCE_NORM_V = 1.0      # peak-fT current used for normalisation: VCE 1.0 V (latch devices run at 0.6-1.1 V)
FRACTIONS = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)
TEMPS_C = (-40.0, 27.0, 125.0)
KEEP_K = (0.0, 0.1, 0.2, 0.3)
KEEP_FRACTIONS = (0.1, 0.2, 0.3, 0.4, 0.6, 1.0)
KEEP_TEMP_C = 27.0
CORNER_SPOT = (("hbt_bcs", (0.1, 0.4, 1.0)), ("hbt_wcs", (0.1, 0.4, 1.0)))
MODEL_TOL = 0.15      # the goal, 10-100 % of peak-fT current
GOAL_RANGE = (0.1, 1.0)


def i_peak_a(temp_c: float, corner: str = "hbt_typ") -> float:
    return ft.peak_ft_current_ma(NX, temp_c, corner, VCE_NORM_V) * 1e-3


@dataclass
class Row:
    """One simulated latch point with its model values."""

    temp_c: float
    corner: str
    fraction: float          # I_total / I_peak-fT
    k_keep: float
    r_scale: float
    i_total_ma: float
    r_load_ohm: float
    sim_ps: float
    swing_hold_mv: float
    swing_on_mv: float
    vce_max_v: float
    model_ps: float | None = None          # conventional latches only
    model_large_signal_ps: float | None = None
    model_no_load_ps: float | None = None
    model_c_load_ff: float | None = None

    @property
    def err(self) -> float | None:
        return None if self.model_ps is None else self.model_ps / self.sim_ps - 1


def conventional_points() -> list[latch_sim.LatchPoint]:
    pts = [latch_sim.LatchPoint(i_peak_a(t) * f, nx=NX, temp_c=t) for t in TEMPS_C for f in FRACTIONS]
    for corner, fracs in CORNER_SPOT:
        pts += [latch_sim.LatchPoint(i_peak_a(27.0, corner) * f, nx=NX, temp_c=27.0, corner=corner) for f in fracs]
    return pts


def keep_points() -> list[latch_sim.LatchPoint]:
    i_pk = i_peak_a(KEEP_TEMP_C)
    return [latch_sim.LatchPoint(i_pk * f, nx=NX, temp_c=KEEP_TEMP_C, k_keep=k)
            for k in KEEP_K if k > 0 for f in KEEP_FRACTIONS]


def _row(r: latch_sim.LatchResult, with_model: bool) -> Row:
    p = r.point
    row = Row(p.temp_c, p.corner, p.i_total_a / i_peak_a(p.temp_c, p.corner), p.k_keep, p.r_scale,
              p.i_total_a * 1e3, r.r_load_ohm, r.tpd_s * 1e12, r.swing_hold_v * 1e3, r.swing_on_v * 1e3,
              r.vce_max_v)
    if with_model:
        kw = dict(i_tail_a=p.i_total_a, nx=p.nx, r_load_ohm=r.r_load_ohm, swing_v=p.swing_v,
                  temp_c=p.temp_c, corner=p.corner, c_res_f=r.c_rppd_f)
        main = delay_model.latch_delay(**kw)
        row.model_ps = main.tpd_s * 1e12
        row.model_c_load_ff = main.c_load.total_f * 1e15
        row.model_large_signal_ps = delay_model.latch_delay(**kw, be_charge="large_signal").tpd_s * 1e12
        row.model_no_load_ps = delay_model.latch_delay(**kw, include_load=False).tpd_s * 1e12
    return row


def run_all(workers=None, progress=print) -> tuple[list[Row], list[Row]]:
    """(conventional rows, keep-alive rows incl. equal-swing reruns)."""
    conv_pts = conventional_points()
    keep_pts = keep_points()
    progress(f"latch: {len(conv_pts)} conventional + {len(keep_pts)} keep-alive points")
    res = latch_sim.simulate(conv_pts + keep_pts, workers=workers)
    conv = [_row(r, True) for r in res[:len(conv_pts)]]
    keep = [_row(r, False) for r in res[len(conv_pts):]]
    # equal held swing: scale the keep-alive loads to the conventional held swing
    ref = {round(r.fraction, 4): r for r in conv if r.temp_c == KEEP_TEMP_C and r.corner == "hbt_typ"}
    eq_pts = []
    for r, p in zip(keep, keep_pts):
        target = ref[round(r.fraction, 4)].swing_hold_mv
        eq_pts.append(latch_sim.equal_swing_point(p, target, r.swing_hold_mv))
    progress(f"latch: {len(eq_pts)} equal-swing keep-alive points")
    keep += [_row(r, False) for r in latch_sim.simulate(eq_pts, workers=workers)]
    return conv, keep


def speed_ratio(conv: list[Row], temp_c: float, f_num: float, f_den: float) -> float:
    """Speed (1/delay) at f_num over speed at f_den, typical corner."""
    d = {round(r.fraction, 4): r.sim_ps for r in conv if r.temp_c == temp_c and r.corner == "hbt_typ"}
    return d[round(f_den, 4)] / d[round(f_num, 4)]


def keep_table(conv: list[Row], keep: list[Row]) -> list[dict]:
    """Speed-up of keep-alive vs conventional at equal total current, and at equal held swing."""
    base = {round(r.fraction, 4): r for r in conv if r.temp_c == KEEP_TEMP_C and r.corner == "hbt_typ"}
    out = []
    for k in KEEP_K:
        for f in KEEP_FRACTIONS:
            b = base[round(f, 4)]
            if k == 0:
                out.append(dict(k=k, fraction=f, conv_ps=b.sim_ps, ka_ps=b.sim_ps, swing_mv=b.swing_hold_mv,
                                speedup_equal_i=0.0, ka_eq_swing_ps=b.sim_ps, swing_eq_mv=b.swing_hold_mv,
                                speedup_equal_swing=0.0))
                continue
            same = [r for r in keep if r.k_keep == k and round(r.fraction, 4) == round(f, 4)]
            eq_i = next(r for r in same if r.r_scale == 1.0)
            eq_s = next(r for r in same if r.r_scale != 1.0)
            out.append(dict(k=k, fraction=f, conv_ps=b.sim_ps, ka_ps=eq_i.sim_ps, swing_mv=eq_i.swing_hold_mv,
                            speedup_equal_i=b.sim_ps / eq_i.sim_ps - 1, ka_eq_swing_ps=eq_s.sim_ps,
                            swing_eq_mv=eq_s.swing_hold_mv, speedup_equal_swing=b.sim_ps / eq_s.sim_ps - 1))
    return out


def model_error_summary(conv: list[Row], attr: str = "model_ps") -> dict:
    """Largest |model/sim - 1| per temperature over GOAL_RANGE (typical corner), and overall."""
    out = {}
    for t in TEMPS_C:
        errs = [getattr(r, attr) / r.sim_ps - 1 for r in conv
                if r.temp_c == t and r.corner == "hbt_typ" and GOAL_RANGE[0] - 1e-9 <= r.fraction <= GOAL_RANGE[1] + 1e-9]
        out[t] = max(errs, key=abs)
    out["all"] = max(out.values(), key=abs)
    return out
