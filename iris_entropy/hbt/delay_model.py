"""CLK->Q delay of a series-gated CML latch as a sum of open-circuit time constants.

After the reference paper (§2): a step on the lower (clock) pair, data held.
The lower-pair terms are its equations (1a)-(1d); the load term is (2i),
R_load * C_load.  The extracted equation text is garbled, so each term below
is the open-circuit resistance derived for the half circuit of its Fig. 1b
and written out in full (the forms agree with the paper's symbols):

  Z_eu   = r_eu + (r_piu + r_bu + R_c) / (beta_u + 1)      upper emitter, R_c = driver
  (1a) tau_pil  = C_pil * (r_bl + r_el) / (1 + g_ml r_el + (r_bl + r_el)/r_pil)
  (1b) tau_bcxl = C_bcxl * (r_cl + Z_eu)
  (1c) tau_bcil = C_bcil * [R_s + R_L (1 + R_s beta_l / (r_pil + (beta_l+1) r_el))],
                  R_s = r_bl || (r_pil + (beta_l+1) r_el),  R_L = r_cl + Z_eu
  (1d) tau_csl  = C_csl * (r_cl + Z_eu)
  (2i) tau_load = R_load * C_load

Junction capacitances whose voltage moves by a large amount are replaced by
their large-signal equivalent K * C_j0 (Hodges-Jackson coefficient K over the
voltage range of the swing).  Capacitances holding diffusion charge (C_pi)
are taken at the operating point (option ``be_charge``).  The delay is t_pd = ln 2 * sum(tau): the
50 % point of a single dominant pole's step response.

Linearisation point: the crossing of the differential signals, where each
switching pair carries I_tail / 2 (half circuit at balance).

C_load (half circuit of the output node Q):
  C_mu of the data transistor on Q (its base is held by the data driver),
  4 C_mu of the cross-coupled pair (two C_mu between Q and Qb: x2 each for
  the opposite swing), C_pi of the cross-coupled pair (two C_pi in series
  between Q and Qb), the collector-substrate capacitance of the two
  collectors on Q, the load resistor's own capacitance, and the fanout
  latch's data input: C_pi (two in series between Q and Qb) + 2 C_mu (Miller,
  unity swing ratio).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..errors import IrisError
from . import smallsignal
from .smallsignal import HybridPi

LN2 = math.log(2.0)
V_LS_V = 0.9  # clock level shift below the data levels (same as the bench)
VCC_V = 2.5


class DelayModelError(IrisError):
    """Input outside what the delay model covers."""


# --- junction capacitance under a large swing -------------------------------------------

def k_coefficient(v1_v: float, v2_v: float, phi_v: float, m: float, fc: float = 0.8) -> float:
    """Hodges-Jackson K: large-signal C_eq / C_j0 for a junction swinging v1..v2 (forward V)."""
    lo, hi = min(v1_v, v2_v), max(v1_v, v2_v)
    if hi >= fc * phi_v:
        raise DelayModelError(f"junction forward voltage {hi:.3f} V beyond fc*phi={fc * phi_v:.3f} V: K undefined")
    if hi - lo < 1e-9:
        return (1 - lo / phi_v) ** (-m)
    return -phi_v ** m / ((hi - lo) * (1 - m)) * ((phi_v - hi) ** (1 - m) - (phi_v - lo) ** (1 - m))


def junction_c_eq_f(c_at_v0_f: float, v0_v: float, v1_v: float, v2_v: float, phi_v: float, m: float) -> float:
    """Large-signal equivalent of a junction capacitance (F) known at v0, swinging v1..v2."""
    c_j0 = c_at_v0_f * (1 - v0_v / phi_v) ** m
    return c_j0 * k_coefficient(v1_v, v2_v, phi_v, m)


# --- the terms ---------------------------------------------------------------------------

def z_emitter_upper_ohm(up: HybridPi, r_src_ohm: float) -> float:
    """Resistance looking into the upper transistor's emitter (ohm), base driven from r_src_ohm."""
    return up.re_ohm + (up.rpi_ohm + up.rb_ohm + r_src_ohm) / (up.beta + 1)


def tau_pi_lower_s(lo: HybridPi, c_pi_f: float) -> float:
    """(1a) B-E capacitance c_pi_f (F) of the lower transistor, s."""
    rb, re = lo.rb_ohm, lo.re_ohm
    r = (rb + re) / (1 + lo.gm_s * re + (rb + re) / lo.rpi_ohm)
    return r * c_pi_f


def tau_bcx_lower_s(lo: HybridPi, z_eu_ohm: float, c_bcx_f: float) -> float:
    """(1b) extrinsic B-C capacitance of the lower transistor (F given), s."""
    return c_bcx_f * (lo.rc_ohm + z_eu_ohm)


def tau_bci_lower_s(lo: HybridPi, z_eu_ohm: float, c_bci_f: float) -> float:
    """(1c) intrinsic B-C capacitance of the lower transistor, with its Miller multiplication, s."""
    r_in = lo.rpi_ohm + (lo.beta + 1) * lo.re_ohm
    r_s = lo.rb_ohm * r_in / (lo.rb_ohm + r_in)
    r_l = lo.rc_ohm + z_eu_ohm
    return c_bci_f * (r_s + r_l * (1 + r_s * lo.beta / r_in))


def tau_cs_lower_s(lo: HybridPi, z_eu_ohm: float, c_cs_f: float) -> float:
    """(1d) collector-substrate capacitance of the lower transistor, s."""
    return c_cs_f * (lo.rc_ohm + z_eu_ohm)


def tau_load_s(r_load_ohm: float, c_load_f: float) -> float:
    """(2i) load time constant, s."""
    return r_load_ohm * c_load_f


@dataclass
class LoadCapacitance:
    """Parts of C_load (F), half circuit of the output node."""

    data_cmu_f: float
    latch_cmu_f: float
    latch_cpi_f: float
    ccs_f: float
    resistor_f: float
    fanout_f: float

    @property
    def total_f(self) -> float:
        return (self.data_cmu_f + self.latch_cmu_f + self.latch_cpi_f + self.ccs_f
                + self.resistor_f + self.fanout_f)


def _cmu_eq_f(hp: HybridPi, v1_v: float, v2_v: float, pc_v: float, mc: float) -> float:
    """Whole B-C capacitance (intrinsic + extrinsic junctions K-scaled, overlap as is)."""
    junction = hp.cbci_f + hp.cbcx_f
    return junction_c_eq_f(junction, hp.vbc_v, v1_v, v2_v, pc_v, mc) + hp.cbco_f


def load_capacitance(up: HybridPi, swing_v: float, c_res_f: float, junction: dict,
                     c_pi_switch_f: float, vcc_v: float = VCC_V) -> LoadCapacitance:
    """C_load of the output node (F).

    ``junction``: pc, mc, ps, ms of the card; ``c_pi_switch_f``: B-E capacitance
    of a switching device (F) -- operating-point or large-signal, see latch_delay.
    """
    pc, mc, ps, ms = junction["pc"], junction["mc"], junction["ps"], junction["ms"]
    # data transistor on Q: base high (V_BC 0..+swing) on one side, low (-swing..0) on
    # the other; the half circuit takes their mean
    data = 0.5 * (_cmu_eq_f(up, 0.0, swing_v, pc, mc) + _cmu_eq_f(up, -swing_v, 0.0, pc, mc))
    latch_mu = 4 * _cmu_eq_f(up, -swing_v, swing_v, pc, mc)
    latch_pi = c_pi_switch_f  # two C_pi in series between Q and Qb -> C_pi in the half circuit
    # substrate junction forward voltage is -V_collector; collector swings vcc-swing..vcc
    v0_cs = up.vbe_v - up.vce_v  # collector voltage is (vce - vbe) in the bench
    ccs = 2 * junction_c_eq_f(up.ccs_f, v0_cs, -vcc_v, -(vcc_v - swing_v), ps, ms)
    fanout = c_pi_switch_f + 2 * _cmu_eq_f(up, -swing_v, swing_v, pc, mc)
    return LoadCapacitance(data, latch_mu, latch_pi, ccs, c_res_f, fanout)


@dataclass
class DelayBreakdown:
    """Time constants (s) of one latch configuration and the delay t_pd (s)."""

    i_tail_a: float
    nx: int
    r_load_ohm: float
    swing_v: float
    temp_c: float
    corner: str
    taus_s: dict = field(default_factory=dict)
    c_load: LoadCapacitance | None = None

    @property
    def tau_sum_s(self) -> float:
        return sum(self.taus_s.values())

    @property
    def tpd_s(self) -> float:
        return LN2 * self.tau_sum_s


def latch_delay(i_tail_a: float, nx: int, r_load_ohm: float, swing_v: float, temp_c: float,
                corner="hbt_typ", c_res_f: float = 0.0, include_load: bool = True,
                v_ls_v: float = V_LS_V, vcc_v: float = VCC_V, r_src_ohm: float | None = None,
                be_charge: str = "small_signal") -> DelayBreakdown:
    """Model CLK->Q delay of the conventional series-gated latch.

    i_tail_a: tail current (A); nx: npn13G2 Nx; r_load_ohm: load resistance (ohm)
    at this temperature; swing_v: single-ended swing (V); temp_c: ambient (degC);
    c_res_f: the load resistor's parasitic capacitance at the output (F);
    r_src_ohm: resistance driving the data inputs (default r_load_ohm: a CML driver).
    include_load=False drops (2i) (used to show the model needs it).
    be_charge: "small_signal" (default, the paper's choice) -- C_pi of the
    switching devices at the balance operating point; "large_signal" -- the
    charge that turns the device on over the swing, divided by the swing (the
    K idea applied to the diffusion charge too).  reports/delay_model.md
    compares both against simulation.
    """
    if i_tail_a <= 0 or r_load_ohm <= 0 or swing_v <= 0:
        raise DelayModelError(f"latch_delay: non-positive input i_tail_a={i_tail_a}, r_load_ohm={r_load_ohm}, swing_v={swing_v}")
    tab = smallsignal.table(nx, float(temp_c), corner)
    model_card = tab.junction  # pc, mc, ps, ms read with showmod
    ie = i_tail_a / 2  # balance: each switching pair carries half the tail
    # lower pair at balance: VCE = the level shift (the two VBE cancel)
    lo = tab.at(ie, v_ls_v)
    # upper (data) transistor at balance: collector at VCC - swing/2, emitter VCC - VBE
    vce_up = lo.vbe_v - swing_v / 2
    up = tab.at(ie, max(vce_up, tab.vce_v[0]))
    r_src = r_load_ohm if r_src_ohm is None else r_src_ohm
    z_eu = z_emitter_upper_ohm(up, r_src)
    pc, mc = model_card["pc"], model_card["mc"]
    c_bcx = junction_c_eq_f(lo.cbcx_f, lo.vbc_v, lo.vbc_v - swing_v / 2, lo.vbc_v + swing_v / 2, pc, mc) + lo.cbco_f
    c_bci = junction_c_eq_f(lo.cbci_f, lo.vbc_v, lo.vbc_v - swing_v / 2, lo.vbc_v + swing_v / 2, pc, mc)
    if be_charge == "large_signal":
        c_pi_lo = tab.be_charge_per_swing_f(i_tail_a, v_ls_v, swing_v)
        c_pi_up = tab.be_charge_per_swing_f(i_tail_a, max(vce_up, tab.vce_v[0]), swing_v)
    elif be_charge == "small_signal":
        c_pi_lo, c_pi_up = lo.cpi_total_f, up.cpi_total_f
    else:
        raise DelayModelError(f"be_charge={be_charge!r}: use 'large_signal' or 'small_signal'")
    taus = {
        "tau_pi_lower": tau_pi_lower_s(lo, c_pi_lo),
        "tau_bcx_lower": tau_bcx_lower_s(lo, z_eu, c_bcx),
        "tau_bci_lower": tau_bci_lower_s(lo, z_eu, c_bci),
        "tau_cs_lower": tau_cs_lower_s(lo, z_eu, lo.ccs_f),  # collector node barely moves: K = 1
    }
    cl = load_capacitance(up, swing_v, c_res_f, model_card, c_pi_up, vcc_v)
    if include_load:
        taus["tau_load"] = tau_load_s(r_load_ohm, cl.total_f)
    return DelayBreakdown(i_tail_a, nx, r_load_ohm, swing_v, float(temp_c), tab.corner, taus, cl)
