"""Hybrid-pi parameters of npn13G2 at a bias point, and their check against h21.

How each parameter is obtained (all at the device's own temperature: ambient +
self-heating rise, read from the kit subcircuit's thermal node ``xq1.t``):

* operating-point quantities that ngspice's VBIC reports for the element
  ``q.xq1.qnpn13g2``:  gm = dIc/dVb'e', r_pi = 1/gpi, r_mu = 1/gmu,
  go (dIc/dVb'c'), r_bi = 1/gx (intrinsic base resistance incl. its
  conductivity modulation), C_pi = cbe (junction + diffusion), C_bci = cbc,
  C_bcx = cbcx + cbep (extrinsic B-C; cbep is the parasitic transistor's
  B-E junction, i.e. the extrinsic base to collector junction), C_cs = cbcp
  (collector-substrate);
* model values read with ``showmod`` (so corner multipliers and the Nx
  scaling of the kit card are included) and mapped to the device temperature
  with VBIC's law R(T) = R(Tnom) * (T/Tnom)^X:  r_bx, r_e, r_cx, r_ci, r_bp, r_s;
  the constant overlap capacitances cbeo (B-E) and cbco (B-C);
* the kit subcircuit's own substrate network Rsub || Csub (values from the
  kit card expression, re-evaluated here with a comment saying so).

:func:`validate` builds a linear netlist from these numbers and compares its
h21 with the full device's, on the same bench.
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass

import numpy as np

from .. import sim
from ..errors import IrisError
from . import bench


@dataclass(frozen=True)
class HybridPi:
    """Small-signal model at one bias point.  SI units: S, ohm, F, A, V."""

    nx: int
    ic_a: float
    vbe_v: float
    vce_v: float
    temp_dev_c: float      # device temperature (ambient + self-heating), degC
    gm_s: float
    rpi_ohm: float
    rmu_ohm: float
    go_s: float            # dIc/dVbc (VCCS controlled by v(bi, ci))
    rbx_ohm: float
    rbi_ohm: float
    re_ohm: float
    rcx_ohm: float
    rci_ohm: float
    rbp_ohm: float
    rs_ohm: float
    cpi_f: float           # cbe: B'E' junction + diffusion
    cbeo_f: float          # B-E overlap (external nodes)
    cbci_f: float
    cbcx_f: float          # extrinsic B-C (cbcx + cbep)
    cbco_f: float          # B-C overlap (external nodes)
    ccs_f: float
    rsub_ohm: float
    csub_f: float

    @property
    def rb_ohm(self) -> float:
        return self.rbx_ohm + self.rbi_ohm

    @property
    def rc_ohm(self) -> float:
        return self.rcx_ohm + self.rci_ohm

    @property
    def beta(self) -> float:
        return self.gm_s * self.rpi_ohm

    @property
    def cpi_total_f(self) -> float:
        return self.cpi_f + self.cbeo_f

    @property
    def cbcx_total_f(self) -> float:
        return self.cbcx_f + self.cbco_f

    @property
    def vbc_v(self) -> float:
        return self.vbe_v - self.vce_v


def _t_ratio(temp_dev_c: float, tnom_c: float) -> float:
    return (temp_dev_c + 273.15) / (tnom_c + 273.15)


def kit_substrate_network(nx: int) -> tuple[float, float]:
    """(Rsub ohm, Csub F) of the kit npn13G2 subcircuit.

    The kit card writes ``Rsub s1 bn R='300+100*Nx'`` and
    ``Csub s1 bn C='2.30E-14-(1.50E-15*Nx)'``; ngspice does not report
    these, so the two expressions are repeated here.  validate() compares
    h21 against the kit device, so a kit change is caught there.
    """
    return 300.0 + 100.0 * nx, 2.30e-14 - 1.50e-15 * nx


def from_point(p: bench.BiasPoint, model: dict, nx: int) -> HybridPi:
    op = p.op
    t_dev = p.temp_c + op["dtemp_k"]
    r = _t_ratio(t_dev, model["tnom"])
    if op["gpi"] <= 0 or op["gx"] <= 0 or op["gm"] <= 0:
        raise IrisError(f"npn13G2 Nx={nx} at IC={p.ic_a:g} A: non-positive gm/gpi/gx {op}")
    rsub, csub = kit_substrate_network(nx)
    return HybridPi(
        nx=nx, ic_a=p.ic_a, vbe_v=p.vbe_v, vce_v=p.vce_v, temp_dev_c=t_dev,
        gm_s=op["gm"], rpi_ohm=1 / op["gpi"], rmu_ohm=1 / op["gmu"] if op["gmu"] > 0 else math.inf,
        go_s=op["go"],
        rbx_ohm=model["rbx"] * r ** model["xrbx"], rbi_ohm=1 / op["gx"],
        re_ohm=model["re"] * r ** model["xre"], rcx_ohm=model["rcx"] * r ** model["xrcx"],
        rci_ohm=model["rci"] * r ** model["xrci"], rbp_ohm=model["rbp"] * r ** model["xrbp"],
        rs_ohm=model["rs"] * r ** model["xrs"],
        cpi_f=op["cbe"], cbeo_f=model["cbeo"], cbci_f=op["cbc"], cbcx_f=op["cbcx"] + op["cbep"],
        cbco_f=model["cbco"], ccs_f=op["cbcp"], rsub_ohm=rsub, csub_f=csub,
    )


def hybrid_pi_at(nx: int, ie_a, vce_v: float, temp_c: float, corner, name: str) -> list[HybridPi]:
    """Hybrid-pi models at emitter currents ie_a (A), VCE (V), ambient temp_c (degC)."""
    points, model = bench.run_sweep(nx, list(ie_a), vce_v, temp_c, corner, name)
    return [from_point(p, model, nx) for p in points]


def subckt(hp: HybridPi, name: str = "hpi") -> str:
    """A linear netlist (.subckt name c b e s) of the hybrid-pi.

    The extrinsic B-C junction (cbep) sits between the external-side base node
    bx and the parasitic base bp, which rbp ties to the collector node cx,
    as in VBIC.
    """
    rmu = f"R_mu bi ci {hp.rmu_ohm:.6g}" if math.isfinite(hp.rmu_ohm) else "* r_mu infinite"
    return f"""
.subckt {name} c b e s
Rcx c cx {hp.rcx_ohm:.6g}
Rci cx ci {hp.rci_ohm:.6g}
Rbx b bx {hp.rbx_ohm:.6g}
Rbi bx bi {hp.rbi_ohm:.6g}
Re e ei {hp.re_ohm:.6g}
Rpi bi ei {hp.rpi_ohm:.6g}
Cpi bi ei {hp.cpi_f:.6g}
Gm ci ei bi ei {hp.gm_s:.6g}
Go ci ei bi ci {hp.go_s:.6g}
{rmu}
Cbci bi ci {hp.cbci_f:.6g}
Cbcx bx bp {hp.cbcx_f:.6g}
Rbp bp cx {hp.rbp_ohm:.6g}
Ccs si bp {hp.ccs_f:.6g}
Rs si s1 {hp.rs_ohm:.6g}
Rsub s1 s {hp.rsub_ohm:.6g}
Csub s1 s {hp.csub_f:.6g}
Cbeo b e {hp.cbeo_f:.6g}
Cbco b c {hp.cbco_f:.6g}
.ends {name}
"""


VALIDATE_AC = "dec 10 1e9 1e11"


def validate(nx: int = 1, ie_a: float = 1.0e-3, vce_v: float = 1.0, temp_c: float = 27.0,
             corner="hbt_typ", tag: str = "hpi_check") -> dict:
    """h21 of the full device and of the hybrid-pi built from its parameters, 1-100 GHz.

    Returns dict with f_hz, h21_device, h21_model, max_rel_err (of |h21|),
    max_phase_err_deg, and the HybridPi.
    """
    corner = sim.corner_of(corner).hbt
    points, model = bench.run_sweep(nx, [ie_a], vce_v, temp_c, corner, f"{tag}/device", ac_spec=VALIDATE_AC)
    hp = from_point(points[0], model, nx)
    deck = bench.sweep_deck("XQ1 c b e 0 hpi\n" + subckt(hp), [ie_a], vce_v, VALIDATE_AC, npn=False)
    res = sim.run(deck, corner=corner, temp_c=temp_c, name=f"{tag}/hybrid_pi")
    mpoints, _ = bench.parse(res, vce_v, npn=False)
    f = points[0].f_hz
    h_dev, h_mod = points[0].h21, mpoints[0].h21
    rel = np.abs(np.abs(h_mod) - np.abs(h_dev)) / np.abs(h_dev)
    ph = np.degrees(np.abs(np.angle(h_mod / h_dev)))
    return {"f_hz": f, "h21_device": h_dev, "h21_model": h_mod, "max_rel_err": float(rel.max()),
            "max_phase_err_deg": float(ph.max()), "hybrid_pi": hp}


@dataclass
class SmallSignalTable:
    """Hybrid-pi models on a grid of emitter current x VCE, interpolated.

    Interpolation: linear in log(IE) and in VCE.  Grid: IE from 1 uA*Nx to
    8 mA*Nx (beyond the peak-fT current, 2.5-3 mA per Nx), VCE 0.5..1.1 V.
    """

    nx: int
    temp_c: float
    corner: str
    ie_a: np.ndarray
    vce_v: np.ndarray
    grid: list  # grid[j][i] -> HybridPi at vce_v[j], ie_a[i]
    junction: dict  # junction potentials/gradings of the card: pe, me, pc, mc, ps, ms, fc

    def at(self, ie_a: float, vce_v: float) -> HybridPi:
        if not (self.ie_a[0] <= ie_a <= self.ie_a[-1]):
            raise IrisError(f"IE={ie_a:g} A outside the small-signal table [{self.ie_a[0]:g}, {self.ie_a[-1]:g}]")
        if not (self.vce_v[0] <= vce_v <= self.vce_v[-1]):
            raise IrisError(f"VCE={vce_v:g} V outside the small-signal table [{self.vce_v[0]:g}, {self.vce_v[-1]:g}]")
        x = np.log(self.ie_a)
        i = int(np.clip(np.searchsorted(x, math.log(ie_a)) - 1, 0, len(x) - 2))
        j = int(np.clip(np.searchsorted(self.vce_v, vce_v) - 1, 0, len(self.vce_v) - 2))
        u = (math.log(ie_a) - x[i]) / (x[i + 1] - x[i])
        v = (vce_v - self.vce_v[j]) / (self.vce_v[j + 1] - self.vce_v[j])
        corners = ((self.grid[j][i], (1 - u) * (1 - v)), (self.grid[j][i + 1], u * (1 - v)),
                   (self.grid[j + 1][i], (1 - u) * v), (self.grid[j + 1][i + 1], u * v))
        fields = {}
        for name in HybridPi.__dataclass_fields__:
            if name == "nx":
                fields[name] = self.nx
                continue
            vals = [getattr(h, name) for h, _ in corners]
            if any(math.isinf(x_) for x_ in vals):
                fields[name] = math.inf
            else:
                fields[name] = sum(getattr(h, name) * w for h, w in corners)
        fields["vce_v"] = vce_v
        return HybridPi(**fields)


    def be_charge_per_swing_f(self, ie_on_a: float, vce_v: float, swing_v: float) -> float:
        """Large-signal B-E capacitance (F): charge to turn the device on, per volt of swing.

        The base goes up by swing_v from the off state to the state carrying
        ie_on_a.  Charge = integral of cbe (junction + diffusion) over the
        INTERNAL B-E voltage (external VBE minus the IE*re and IB*rb drops)
        between the two states, plus the overlap cbeo times swing_v.  Below
        the table's lowest current cbe is taken constant (junction only there).
        """
        rows = [self._row_charge(j, ie_on_a, swing_v) for j in range(len(self.vce_v))]
        j = int(np.clip(np.searchsorted(self.vce_v, vce_v) - 1, 0, len(self.vce_v) - 2))
        v = (vce_v - self.vce_v[j]) / (self.vce_v[j + 1] - self.vce_v[j])
        q = (1 - v) * rows[j] + v * rows[j + 1]
        return q / swing_v

    def _row_charge(self, j: int, ie_on_a: float, swing_v: float) -> float:
        row = self.grid[j]
        ie = self.ie_a
        vbe = np.array([h.vbe_v for h in row])
        vbei = np.array([h.vbe_v - ie_i * h.re_ohm - (h.ic_a / h.beta) * h.rb_ohm for h, ie_i in zip(row, ie)])
        cbe = np.array([h.cpi_f for h in row])
        x = np.log(ie)
        xo = math.log(ie_on_a)
        v_on_ext = np.interp(xo, x, vbe)
        v_on_int = np.interp(xo, x, vbei)
        v_off_ext = v_on_ext - swing_v
        # off state: external = internal below the table (no current, no drops)
        if v_off_ext <= vbe[0]:
            v_off_int = v_off_ext - (vbe[0] - vbei[0])
        else:
            v_off_int = float(np.interp(v_off_ext, vbe, vbei))
        grid_v = np.concatenate(([v_off_int], vbei[(vbei > v_off_int) & (vbei < v_on_int)], [v_on_int]))
        grid_v = np.unique(np.clip(grid_v, v_off_int, v_on_int))
        c = np.interp(grid_v, vbei, cbe, left=cbe[0])
        q = float(np.trapezoid(c, grid_v))
        return q + row[0].cbeo_f * swing_v


TABLE_VCE_V = (0.5, 0.7, 0.9, 1.1)
TABLE_POINTS = 48


@functools.lru_cache(maxsize=None)
def table(nx: int, temp_c: float, corner: str = "hbt_typ", workers: int | None = None) -> SmallSignalTable:
    """Small-signal table for one device size, temperature and corner (cached)."""
    corner = sim.corner_of(corner).hbt
    ie = np.geomspace(1e-6 * nx, 8e-3 * nx, TABLE_POINTS)
    jobs = [bench.sweep_job(nx, ie, v, temp_c, corner, f"sstable/nx{nx}_t{temp_c:g}_{corner}_vce{v:g}")
            for v in TABLE_VCE_V]
    results = sim.run_many(jobs, workers=workers)
    grid = []
    for v, res in zip(TABLE_VCE_V, results):
        points, model = bench.parse(res, v)
        grid.append([from_point(p, model, nx) for p in points])
    junction = {k: model[k] for k in ("pe", "me", "pc", "mc", "ps", "ms", "fc")}
    return SmallSignalTable(nx, float(temp_c), corner, ie, np.array(TABLE_VCE_V), grid, junction)
