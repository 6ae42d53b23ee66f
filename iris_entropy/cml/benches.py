"""Drive the spice/hbt benches through iris_entropy.sim and measure the cells.

A bench file holds ``@NAME@`` placeholders; :func:`render` fills them (the DUT
netlist path among them, so a bench runs unchanged on an extracted netlist).
Every bench prints the tail currents at the operating point and writes the
transient to build/sim/<run>/out.raw; the measurements below read it.

Units: seconds and volts inside, ps / GHz / mA only in the returned dicts
whose keys say so (``delay_ps``, ``f_ghz``, ``i_tail_ma`` ...).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import sim
from ..build import REPO, build_dir
from ..verify import limits
from . import design, netlist

BENCH_DIR = REPO / "spice" / "hbt"
VDD_V = design.VDD_V


class BenchError(design.IrisError):
    """A bench could not be rendered or its waveforms do not allow a measurement."""


# ------------------------------------------------------------------ rendering
def bench_path(bench: str) -> Path:
    path = BENCH_DIR / f"{bench}.spice"
    if not path.exists():
        raise BenchError(f"no bench {bench!r} at {path}")
    return path


def render(bench: str, params: dict[str, object]) -> str:
    """Bench text with every ``@NAME@`` replaced; a missing value is an error."""
    text = bench_path(bench).read_text()

    def sub(m: re.Match) -> str:
        key = m.group(1)
        if key not in params:
            raise BenchError(f"bench {bench}: no value for placeholder @{key}@")
        return str(params[key])

    # comment lines name the placeholders; only netlist lines are filled
    return "\n".join(line if line.lstrip().startswith("*") else re.sub(r"@([A-Z_]+)@", sub, line)
                     for line in text.splitlines()) + "\n"


def _netlists(cell: str, overrides: dict[str, str] | None, tag: str) -> tuple[Path, Path]:
    bias = netlist.spice_netlist("irb_bias")
    extra = ""
    if cell == "irb_cml_latch" and tag.endswith("div"):
        extra = (BENCH_DIR / "tb_div2_latch.spice").read_text()
    text = netlist.cdl_to_spice(netlist.hierarchy_cdl(cell, overrides)) + extra
    path = build_dir("hbt", "netlists") / f"{tag}.spice"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path, bias


# ------------------------------------------------------------------ job spec
@dataclass
class Spec:
    """One bench run: which cell (and variant), where, and bench parameters."""

    bench: str                 # buf, latch, div2, ro5, arb, cml2cmos
    cell: str                  # cell whose devices are measured
    corner: str = "hbt_typ"
    temp_c: float = 27.0
    vcc_v: float = design.VCC_V
    params: dict = field(default_factory=dict)
    overrides: dict = field(default_factory=dict)   # cell -> CDL text (mutations, other cuts)
    variant: str = ""          # label of the overrides, part of the run name
    dut: str | None = None     # subcircuit name under test (default: cell)

    def __post_init__(self):
        netlist.check_cell(self.cell)
        design.check_corner(self.corner)
        self.temp_c = design.check_temp_c(self.temp_c)

    @property
    def name(self) -> str:
        extra = "-".join(f"{k}{_fmt(v)}" for k, v in sorted(self.params.items()) if k not in _NOT_IN_NAME)
        parts = [self.bench, self.variant or self.cell, self.corner, f"{self.temp_c:g}C", f"{self.vcc_v:g}V"]
        if extra:
            parts.append(extra)
        return "hbt/" + "_".join(p for p in parts if p)


_NOT_IN_NAME = {"A_PWL", "A_PWL_N", "B_PWL", "B_PWL_N", "SKEWS", "BIAS_INST"}


def _fmt(v) -> str:
    if isinstance(v, float):
        return f"{v:.4g}"
    return re.sub(r"[^\w.+-]", "", str(v))[:24]


_PIN_NETS = {
    "buf": {"IN_P": "in_p", "IN_N": "in_n", "OUT_P": "out_p", "OUT_N": "out_n", "VBIAS": "vbias", "VCC": "vcc", "VSS": "0"},
    "latch": {"D_P": "d_p", "D_N": "d_n", "CLK_P": "clk_p", "CLK_N": "clk_n", "Q_P": "q_p", "Q_N": "q_n",
              "VBIAS": "vbias", "VCC": "vcc", "VSS": "0"},
    "div2": {"CLK_P": "clk_p", "CLK_N": "clk_n", "OUT_P": "out_p", "OUT_N": "out_n", "VBIAS": "vbias", "VCC": "vcc", "VSS": "0"},
    "ro5": {"EN_P": "en_p", "EN_N": "en_n", "OUT_P": "out_p", "OUT_N": "out_n", "VBIAS": "vbias", "VCC": "vcc", "VSS": "0"},
    "arb": {"A_P": "a_p", "A_N": "a_n", "B_P": "b_p", "B_N": "b_n", "Q_P": "q_p", "Q_N": "q_n",
            "VBIAS": "vbias", "VCC": "vcc", "VSS": "0"},
    "cml2cmos": {"IN_P": "in_p", "IN_N": "in_n", "OUT": "out", "VCC": "vcc", "VDD": "vdd", "VSS": "0"},
}


def _dut_cdl(spec: Spec) -> tuple[str, str]:
    """(hierarchical CDL, top subcircuit) of the device under test."""
    cdl = netlist.hierarchy_cdl(spec.cell, spec.overrides)
    top = spec.dut or spec.cell
    if top == "tb_div2_latch":
        cdl += "\n" + (BENCH_DIR / "tb_div2_latch.spice").read_text()
    return cdl, top


def deck(spec: Spec) -> str:
    tag = spec.variant or spec.cell
    if spec.dut == "tb_div2_latch":
        tag += "_div"
    net, bias = _netlists(spec.cell, spec.overrides, tag)
    cdl, top = _dut_cdl(spec)
    tails = netlist.tail_devices(cdl, top, "xdut")
    prints = []
    for i, dev in enumerate(tails):
        prints.append(f"let it{i} = {dev}")
        prints.append(f"print it{i}")
    if spec.bench != "cml2cmos":
        prints.append("let vbias_op = v(vbias)")
        prints.append("print vbias_op")
    if spec.bench == "latch":
        # clock-pair currents: the keep-alive cut actually obtained
        for name in ("qc1", "qc2"):
            prints.append(f"let {name}_op = @q.xdut.x{name}.qnpn13g2[ic]")
            prints.append(f"print {name}_op")
    params = {
        "BIAS_INST": "XBIAS VBIAS VCC 0 irb_bias",
        "TBLIB": BENCH_DIR / "tb_lib.spice",
        "BIAS": bias,
        "NETLIST": net,
        "DUT": top,
        "VCC": f"{spec.vcc_v:g}",
        "VDD": f"{VDD_V:g}",
        "OP_PRINTS": "\n".join(prints),
    }
    params.update({k: v for k, v in spec.params.items()})
    return render(spec.bench, params)


def job(spec: Spec, soa_is_error: bool = True) -> sim.Job:
    # a damaged copy may well break the SOA too; it must still reach the check it is meant for
    soa = soa_is_error and not spec.variant.startswith("mut_")
    return sim.Job(deck=deck(spec), corner=spec.corner, temp_c=spec.temp_c, name=spec.name,
                   soa_is_error=soa)


def run_specs(specs: list[Spec], workers: int | None = None, soa_is_error: bool = True) -> list["Run"]:
    """Simulate in parallel; each result wrapped with its spec for the measurements."""
    results = sim.run_many([job(s, soa_is_error) for s in specs], workers=workers)
    return [Run(s, r) for s, r in zip(specs, results)]


# ------------------------------------------------------------------ waveforms
def crossings(t: np.ndarray, y: np.ndarray, level: float = 0.0, rising: bool | None = None) -> np.ndarray:
    """Times (s) where y crosses ``level``, linearly interpolated."""
    d = y - level
    s = np.signbit(d)
    idx = np.nonzero(s[:-1] != s[1:])[0]
    if rising is True:
        idx = idx[d[idx + 1] > d[idx]]
    elif rising is False:
        idx = idx[d[idx + 1] < d[idx]]
    t0, t1, d0, d1 = t[idx], t[idx + 1], d[idx], d[idx + 1]
    return t0 + (t1 - t0) * (-d0) / (d1 - d0)


@dataclass
class Run:
    spec: Spec
    result: sim.Result
    _vec: dict | None = None

    @property
    def vec(self) -> dict[str, np.ndarray]:
        if self._vec is None:
            self._vec = self.result.vectors()
        return self._vec

    def v(self, node: str) -> np.ndarray:
        node = node.lower()
        if node == "0":
            return np.zeros_like(self.vec["time"])
        key = f"v({node})"
        if key not in self.vec:
            raise BenchError(f"{self.spec.name}: no node {node!r} in the raw file")
        return self.vec[key]

    @property
    def t(self) -> np.ndarray:
        return self.vec["time"]

    def diff(self, p: str, n: str) -> np.ndarray:
        return self.v(p) - self.v(n)

    def tail_currents_ma(self) -> list[float]:
        m = self.result.measures
        out, i = [], 0
        while f"it{i}" in m:
            out.append(m[f"it{i}"] * 1e3)
            i += 1
        return out

    def vce(self) -> list[tuple[str, float]]:
        """(device path, max VCE over the operating point and the transient) for the DUT."""
        cdl, top = _dut_cdl(self.spec)
        out = []
        for dev, c, e in netlist.npn_nodes(cdl, top, "xdut", _PIN_NETS[self.spec.bench]):
            out.append((dev, float(np.max(self.v(c) - self.v(e)))))
        return out

    def window(self, t_from: float) -> np.ndarray:
        return self.t >= t_from

    def swing_v(self, node: str, t_from: float) -> float:
        """Single-ended swing of ``node`` after ``t_from``: the 95th minus the 5th
        percentile, i.e. the settled high and low levels without edge overshoot."""
        y = self.v(node)[self.window(t_from)]
        return float(np.percentile(y, 95) - np.percentile(y, 5))

    def delays_s(self, in_p: str, in_n: str, out_p: str, out_n: str, t_from: float, invert: bool = False,
                 max_delay_s: float | None = None) -> list[float]:
        """Each output differential crossing minus the input crossing before it."""
        t = self.t
        tin = crossings(t, self.diff(in_p, in_n))
        tout = crossings(t, self.diff(out_p, out_n))
        tin = tin[tin >= t_from]
        out = []
        for ti in tin:
            later = tout[tout > ti]
            if len(later) == 0:
                continue
            d = later[0] - ti
            if max_delay_s is not None and d > max_delay_s:
                continue
            out.append(float(d))
        return out


# ------------------------------------------------------------------ measurements
def settle_s(period_s: float) -> float:
    return 2 * period_s


def measure_buf(run: Run) -> dict:
    per = parse_period(run.spec.params["PERIOD"])
    t0 = settle_s(per)
    d = run.delays_s("in_p", "in_n", "out_p", "out_n", t0, max_delay_s=per / 2)
    return {
        "swing_v": min(run.swing_v("out_p", t0), run.swing_v("out_n", t0)),
        "delay_ps": float(np.mean(d)) * 1e12 if d else float("nan"),
        "i_tail_ma": run.tail_currents_ma(),
        "vbias_v": run.result.measures.get("vbias_op", float("nan")),
    }


def measure_latch(run: Run) -> dict:
    """CLK->Q: the Q crossing after each rising clock crossing.  D toggles once
    per period, so Q must toggle after every rising clock edge (and only then),
    and agree with D at the end of the period."""
    per = parse_period(run.spec.params["PERIOD"])
    t0 = settle_s(per)
    t = run.t
    tck = crossings(t, run.diff("clk_p", "clk_n"), rising=True)
    tq = crossings(t, run.diff("q_p", "q_n"))
    tck = tck[tck >= t0]
    d = []
    for tc in tck:
        later = tq[(tq > tc) & (tq < tc + per / 2)]
        d.append(float(later[0] - tc) if len(later) else float("nan"))
    ok = bool(d) and all(np.isfinite(d))
    # no Q crossing away from a clock edge
    for x in tq[tq >= t0]:
        ok &= bool(np.any((tck < x) & (tck > x - per / 2)))
    # Q must agree with D, at full swing, before the next edge
    smin = design.swing_min_v(run.spec.cell)
    for tc in tck:
        ts = tc + per - 2e-12
        i = np.searchsorted(t, ts)
        if i >= len(t):
            break
        dq = run.diff("q_p", "q_n")[i]
        dd = run.diff("d_p", "d_n")[np.searchsorted(t, tc)]
        ok &= bool(np.sign(dq) == np.sign(dd)) and limits.at_least(abs(dq), smin)
    m = run.result.measures
    i_tail = run.tail_currents_ma()
    cut = float("nan")
    if "qc1_op" in m and i_tail:
        cut = 1.0 - (m["qc1_op"] + m["qc2_op"]) * 1e3 / i_tail[0]
    return {
        "swing_v": min(run.swing_v("q_p", t0), run.swing_v("q_n", t0)),
        "clk_q_ps": float(np.mean(d)) * 1e12 if ok else float("nan"),
        "follows_d": ok,
        "i_tail_ma": i_tail,
        "cut_measured": cut,
    }


def measure_div2(run: Run) -> dict:
    """Division ratio from rising crossings counted over the last clock periods."""
    per = parse_period(run.spec.params["PERIOD"])
    t = run.t
    t_end = t[-1]
    n_cycles = int(run.spec.params.get("N_CHECK", 8))
    t0 = t_end - n_cycles * per
    tck = crossings(t, run.diff("clk_p", "clk_n"), rising=True)
    tout = crossings(t, run.diff("out_p", "out_n"))
    n_ck = int(np.sum(tck >= t0))
    n_out = int(np.sum(tout >= t0))   # both edges: one per clock cycle when dividing by 2
    sw = min(run.swing_v("out_p", t0), run.swing_v("out_n", t0))
    # every output half-period must be one clock period (no skipped or extra toggles)
    to = tout[tout >= t0]
    gaps = np.diff(to) / per if len(to) > 1 else np.array([])
    regular = bool(len(gaps) and np.all(np.abs(gaps - 1.0) < 0.25))
    return {
        "clock_edges": n_ck,
        "out_edges": n_out,
        "divides": bool(n_ck >= n_cycles - 1 and abs(n_out - n_ck) <= 1 and regular
                        and limits.at_least(sw, design.swing_min_v(run.spec.cell))),
        "swing_v": sw,
        "i_tail_ma": run.tail_currents_ma(),
    }


def measure_ro5(run: Run) -> dict:
    ton = parse_period(run.spec.params["T_ON"])
    toff = parse_period(run.spec.params["T_OFF"])
    t = run.t
    dv = run.diff("out_p", "out_n")
    on = (t > ton + 0.5 * (toff - ton)) & (t < toff)
    tr = crossings(t[on], dv[on], rising=True)
    f = (len(tr) - 1) / (tr[-1] - tr[0]) if len(tr) >= 3 else 0.0
    off = t > toff + RO_T_AFTER_S / 2
    amp_off = float(np.ptp(dv[off])) if np.any(off) else float("nan")
    pre = t < ton
    amp_pre = float(np.ptp(dv[pre])) if np.any(pre) else float("nan")
    return {
        "f_ghz": f / 1e9,
        "swing_v": min(float(np.ptp(run.v("out_p")[on])), float(np.ptp(run.v("out_n")[on]))),
        "amp_off_v": amp_off,       # differential peak-to-peak after EN falls
        "amp_before_v": amp_pre,    # and before EN rises
        "i_tail_ma": run.tail_currents_ma(),
    }


def measure_cml2cmos(run: Run) -> dict:
    per = parse_period(run.spec.params["PERIOD"])
    t0 = settle_s(per)
    t = run.t
    out = run.v("out")
    w = run.window(t0)
    half = VDD_V / 2
    tin = crossings(t, run.diff("in_p", "in_n"))
    tout_r = crossings(t, out, half, rising=True)
    tout_f = crossings(t, out, half, rising=False)
    tin = tin[tin >= t0]
    d = []
    for ti in tin:
        later = np.concatenate([tout_r[tout_r > ti], tout_f[tout_f > ti]])
        if len(later):
            d.append(float(np.min(later) - ti))
    r = tout_r[tout_r >= t0]
    f = tout_f[tout_f >= t0]
    duty = float("nan")
    if len(r) >= 2 and len(f) >= 1:
        highs = [float(f[f > a][0] - a) for a in r[:-1] if np.any(f > a)]
        if highs:
            duty = float(np.mean(highs)) / per
    return {
        "out_max_v": float(np.max(out[w])),
        "out_min_v": float(np.min(out[w])),
        "delay_ps": float(np.mean(d)) * 1e12 if d else float("nan"),
        "duty": duty,
    }


# ------------------------------------------------------------------ arbiter races
ARB_RACE_S = 200e-12      # one race: arm, edges, decide, re-arm
ARB_T_FIRST_S = 200e-12   # first edge of the first race
ARB_DECIDE_S = 60e-12     # Q read this long after the later edge
ARB_TR_S = 5e-12


def arb_pwl(skews_s: list[float]) -> dict[str, str]:
    """PWL strings for A and B: race k starts at T_FIRST + k*RACE; B rises ``skew``
    after A (negative: before).  Both fall again 100 ps into the race."""
    sw = 0.3
    pts_a, pts_b = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, s in enumerate(skews_s):
        t0 = ARB_T_FIRST_S + k * ARB_RACE_S
        ta, tb = (t0, t0 + s) if s >= 0 else (t0 - s, t0)
        tfall = t0 + 100e-12
        for pts, tr in ((pts_a, ta), (pts_b, tb)):
            pts += [(tr, 0.0), (tr + ARB_TR_S, sw), (tfall, sw), (tfall + ARB_TR_S, 0.0)]

    def fmt(pts, inv):
        return " ".join(f"{t * 1e12:.4f}p {(sw - v if inv else v):.4g}" for t, v in pts)

    # source between VCC and the node: v = sw means the node is low
    return {"A_PWL": fmt(pts_a, True), "A_PWL_N": fmt(pts_a, False),
            "B_PWL": fmt(pts_b, True), "B_PWL_N": fmt(pts_b, False)}


def arb_params(skews_s: list[float]) -> dict:
    p = arb_pwl(skews_s)
    p["TSTEP"] = "0.5p"
    p["TSTOP"] = f"{(ARB_T_FIRST_S + len(skews_s) * ARB_RACE_S) * 1e12:.1f}p"
    p["SKEWS"] = ",".join(f"{s * 1e12:.3f}" for s in skews_s)
    return p


def measure_arb(run: Run, skews_s: list[float]) -> dict:
    """Per race: the differential Q a fixed time after the later edge."""
    t = run.t
    q = run.diff("q_p", "q_n")
    decisions = []
    for k, s in enumerate(skews_s):
        t0 = ARB_T_FIRST_S + k * ARB_RACE_S
        t_late = t0 + abs(s)
        i = min(np.searchsorted(t, t_late + ARB_DECIDE_S), len(t) - 1)
        decisions.append(float(q[i]))
    return {"skews_ps": [s * 1e12 for s in skews_s], "q_v": decisions, "i_tail_ma": run.tail_currents_ma()}


def arb_resolved(q_v: float, skew_s: float) -> bool:
    """A first (skew > 0) must give Q_P - Q_N >= the stated swing; B first the opposite."""
    want = 1.0 if skew_s > 0 else -1.0
    return limits.at_least(q_v * want, design.swing_min_v("irb_cml_arb"))


MEASURES = {
    "buf": measure_buf,
    "latch": measure_latch,
    "div2": measure_div2,
    "ro5": measure_ro5,
    "cml2cmos": measure_cml2cmos,
}


# ------------------------------------------------------------------ standard runs
BUF_PERIOD_S = 100e-12
LATCH_PERIOD_S = 100e-12
DIV_PERIOD_S = 40e-12          # the functional check clock: 25 GHz
C2C_PERIOD_S = 1000e-12        # 1 GHz into irb_cml2cmos
RO_T_ON_S, RO_T_OFF_S = 50e-12, 650e-12
RO_T_AFTER_S = 600e-12        # simulated after EN falls


def std_spec(cell: str, corner: str, temp_c: float, vcc_v: float = design.VCC_V, **kw) -> Spec:
    """The standard bench run of each cell (swing, tail current, delay, VCE)."""
    bench = {
        "irb_bias": "buf", "irb_cml_buf": "buf", "irb_cml_latch": "latch", "irb_cml_latch_ka": "latch",
        "irb_cml_div2_ka": "div2", "irb_cml_ro5": "ro5", "irb_cml_arb": "arb", "irb_cml2cmos": "cml2cmos",
    }[netlist.check_cell(cell)]
    target = "irb_cml_buf" if cell == "irb_bias" else cell
    if bench in ("buf",):
        p = {"PERIOD": f"{BUF_PERIOD_S * 1e12:g}p", "TRISE": "5p", "TSTEP": "0.5p",
             "TSTOP": f"{5 * BUF_PERIOD_S * 1e12:g}p"}
    elif bench == "latch":
        p = {"PERIOD": f"{LATCH_PERIOD_S * 1e12:g}p", "TRISE": "5p", "TSTEP": "0.5p",
             "TSTOP": f"{5 * LATCH_PERIOD_S * 1e12:g}p"}
    elif bench == "div2":
        p = {"PERIOD": f"{DIV_PERIOD_S * 1e12:g}p", "TRISE": "5p", "TSTEP": "0.5p",
             "TSTOP": f"{24 * DIV_PERIOD_S * 1e12:g}p", "N_CHECK": 12}
    elif bench == "ro5":
        p = {"T_ON": f"{RO_T_ON_S * 1e12:g}p", "T_OFF": f"{RO_T_OFF_S * 1e12:g}p", "TSTEP": "0.5p",
             "TSTOP": f"{(RO_T_OFF_S + RO_T_AFTER_S) * 1e12:g}p"}
    elif bench == "arb":
        p = arb_params(kw.pop("skews_s"))
    else:
        p = {"PERIOD": f"{C2C_PERIOD_S * 1e12:g}p", "TSTEP": "1p", "TSTOP": f"{4 * C2C_PERIOD_S * 1e12:g}p"}
    p.update(kw.pop("params", {}))
    return Spec(bench=bench, cell=target, corner=corner, temp_c=temp_c, vcc_v=vcc_v, params=p, **kw)


def parse_period(p) -> float:
    s = str(p)
    if s.endswith("p"):
        return float(s[:-1]) * 1e-12
    return float(s)


# ------------------------------------------------------------------ pass/fail
# Every limit below is compared through iris_entropy.verify.limits (one function per
# kind); tests/test_gates.py feeds each predicate a value just inside and just past it.
C2C_RAIL_FRACTION = 0.05      # OUT within 5 % of VDD of each rail
C2C_DUTY_RANGE = (0.40, 0.60)  # stated duty-cycle window at C2C_PERIOD_S
RO_OFF_PTP_V = 0.02           # ring stopped: differential varies less than this
RO_MIN_F_GHZ = 1.0            # ring runs: faster than this with EN high


def swing_ok(v: float, cell: str) -> bool:
    """Single-ended swing inside the cell's stated window (minimum: design.swing_min_v)."""
    return limits.within(v, design.swing_min_v(cell), design.SWING_MAX_V)


def vce_ok(v: float) -> bool:
    """VCE strictly below the bar (design.VCE_BAR_V, BVCEO)."""
    return limits.below(v, design.VCE_BAR_V)


def ring_runs(f_ghz: float) -> bool:
    return limits.above(f_ghz, RO_MIN_F_GHZ)


def ring_stopped(amp_off_v: float) -> bool:
    return limits.below(amp_off_v, RO_OFF_PTP_V)


def c2c_rails_ok(out_max_v: float, out_min_v: float) -> bool:
    """irb_cml2cmos OUT reaches both CMOS rails within C2C_RAIL_FRACTION of VDD."""
    return (limits.at_least(out_max_v, (1 - C2C_RAIL_FRACTION) * VDD_V)
            and limits.at_most(out_min_v, C2C_RAIL_FRACTION * VDD_V))


def c2c_duty_ok(duty: float) -> bool:
    return limits.within(duty, *C2C_DUTY_RANGE)


def tail_ok(i_tail_ma: float, i_peak_ft_ma: float) -> bool:
    """A tail current inside its stated fractions of the peak-fT current."""
    return limits.within(i_tail_ma, design.TAIL_PEAK_FT_MIN * i_peak_ft_ma, design.TAIL_PEAK_FT_MAX * i_peak_ft_ma)


def failures(run: Run, m: dict | None = None) -> list[str]:
    """What the standard bench run of a cell got wrong (empty list: all good)."""
    b = run.spec.bench
    where = f"{run.spec.variant or run.spec.cell} {run.spec.corner} {run.spec.temp_c:g}C {run.spec.vcc_v:g}V"
    out = []
    if b == "arb":
        raise BenchError("arb runs are checked with arb_resolved (they need the skew list)")
    m = m or MEASURES[b](run)
    if b in ("buf", "latch", "div2", "ro5") and not swing_ok(m["swing_v"], run.spec.cell):
        out.append(f"{where}: swing {m['swing_v']:.3f} V outside "
                   f"{design.swing_min_v(run.spec.cell):.3f}-{design.SWING_MAX_V} V")
    if b == "latch" and not m["follows_d"]:
        out.append(f"{where}: Q does not take D at the clock edge")
    if b == "div2" and not m["divides"]:
        out.append(f"{where}: does not divide by 2 ({m['out_edges']} output edges for {m['clock_edges']} clock edges)")
    if b == "ro5":
        if not ring_runs(m["f_ghz"]):
            out.append(f"{where}: ring does not oscillate above {RO_MIN_F_GHZ:g} GHz with EN high")
        if not ring_stopped(m["amp_off_v"]):
            out.append(f"{where}: ring still moves {m['amp_off_v']:.3f} V after EN falls")
    if b == "cml2cmos":
        if not c2c_rails_ok(m["out_max_v"], m["out_min_v"]):
            out.append(f"{where}: OUT spans {m['out_min_v']:.3f}-{m['out_max_v']:.3f} V, not the 0-{VDD_V:g} V rails")
        if not c2c_duty_ok(m["duty"]):
            lo, hi = C2C_DUTY_RANGE
            out.append(f"{where}: duty cycle {m['duty']:.3f} outside {lo:g}-{hi:g}")
    return out


def vce_failures(run: Run) -> list[str]:
    return [f"{run.spec.name}: {dev} VCE {v:.3f} V >= {design.VCE_BAR_V} V"
            for dev, v in run.vce() if not vce_ok(v)]


def ka_speedup_ok(ref_clk_q_ps: float, ka_clk_q_ps: float, extracted: bool = False) -> bool:
    """The keep-alive latch's CLK->Q beats the reference by the stated fraction
    (design.KA_SPEEDUP_MIN on the schematic, design.KA_SPEEDUP_EXT_MIN on extracted netlists)."""
    frac = design.KA_SPEEDUP_EXT_MIN if extracted else design.KA_SPEEDUP_MIN
    return limits.at_most(ka_clk_q_ps, (1.0 - frac) * ref_clk_q_ps)
