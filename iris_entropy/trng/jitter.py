"""Period jitter of irb_cml_ro5 from the devices' noise, two ways.

ngspice puts no device noise into a transient, so the noise is taken from the
small-signal ``.noise`` analysis and brought back into time domain:

1. :func:`stage_noise` -- one ring stage (irb_cml_buf, and irb_cml_latch
   transparent) biased at its switching point (balanced differential input,
   the state in which a ring stage spends its transitions), loaded by the next
   stage's input.  ``.noise`` gives the differential output noise density
   S_v(f); an ``.ac`` run with a unit differential current between the outputs
   gives the transimpedance Z(f).  S_i = S_v / |Z|^2 is the equivalent
   differential noise-current density at the stage output (all of the stage's
   devices: load resistors, pair shot and base-resistance noise, tail).  It is
   flat (white) from ~1 MHz to beyond the ring frequency; the median over
   ``WHITE_BAND_HZ`` is used.  Flicker (below ~100 kHz) is left out.

2. (a) :func:`ring_jitter` -- a transient of the ring (the cell's own CDL with
   one ``trnoise`` current source added across every stage output) with the
   sources scaled by ``scale`` in amplitude; period jitter is the standard
   deviation of successive differential rising-crossing intervals.  Several
   scales check that sigma grows linearly with the scale (and the scale-0 run
   gives the numerical floor); sigma at scale 1 comes from the fitted slope.

   (b) :func:`isf_run` -- Hajimiri's impulse sensitivity function measured on
   the noiseless ring: small differential charge kicks at many phases of stage
   1 (latch) and stage 3 (buffer) outputs, phase step after each kick.  With
   h(x) = dphi/dq (rad/C) per stage, a white current of one-sided density S_i
   gives per period var(phi) = sum_stages (S_i/2) * T * <h^2>, and
   sigma_T = sigma_phi / omega_0.  Stages 2, 4, 5 take the buffer's ISF.

Both use the same S_i, so they cross-check the conversion to jitter, not the
noise density itself; the cyclostationary noise is represented by its value at
the switching point (where the ISF is large) -- an assumption stated in the report.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import sim
from ..build import REPO, build_dir
from ..cml import benches as cml_benches
from ..cml import netlist as cml_netlist
from ..errors import IrisError

VCC_V = 2.6
SWING_V = 0.3
WHITE_BAND_HZ = (1e7, 1e10)
NT_S = 2e-12           # trnoise sample interval (flat to ~98 % at 28 GHz; 1/(2 NT) = 250 GHz)
TSTEP_S = 1e-12
T_START_S = 0.5e-9     # ring settles; crossings before this are ignored
RING = "irb_cml_ro5"
STAGE_CELLS = ("irb_cml_latch", "irb_cml_latch_ka", "irb_cml_buf")   # kinds of ring stage


class JitterError(IrisError):
    """Ring did not oscillate, bad scale, or a noise analysis came back unusable."""


# ---------------------------------------------------------------- netlists
def _folder() -> Path:
    return build_dir("trng", "netlists")


def _write(name: str, text: str) -> Path:
    p = _folder() / f"{name}.spice"
    if not p.exists() or p.read_text() != text:
        p.write_text(text)
    return p


def cell_spice(cell: str) -> Path:
    """ngspice netlist (with children) of an HBT cell, under build/trng/netlists."""
    return _write(cell, cml_netlist.cdl_to_spice(cml_netlist.hierarchy_cdl(cell)))


SOURCES = ("sch", "ext")   # schematic CDL, or the kpex (C-only) extraction of iris_entropy.blocks.extracted


def check_source(source: str) -> str:
    if source not in SOURCES:
        raise JitterError(f"netlist source must be one of {SOURCES} (schematic / extracted), not {source!r}")
    return source


def hbt_spice(cell: str, source: str = "sch") -> Path:
    """File defining subcircuit ``cell`` (pins of the hand CDL): schematic, or the extracted wrapper."""
    if check_source(source) == "sch":
        return cell_spice(cell)
    from ..blocks.extracted import extracted
    return extracted(cell).path


def row_cell_spice(cell: str) -> Path:
    cdl = REPO / "cells" / cell / f"{cell}.cdl"
    if not cdl.exists():
        raise JitterError(f"row cell {cell!r}: no CDL at {cdl}")
    return _write(cell, cml_netlist.cdl_to_spice(cdl.read_text()))


def _subckt_pins(text: str) -> dict[str, list[str]]:
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\.subckt\s+(\S+)\s+(.*)$", line.strip(), re.I)
        if m:
            out[m.group(1).lower()] = m.group(2).split()
    return out


def stage_outputs(ring_cdl: str | None = None) -> list[tuple[str, str, str]]:
    """(instance, out_p net, out_n net) of every stage of the ring, in CDL order.

    Read from the cell's CDL: each X instance of irb_cml_latch / irb_cml_buf,
    its output pins (Q_P/Q_N or OUT_P/OUT_N) mapped to the ring's nets.
    """
    ring_cdl = ring_cdl or cml_netlist.cell_cdl(RING)
    pins = {}
    for child in STAGE_CELLS:
        pins.update(_subckt_pins(cml_netlist.cell_cdl(child)))
    stages = []
    for line in ring_cdl.splitlines():
        toks = line.split()
        if not toks or not toks[0].upper().startswith("X"):
            continue
        sub = toks[-1].lower()
        if sub not in pins:
            continue
        names = [p.upper() for p in pins[sub]]
        nets = toks[1:1 + len(names)]
        op, on = ("Q_P", "Q_N") if "Q_P" in names else ("OUT_P", "OUT_N")
        stages.append((toks[0], nets[names.index(op)], nets[names.index(on)], sub))
    if len(stages) < 3:
        raise JitterError(f"{RING}: found {len(stages)} latch/buffer stages in its CDL; expected a ring of >= 3")
    return [(s[0], s[1], s[2]) for s in stages]


def stage_kinds(ring_cdl: str | None = None) -> list[str]:
    ring_cdl = ring_cdl or cml_netlist.cell_cdl(RING)
    out = []
    for line in ring_cdl.splitlines():
        toks = line.split()
        if toks and toks[0].upper().startswith("X") and toks[-1].lower() in STAGE_CELLS:
            out.append(toks[-1].lower())
    return out


def _with_extra(ring_cdl: str, extra: list[str], name: str) -> str:
    """Ring CDL renamed to ``name`` with extra element lines before .ENDS."""
    lines = ring_cdl.splitlines()
    out = []
    for ln in lines:
        m = re.match(r"^(\.subckt\s+)irb_cml_ro5\b(.*)$", ln.strip(), re.I)
        if m:
            out.append(f".SUBCKT {name}{m.group(2)}")
            continue
        if re.match(r"^\.ends\b", ln.strip(), re.I):
            out.extend(extra)
            out.append(f".ENDS {name}")
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def cut_feedback_cdl(ring_cdl: str | None = None) -> str:
    """Damaged copy: the loop wire into stage 1 is cut; stage 1's inputs are tied
    to VCC (D_P) and VBIAS (D_N), a static logic level.  Same subcircuit name."""
    ring_cdl = ring_cdl or cml_netlist.cell_cdl(RING)
    out, done = [], False
    for ln in ring_cdl.splitlines():
        toks = ln.split()
        if not done and toks and toks[0].upper() == "X1":
            toks[1], toks[2] = "VCC", "VBIAS"
            ln = " ".join(toks)
            done = True
        out.append(ln)
    if not done:
        raise JitterError(f"{RING}: no stage X1 in the CDL to cut the feedback at")
    return "\n".join(out) + "\n"


def ring_netlist(extra: list[str], name: str, ring_cdl: str | None = None, source: str = "sch") -> Path:
    """The ring as subcircuit ``name`` (pins of irb_cml_ro5) with ``extra`` element lines inside.

    ``source`` 'sch': the CDL (or the damaged ``ring_cdl``) with its children; 'ext': a wrapper
    around the extracted ``irb_cml_ro5__pex`` -- its stage nets (S1_P ...) are labelled ports of
    the extraction, so the extra lines see the same net names."""
    if check_source(source) == "sch":
        ring_cdl = ring_cdl or cml_netlist.cell_cdl(RING)
        children = "\n".join(cml_netlist.cell_cdl(c) for c in cml_netlist.CHILDREN[RING])
        text = cml_netlist.cdl_to_spice(children + "\n" + _with_extra(ring_cdl, extra, name))
        return _write(name, text)
    if ring_cdl is not None:
        raise JitterError("a damaged ring CDL applies to the schematic source only")
    from ..blocks.extracted import extracted
    x = extracted(RING)
    nets = {n for _, p, q in stage_outputs() for n in (p, q)}
    missing = sorted(n for n in nets if n not in x.ports and n not in x.pins)
    if missing:
        raise JitterError(f"extracted {RING}: stage nets {missing} are not ports of {x.path}")
    pex = x.path.read_text().split(f".subckt {RING} ")[0]   # the __pex subcircuit only
    text = (pex + f"\n.subckt {name} {' '.join(x.pins)}\nXPEX {' '.join(x.ports)} {RING}__pex\n"
            + "\n".join(extra) + f"\n.ends {name}\n")
    return _write(name, text)


# ---------------------------------------------------------------- stage noise
@dataclass
class StageNoise:
    cell: str
    temp_c: float
    f_hz: np.ndarray
    sv: np.ndarray           # differential output noise, V/sqrt(Hz)
    z_ohm: np.ndarray        # |transimpedance| for a differential output current
    si: float                # white equivalent noise current density, A^2/Hz (one-sided)
    var_v: float = 0.0       # differential output noise variance, integral of S_v^2 over f >= 100 kHz, V^2

    @property
    def in_a_rthz(self) -> float:
        return math.sqrt(self.si)


def noise_deck(cell: str, source: str = "sch") -> str:
    if cell not in STAGE_CELLS:
        raise JitterError(f"stage noise: cell must be one of {', '.join(STAGE_CELLS)}, not {cell!r}")
    dut = hbt_spice(cell, source)
    load = hbt_spice("irb_cml_buf", source)
    bias = hbt_spice("irb_bias", source)
    if cell == "irb_cml_buf":
        x = "XD in_p in_n out_p out_n vbias vcc 0 irb_cml_buf"
    else:  # transparent: CLK_P at VCC, CLK_N one swing below
        x = f"XD in_p in_n vcc ckn out_p out_n vbias vcc 0 {cell}\nVCKN vcc ckn 0.3"
    f0, f1 = 1e5, 2e11
    incs = "\n".join(f".include {p}" for p in dict.fromkeys((dut, load, bias)))
    return f"""{incs}
VCC vcc 0 {VCC_V}
XB vbias vcc 0 irb_bias
* balanced input at the CML mid level: the stage sits at its switching point
VCM vcc icm {SWING_V / 2}
VDIN in_p icm 0 ac 1
VN in_n icm 0
{x}
XL out_p out_n l_p l_n vbias vcc 0 irb_cml_buf
IT out_p out_n 0 ac 0
.control
set filetype=binary
noise v(out_p,out_n) vdin dec 10 {f0:g} {f1:g}
setplot noise1
write noise.raw all
alter vdin acmag=0
alter it acmag=1
ac dec 10 {f0:g} {f1:g}
write ac.raw v(out_p) v(out_n)
quit
.endc
"""


def noise_job(cell: str, temp_c: float, source: str = "sch") -> sim.Job:
    return sim.Job(noise_deck(cell, source), temp_c=temp_c, name=f"trng/noise-{source}-{cell}-{temp_c:g}C")


def parse_noise(res: sim.Result, cell: str) -> StageNoise:
    nz = sim.read_raw(res.run_dir / "noise.raw")
    ac = sim.read_raw(res.run_dir / "ac.raw")
    if not nz or "onoise_spectrum" not in nz[-1]:
        raise JitterError(f"deck {res.deck}: no onoise_spectrum in noise.raw")
    f = np.real(nz[-1]["frequency"])
    sv = np.real(nz[-1]["onoise_spectrum"])
    z = np.abs(ac[-1]["v(out_p)"] - ac[-1]["v(out_n)"])
    if len(z) != len(f):
        raise JitterError(f"deck {res.deck}: noise and ac sweeps differ in length")
    band = (f >= WHITE_BAND_HZ[0]) & (f <= WHITE_BAND_HZ[1])
    si_f = (sv[band] / z[band]) ** 2
    if si_f.max() > 1.5 * si_f.min():
        raise JitterError(f"{cell} at {res.temp_c:g} degC: equivalent noise current not white over "
                          f"{WHITE_BAND_HZ[0]:g}..{WHITE_BAND_HZ[1]:g} Hz (spread {si_f.max() / si_f.min():.2f}x)")
    var_v = float(np.trapezoid(sv ** 2, f))
    return StageNoise(cell, res.temp_c, f, sv, z, float(np.median(si_f)), var_v)


def stage_noise(cell: str, temp_c: float = 27.0, source: str = "sch") -> StageNoise:
    job = noise_job(cell, temp_c, source)
    return parse_noise(sim.run(job.deck, temp_c=job.temp_c, name=job.name), cell)


# ---------------------------------------------------------------- trnoise calibration
def trnoise_amplitude(si: float, scale: float = 1.0, nt_s: float = NT_S) -> float:
    """RMS amplitude of an ngspice trnoise source with one-sided PSD ``si * scale^2``.

    trnoise draws independent Gaussian samples every NT and interpolates
    linearly; its low-frequency two-sided PSD is NA^2 * NT, one-sided 2 NA^2 NT.
    (:func:`calibration_deck` measures this.)
    """
    if not math.isfinite(scale) or scale < 0:
        raise JitterError(f"noise scale must be >= 0, got {scale!r}")
    return scale * math.sqrt(si / (2.0 * nt_s))


CAL_R, CAL_C = 1e3, 100e-15   # RC = 100 ps >> NT


def calibration_deck(na_v: float = 1e-3, t_stop_s: float = 200e-9, seed: int = 5) -> str:
    """trnoise voltage source into an RC low-pass: var(v_out) = S_v / (4 R C)."""
    return f""".options seed={seed}
V1 a 0 dc 0 trnoise({na_v:g} {NT_S:g} 0 0)
R1 a b {CAL_R:g}
C1 b 0 {CAL_C:g}
.save v(b)
.tran {TSTEP_S:g} {t_stop_s:g}
"""


def calibrate_job(na_v: float = 1e-3, name: str = "trng/trnoise-cal") -> sim.Job:
    return sim.Job(calibration_deck(na_v), name=name)


def calibrate(na_v: float = 1e-3, name: str = "trng/trnoise-cal") -> dict:
    """Measured / expected variance of the RC output for the PSD convention used here."""
    return parse_calibration(sim.run(calibration_deck(na_v), name=name), na_v)


def parse_calibration(res: sim.Result, na_v: float = 1e-3) -> dict:
    v = res.vectors()
    t, y = v["time"], v["v(b)"]
    m = t > 1e-9
    # resample uniformly (the solver's steps are not uniform)
    tu = np.arange(t[m][0], t[m][-1], 0.5e-12)
    yu = np.interp(tu, t, y)
    expected = 2 * na_v ** 2 * NT_S / (4 * CAL_R * CAL_C)
    measured = float(np.var(yu))
    # ~ (t_stop / (2 RC)) independent samples
    n_eff = (tu[-1] - tu[0]) / (2 * CAL_R * CAL_C)
    return {"expected_v2": expected, "measured_v2": measured, "ratio": measured / expected,
            "rel_se": math.sqrt(2.0 / n_eff)}


# ---------------------------------------------------------------- ring transient
def crossings(t: np.ndarray, y: np.ndarray) -> np.ndarray:
    """Rising zero crossings of y (s), linear interpolation (the CML benches' reader)."""
    return cml_benches.crossings(t, y, 0.0, rising=True)


def _ring_top(netlist: Path, sub: str, extra_top: str = "", source: str = "sch") -> str:
    bias = hbt_spice("irb_bias", source)
    return f""".include {bias}
.include {netlist}
VCC vcc 0 {VCC_V}
XB vbias vcc 0 irb_bias
* enabled: EN_P at VCC, EN_N one swing below
VENN vcc en_n {SWING_V}
XR vcc en_n out_p out_n vbias vcc 0 {sub}
* start-up kick (a noiseless simulator keeps the balanced state otherwise)
IK out_p 0 PULSE(0 20u 20p 1p 1p 5p 1)
{extra_top}.save v(out_p) v(out_n)
"""


def waveform_deck(t_stop_s: float = 2e-9, source: str = "sch") -> str:
    """Noiseless ring, every stage output saved (for the slope-based estimate)."""
    net = ring_netlist([], f"irb_cml_ro5_wave_{source}", source=source)
    saves = []
    for inst, p, n in stage_outputs():
        for node in (p, n):
            saves.append(f"v({node.lower()})" if node.upper().startswith("OUT_") else f"v(xr.{node.lower()})")
    top = _ring_top(net, f"irb_cml_ro5_wave_{source}", source=source).replace(".save v(out_p) v(out_n)", ".save " + " ".join(saves))
    return top + f".tran {TSTEP_S / 2:g} {t_stop_s:g}\n"


def waveform_job(temp_c: float, source: str = "sch", t_stop_s: float = 2e-9) -> sim.Job:
    return sim.Job(waveform_deck(t_stop_s, source), temp_c=temp_c, name=f"trng/wave-{source}-{temp_c:g}C")


@dataclass
class Slopes:
    temp_c: float
    period_s: float
    sigma_floor_s: float          # std of the noiseless periods: numerical floor
    slope_v_per_s: list[float]    # mean |d(v_p - v_n)/dt| at the zero crossings, per stage


def parse_waveform(res: sim.Result) -> Slopes:
    v = res.vectors()
    t = v["time"]
    slopes = []
    per = floor = None
    for inst, p, n in stage_outputs():
        key = (lambda node: f"v({node.lower()})" if node.upper().startswith("OUT_") else f"v(xr.{node.lower()})")
        d = v[key(p)] - v[key(n)]
        m = t > T_START_S
        tt, dd = t[m], d[m]
        i = np.where(np.sign(dd[:-1]) != np.sign(dd[1:]))[0]
        if i.size < 10:
            raise JitterError(f"deck {res.deck}: stage {inst} output does not switch (ring not oscillating)")
        slopes.append(float(np.mean(np.abs((dd[i + 1] - dd[i]) / (tt[i + 1] - tt[i])))))
        if p.upper() == "OUT_P":
            e = crossings(tt, dd)
            per, floor = float(np.mean(np.diff(e))), float(np.std(np.diff(e), ddof=1))
    return Slopes(res.temp_c, per, floor, slopes)


def slope_sigma_period(sl: Slopes, var_v_by_stage: list[float]) -> float:
    """McNeill / Abidi-style estimate: each stage output crosses zero twice per period;
    at each crossing the stationary noise voltage (variance var_v, from .noise) becomes
    a timing error sigma_v / slope; crossings independent.  sigma_T^2 = sum 2 var_v / slope^2."""
    if len(var_v_by_stage) != len(sl.slope_v_per_s):
        raise JitterError("one noise variance per stage needed")
    return math.sqrt(sum(2.0 * vv / s ** 2 for vv, s in zip(var_v_by_stage, sl.slope_v_per_s)))


def ring_deck(si_by_stage: list[float], scale: float, t_stop_s: float, seed: int,
              ring_cdl: str | None = None, tag: str = "", source: str = "sch") -> str:
    """Ring transient with one trnoise differential current source per stage output."""
    stages = stage_outputs(ring_cdl)
    if len(si_by_stage) != len(stages):
        raise JitterError(f"need one noise density per stage ({len(stages)}), got {len(si_by_stage)}")
    extra = []
    for k, ((inst, p, n), si) in enumerate(zip(stages, si_by_stage)):
        na = trnoise_amplitude(si, scale)
        if na > 0:
            extra.append(f"INZ{k} {p} {n} dc 0 trnoise({na:.6g} {NT_S:g} 0 0)")
    name = f"irb_cml_ro5_nz{tag}"
    net = ring_netlist(extra, name, ring_cdl, source)
    return f".options seed={int(seed)}\n" + _ring_top(net, name, source=source) + f".tran {TSTEP_S:g} {t_stop_s:g}\n"


@dataclass
class RingRun:
    scale: float
    seed: int
    temp_c: float
    edges_s: np.ndarray

    @property
    def periods_s(self) -> np.ndarray:
        return np.diff(self.edges_s)

    @property
    def period_s(self) -> float:
        return float(self.periods_s.mean())

    @property
    def sigma_s(self) -> float:
        return float(self.periods_s.std(ddof=1))

    def accumulated(self, ns) -> np.ndarray:
        """sigma of t(k+N) - t(k) for each N (overlapping windows)."""
        e = self.edges_s
        return np.array([np.std(e[n:] - e[:-n], ddof=1) for n in ns])


def parse_ring(res: sim.Result, scale: float, seed: int, min_periods: int = 20) -> RingRun:
    v = res.vectors()
    t, d = v["time"], v["v(out_p)"] - v["v(out_n)"]
    e = crossings(t, d)
    e = e[e > T_START_S]
    if e.size < min_periods + 1:
        raise JitterError(f"deck {res.deck}: ring not oscillating or transient too short ({e.size} rising "
                          f"crossings after {T_START_S * 1e9:g} ns, {min_periods + 1} needed, differential swing {np.ptp(d[t > T_START_S]) * 1e3:.1f} mV)")
    return RingRun(scale, seed, res.temp_c, e)


def ring_job(si_by_stage, scale, t_stop_s, seed, temp_c, ring_cdl=None, label="", source="sch") -> sim.Job:
    tag = f"{label}{source}s{scale:g}-{seed}-{temp_c:g}C".replace(".", "p").replace("-", "m")
    return sim.Job(ring_deck(si_by_stage, scale, t_stop_s, seed, ring_cdl, tag, source), temp_c=temp_c,
                   name=f"trng/ring-{label}{source}-{scale:g}-seed{seed}-{temp_c:g}C")


# ---------------------------------------------------------------- ISF
ISF_SPACING = 8          # periods between kicks
ISF_N_PHASES = 40
ISF_Q_C = 0.15e-15       # kick charge (0.5 fC is already non-linear: every kick delays)
ISF_KICK_S = 0.5e-12     # kick duration


def isf_plan(period_s: float, stages: list[int], charges: list[float]) -> list[tuple[float, int, float]]:
    """(time, stage index, charge) of every kick; phases step by 1/ISF_N_PHASES."""
    plan = []
    t = T_START_S + 2e-9
    for s, q in zip(stages, charges):
        for j in range(ISF_N_PHASES):
            plan.append((t, s, q))
            t += (ISF_SPACING + 1.0 / ISF_N_PHASES) * period_s
    return plan


def isf_deck(plan, t_stop_s: float, tag: str = "isf", source: str = "sch") -> str:
    stages = stage_outputs()
    extra = []
    for s in sorted({p[1] for p in plan}):
        pw = [f"0 0"]
        for t, si, q in plan:
            if si != s:
                continue
            a = q / ISF_KICK_S
            pw.append(f"{t:.6e} 0 {t + 0.1e-12:.6e} {a:.6g} {t + ISF_KICK_S:.6e} {a:.6g} {t + ISF_KICK_S + 0.1e-12:.6e} 0")
        _, p, n = stages[s]
        extra.append(f"IKICK{s} {p} {n} PWL({' '.join(pw)})")
    name = f"irb_cml_ro5_{tag}{source}"
    net = ring_netlist(extra, name, source=source)
    return _ring_top(net, name, source=source) + f".tran {TSTEP_S:g} {t_stop_s:g}\n"


def _latch_stage(kinds: list[str]) -> int | None:
    """Index of the (first) latch stage of the ring, None if every stage is a buffer."""
    return next((i for i, k in enumerate(kinds) if k != "irb_cml_buf"), None)


def isf_job(period_s: float, temp_c: float, source: str = "sch") -> tuple[sim.Job, list]:
    kinds = stage_kinds()
    lat = _latch_stage(kinds) or 0
    buf = [i for i, k in enumerate(kinds) if k == "irb_cml_buf"]
    b = buf[len(buf) // 2] if buf else 2
    # +q and -q on each stage kind (linearity), and zero-charge kicks: the extraction's own noise
    plan = isf_plan(period_s, [lat, lat, b, b, b], [ISF_Q_C, -ISF_Q_C, ISF_Q_C, -ISF_Q_C, 0.0])
    t_stop = plan[-1][0] + (ISF_SPACING + 2) * period_s
    tag = f"isf{temp_c:g}".replace("-", "m").replace(".", "p")
    return sim.Job(isf_deck(plan, t_stop, tag, source), temp_c=temp_c, name=f"trng/isf-{source}-{temp_c:g}C"), plan


@dataclass
class Isf:
    temp_c: float
    period_s: float
    stage: list[int]
    charge: list[float]
    phase: list[float]               # kick phase in periods (0..1, from a rising output crossing)
    dphi_rad: list[float]            # phase step after the kick
    kinds: list[str] = field(default_factory=list)

    def select(self, stage: int, charge: float):
        """(phase, dphi) of the kicks of one stage and charge, sorted by phase."""
        m = [(s == stage and abs(q - charge) < 1e-21) for s, q in zip(self.stage, self.charge)]
        x = np.array(self.phase)[m]
        d = np.array(self.dphi_rad)[m]
        o = np.argsort(x)
        return x[o], d[o]

    def floor_var(self) -> float:
        """Variance of the phase step of zero-charge kicks (extraction noise), rad^2."""
        d = np.array([p for p, q in zip(self.dphi_rad, self.charge) if q == 0.0])
        return float(np.mean(d ** 2)) if d.size else 0.0

    def h2_mean(self, stage: int) -> float:
        """<h^2> over the period for one stage, (rad/C)^2: +q and -q kicks, extraction noise removed."""
        vals = []
        for q in (ISF_Q_C, -ISF_Q_C):
            _, d = self.select(stage, q)
            if d.size:
                vals.append((np.mean(d ** 2) - self.floor_var()) / q ** 2)
        if not vals:
            raise JitterError(f"ISF: no kicks on stage {stage}")
        return float(np.mean(vals))

    def h_rms(self, stage: int) -> float:
        return math.sqrt(max(0.0, self.h2_mean(stage)))


def parse_isf(res: sim.Result, plan, temp_c: float) -> Isf:
    v = res.vectors()
    e = crossings(v["time"], v["v(out_p)"] - v["v(out_n)"])
    e = e[e > T_START_S]
    if e.size < 50:
        raise JitterError(f"deck {res.deck}: ring not oscillating in the ISF run")
    per = float(np.median(np.diff(e)))
    k = np.arange(e.size)
    out = Isf(temp_c, per, [], [], [], [], stage_kinds())
    for t, s, q in plan:
        before = (e < t) & (e > t - (ISF_SPACING - 2) * per)
        after = (e > t + 3 * per) & (e < t + (ISF_SPACING - 0.5) * per)
        if before.sum() < 3 or after.sum() < 3:
            raise JitterError(f"ISF run at {temp_c:g} degC: too few crossings around the kick at {t:.4g} s")
        # local line through the crossings before the kick, extrapolated past it
        kb, ka = k[before], k[after]
        slope, icpt = np.polyfit(kb, e[before], 1)
        dt = float(np.mean(e[after] - (icpt + slope * ka)))
        last = e[e < t][-1]
        out.stage.append(s)
        out.charge.append(q)
        out.phase.append(((t + ISF_KICK_S / 2 - last) / per) % 1.0)
        out.dphi_rad.append(-2 * math.pi * dt / per)   # a delay is a negative phase step
    return out


def isf_sigma_period(isf: Isf, si_by_stage: list[float]) -> float:
    """sigma of the period from the ISF (white noise, stages by kind), seconds."""
    kinds = isf.kinds
    lat = _latch_stage(kinds)
    bufs = sorted({s for s in isf.stage if s != lat})
    var_phi = 0.0
    for i, si in enumerate(si_by_stage):
        ref = lat if (kinds[i] != "irb_cml_buf" and lat is not None) else bufs[0]
        var_phi += si / 2.0 * isf.period_s * isf.h2_mean(ref)
    w0 = 2 * math.pi / isf.period_s
    return math.sqrt(var_phi) / w0


# ---------------------------------------------------------------- whole chain
VDD_V = 1.2


def chain_deck(t_stop_s: float = 6e-9, f_clk_hz: float = 1e9, ring_cdl: str | None = None,
               source: str = "sch") -> str:
    """irb_cml_ro5 -> irb_cml2cmos -> irb_samp_dff_1 (noiseless), clocked at ``f_clk_hz``: the chain
    as first drawn, with the ring driving irb_cml2cmos directly (see :func:`sampler_deck`)."""
    name = f"irb_cml_ro5_chain_{source}"
    net = ring_netlist([], name, ring_cdl, source)
    per = 1.0 / f_clk_hz
    return (_ring_top(net, name, source=source).replace(".save v(out_p) v(out_n)\n", "")
            + f""".include {hbt_spice('irb_cml2cmos', source)}
.include {row_cell_spice('irb_samp_dff_1')}
VDD vdd 0 {VDD_V}
XC out_p out_n cm vcc vdd 0 irb_cml2cmos
CLC cm 0 2f
VCK ck 0 PULSE(0 {VDD_V} {per / 2:g} 20p 20p {per / 2 - 20e-12:g} {per:g})
XS ck cm q vdd 0 irb_samp_dff_1
.save v(out_p) v(out_n) v(cm) v(q) v(ck)
.tran {TSTEP_S:g} {t_stop_s:g}
""")


def chain_check(res: sim.Result, f_clk_hz: float = 1e9) -> dict:
    """Ring frequency, cml2cmos output swing, and the sampled bits of a chain run."""
    v = res.vectors()
    t = v["time"]
    m = t > T_START_S
    e = crossings(t[m], (v["v(out_p)"] - v["v(out_n)"])[m])
    cm = v["v(cm)"][m]
    per = 1.0 / f_clk_hz
    # Q one quarter period after each rising clock edge
    edges = np.arange(per / 2, t[-1] - per / 4, per)
    edges = edges[edges > T_START_S]
    q = np.interp(edges + per / 4, t, v["v(q)"]) > VDD_V / 2
    return {"ring_f_hz": (len(e) - 1) / (e[-1] - e[0]) if len(e) > 2 else 0.0,
            "cm_min_v": float(cm.min()), "cm_max_v": float(cm.max()),
            "cm_full_swing": bool(cm.min() < 0.1 * VDD_V and cm.max() > 0.9 * VDD_V),
            "bits": q.astype(np.uint8)}


# ---------------------------------------------------------------- sampled chain (CML-domain sampler)
SAMPLER_LATCH = "irb_cml_latch"
READ_AFTER = 0.45        # read the CMOS outputs this fraction of a sampling period after the clock edge
EDGE_GUARD = 0.05        # samples within this fraction of a ring period of a ring edge are not scored


def sampler_deck(n_samples: int = 12, f_clk_hz: float = 1e9, source: str = "ext",
                 ring_cdl: str | None = None, ring_source: str | None = None, tag: str = "") -> str:
    """The entropy source as a user builds it from the library, noiseless:

    irb_cml_ro5 -> two irb_cml_latch as a CML master-slave flip-flop clocked by the CML sampling
    clock (master transparent while CK_P > CK_N, so it captures the ring phase at the falling
    clock edge; slave transparent while CK is low) -> irb_cml2cmos (now at the sampling rate)
    -> irb_samp_dff_1 (CMOS clock rising half a sampling period after the master closed)
    -> a second irb_samp_dff_1 holding the previous bit -> irb_vn_1 on (previous, newest).

    The HBT cells (ring, latches, cml2cmos, irb_bias) come from ``source``; ``ring_cdl`` (a damaged
    copy, schematic) replaces the ring.  The row cells are their schematic CDL.  The sampler has
    its own irb_bias.  Clocks are ideal sources (20 ps edges): the CML clock swings VCC-0.3..VCC.
    """
    check_source(source)
    ring_source = ring_source or ("sch" if ring_cdl is not None else source)
    if n_samples < 4 or not (1e6 <= f_clk_hz <= 5e9):
        raise JitterError(f"sampler: need >= 4 samples and 1 MHz..5 GHz clock, got {n_samples}, {f_clk_hz:g} Hz")
    name = f"irb_cml_ro5_smp{tag}{ring_source}"
    net = ring_netlist([], name, ring_cdl, ring_source)
    per = 1.0 / f_clk_hz
    t0 = T_START_S                       # first CK_P rising edge
    t_stop = t0 + (n_samples + 1.5) * per
    lo, hi = VCC_V - SWING_V, VCC_V
    incs = [hbt_spice(c, source) for c in ("irb_bias", SAMPLER_LATCH, "irb_cml2cmos")]
    if ring_source != source:
        incs.append(hbt_spice("irb_bias", ring_source))
    incs += [row_cell_spice("irb_samp_dff_1"), row_cell_spice("irb_vn_1")]
    top = _ring_top(net, name, source=ring_source).replace(".save v(out_p) v(out_n)\n", "")
    if ring_source != source:   # _ring_top included the ring's own bias file; avoid a double definition
        top = top.replace(f".include {hbt_spice('irb_bias', ring_source)}\n", "")
    half = per / 2 - 20e-12
    return (top + "\n".join(f".include {p}" for p in dict.fromkeys(incs)) + f"""
VDD vdd 0 {VDD_V}
XB2 vbias2 vcc 0 irb_bias
* CML sampling clock
VCKP ckp 0 PULSE({lo:g} {hi:g} {t0:g} 20p 20p {half:g} {per:g})
VCKN ckn 0 PULSE({hi:g} {lo:g} {t0:g} 20p 20p {half:g} {per:g})
XM out_p out_n ckp ckn m_p m_n vbias2 vcc 0 {SAMPLER_LATCH}
XSL m_p m_n ckn ckp s_p s_n vbias2 vcc 0 {SAMPLER_LATCH}
XC s_p s_n cm vcc vdd 0 irb_cml2cmos
* CMOS clock: rises with CK_P, half a period after the master latch closed
VCK ck 0 PULSE(0 {VDD_V} {t0 + per - 10e-12:g} 20p 20p {half:g} {per:g})
XD1 ck cm b1 vdd 0 irb_samp_dff_1
XD0 ck b1 b0 vdd 0 irb_samp_dff_1
XV b0 b1 vq vv vdd 0 irb_vn_1
CB1 b1 0 2f
CB0 b0 0 2f
CQ vq 0 2f
CV vv 0 2f
.save v(out_p) v(out_n) v(m_p) v(m_n) v(s_p) v(s_n) v(cm) v(b1) v(b0) v(vq) v(vv) v(ck)
.tran {TSTEP_S:g} {t_stop:g}
""")


def sampler_job(temp_c: float = 27.0, n_samples: int = 12, f_clk_hz: float = 1e9, source: str = "ext",
                ring_cdl: str | None = None, label: str = "") -> sim.Job:
    tag = f"{label}{source}{n_samples}_{f_clk_hz / 1e6:g}_{temp_c:g}".replace(".", "p").replace("-", "m")
    return sim.Job(sampler_deck(n_samples, f_clk_hz, source, ring_cdl, tag=tag), temp_c=temp_c,
                   name=f"trng/sampler-{label}{source}-{n_samples}x{f_clk_hz / 1e6:g}MHz-{temp_c:g}C")


def _rail_split(y: np.ndarray) -> tuple[float, float]:
    """Low and high levels a CMOS node settles to: 2nd and 98th percentile."""
    return float(np.percentile(y, 2)), float(np.percentile(y, 98))


def sampler_check(res: sim.Result, n_samples: int, f_clk_hz: float = 1e9) -> dict:
    """Score a :func:`sampler_deck` run.

    * ring: frequency from OUT crossings (0 if it does not oscillate);
    * rails: irb_cml2cmos OUT and the flip-flop outputs reach < 10 % / > 90 % VDD;
    * bits: irb_samp_dff_1 Q READ_AFTER periods after each CMOS clock edge (its CLK->Q plus
      irb_vn_1's delay is ~0.3 ns on the schematic row cells);
    * phase: bit k must equal sign(OUT_P - OUT_N) at the master's closing edge (half a period
      before the CMOS edge) plus one aperture delay, the same for every sample.  The delay is
      searched over one ring period; samples whose ring phase lies within EDGE_GUARD of a ring
      edge at that delay are not scored (an aperture, not a decision, sets them);
    * von Neumann: after every second edge irb_vn_1 V = A xor B and Q = A and not B for the pair
      (A = previous bit, B = newest).
    """
    v = res.vectors()
    t = v["time"]
    per = 1.0 / f_clk_hz
    d = v["v(out_p)"] - v["v(out_n)"]
    m = t > T_START_S
    e = crossings(t[m], d[m])
    ring_f = (len(e) - 1) / (e[-1] - e[0]) if len(e) > 2 else 0.0
    edges = T_START_S + per * np.arange(1, n_samples + 1)
    edges = edges[edges + READ_AFTER * per < t[-1]]
    bits = (np.interp(edges + READ_AFTER * per, t, v["v(b1)"]) > VDD_V / 2).astype(np.uint8)
    steady = t > T_START_S + per
    rails = {}
    for node in ("cm", "b1", "vq", "vv"):
        lo, hi = _rail_split(v[f"v({node})"][steady])
        rails[node] = (lo, hi, bool(lo < 0.1 * VDD_V and hi > 0.9 * VDD_V))
    out = {"ring_f_hz": ring_f, "bits": bits, "rails": rails, "n_samples": len(bits),
           "cm_full_swing": rails["cm"][2]}
    t_close = edges - per / 2
    if ring_f > 0:
        T = 1.0 / ring_f
        best = None
        for delta in np.arange(-T / 2, T / 2, 0.25e-12):
            ts = t_close + delta
            pred = (np.interp(ts, t, d) > 0).astype(np.uint8)
            # distance to the nearest ring edge (any direction), as a fraction of the period
            all_e = crossings(t, d)
            fall = crossings(t, -d)
            near = np.min(np.abs(np.concatenate([all_e, fall])[None, :] - ts[:, None]), axis=1) / T
            scored = near > EDGE_GUARD
            agree = int(np.sum((pred == bits) & scored))
            key = (agree - int(np.sum((pred != bits) & scored)), -abs(delta))
            if best is None or key > best[0]:
                best = (key, delta, pred, scored)
        _, delta, pred, scored = best
        out.update(aperture_s=float(delta), predicted=pred, scored=int(scored.sum()),
                   mismatches=int(np.sum((pred != bits) & scored)),
                   ring_phase=((t_close + delta - e[0]) / T) % 1.0)
    else:
        out.update(aperture_s=float("nan"), predicted=None, scored=0, mismatches=len(bits), ring_phase=None)
    # von Neumann pairs: (bits[k-1], bits[k]) for k = 1, 3, 5 ...
    vn = []
    for k in range(1, len(bits), 2):
        a, b = int(bits[k - 1]), int(bits[k])
        tq = edges[k] + READ_AFTER * per
        q = int(np.interp(tq, t, v["v(vq)"]) > VDD_V / 2)
        vv = int(np.interp(tq, t, v["v(vv)"]) > VDD_V / 2)
        vn.append((a, b, vv, q, vv == (a ^ b) and q == (a & (1 - b))))
    out["vn"] = vn
    out["vn_ok"] = all(x[-1] for x in vn)
    out["follows_phase"] = bool(out["mismatches"] == 0 and out["scored"] >= max(4, len(bits) // 2)
                                and 0 < bits.sum() < len(bits))
    return out
