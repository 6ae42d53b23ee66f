"""Analog checks of the two cells without logic arcs.

* irb_glitch_1: RST pulse at nominal VDD, then one VDD excursion of ``delta_v``
  (negative = dip, positive = spike) lasting ``width_ns`` (100 ps edges); FLAG is
  read 5 ns after VDD is back (with ``rst_again``: a second 1 ns RST pulse follows, FLAG
  must have been set before it, and FLAG is read 3 ns after it).
* irb_tmon_1: EN=1, FOUT frequency from its rising crossings (after settling).
"""
from __future__ import annotations

import numpy as np

from .. import sim
from ..verify import limits
from .func_check import MOS_SECTION, SUPPLY_V
from .netlist import Subckt, to_ngspice

# Logic levels of irb_glitch_1's FLAG read after an event, as fractions of the corner's VDD.
FLAG_SET_FRACTION = 0.8     # set: above 80 % of VDD
FLAG_CLEAR_FRACTION = 0.2   # clear: below 20 % of VDD
# irb_glitch_1 "needs no static bias beyond nA": the armed sensor draws under 1 uA.
GLITCH_IDD_MAX_A = 1e-6
# irb_tmon_1: FOUT inside this band at -40..125 C, and slower by more than this when hot.
TMON_F_BAND_HZ = (0.3e9, 3e9)
TMON_TC_MIN = 0.02


def flag_set(flag_v: float, corner: str) -> bool:
    return limits.above(flag_v, FLAG_SET_FRACTION * SUPPLY_V[corner])


def flag_clear(flag_v: float, corner: str) -> bool:
    return limits.below(flag_v, FLAG_CLEAR_FRACTION * SUPPLY_V[corner])


def glitch_idd_ok(idd_a: float) -> bool:
    return limits.above(idd_a, 0.0) and limits.below(idd_a, GLITCH_IDD_MAX_A)


def tmon_ok(f_cold_hz: float, f_hot_hz: float) -> bool:
    """Both frequencies strictly inside the band, hot slower than cold by more than TMON_TC_MIN."""
    lo, hi = TMON_F_BAND_HZ
    return (limits.above(f_hot_hz, lo) and limits.below(f_cold_hz, hi) and limits.below(f_hot_hz, f_cold_hz)
            and limits.above((f_cold_hz - f_hot_hz) / f_cold_hz, TMON_TC_MIN))


def glitch_flag(sub: Subckt, delta_v: float, width_ns: float, corner="tt", temp_c=27.0, name="glitch",
                rst_again: bool = False) -> float:
    """FLAG voltage (V) after one supply excursion; also checks FLAG was low before it."""
    v0 = SUPPLY_V[corner]
    t_rst1, t_ev = 2e-9, 6e-9
    e = 100e-12
    w = width_ns * 1e-9
    v1 = v0 + delta_v
    t_back = t_ev + 2 * e + w
    rst = f"VRST RST 0 PWL(0 {v0} {t_rst1:.4e} {v0} {t_rst1 + e:.4e} 0"
    t_end = t_back + 5e-9
    if rst_again:
        t_r2 = t_back + 5e-9
        rst += f" {t_r2:.4e} 0 {t_r2 + e:.4e} {v0} {t_r2 + 1e-9:.4e} {v0} {t_r2 + 1e-9 + e:.4e} 0"
        t_end = t_r2 + 4e-9
    deck = [to_ngspice(sub),
            f"VDD VDD 0 PWL(0 {v0} {t_ev:.4e} {v0} {t_ev + e:.4e} {v1} {t_ev + e + w:.4e} {v1} {t_ev + 2 * e + w:.4e} {v0})",
            "VSS VSS 0 0",
            rst + ")",
            "CFLAG FLAG 0 5f",
            f"XDUT {' '.join(sub.pins)} {sub.name}",
            f".tran 10p {t_end:.4e}"]
    res = sim.run("\n".join(deck) + "\n", corner={"mos": MOS_SECTION[corner]}, temp_c=temp_c, name=name)
    vec = res.vectors()
    t, flag = vec["time"], vec[next(k for k in vec if k.lower() == "v(flag)")]
    before = float(np.interp(t_ev - 0.5e-9, t, flag))
    if before > 0.2 * v0:
        raise AssertionError(f"FLAG was already {before:.2f} V before the supply event")
    if rst_again:
        set_v = float(np.interp(t_back + 4.5e-9, t, flag))
        if set_v < 0.8 * v0:
            raise AssertionError(f"FLAG was only {set_v:.2f} V before the second RST: nothing to clear")
    return float(flag[-1])


def glitch_supply_current(sub: Subckt, corner="tt", temp_c=27.0, name="glitch_idd") -> float:
    """Static supply current (A) of the armed sensor: RST pulse, then the mean VDD current
    over 40..50 ns of a quiet supply (FLAG must still be low)."""
    v0 = SUPPLY_V[corner]
    deck = [to_ngspice(sub), f"VDD VDD 0 {v0}", "VSS VSS 0 0",
            f"VRST RST 0 PWL(0 {v0} 2n {v0} 2.1n 0)", "CFLAG FLAG 0 5f",
            f"XDUT {' '.join(sub.pins)} {sub.name}", ".tran 50p 50n",
            ".meas tran idd AVG i(VDD) FROM=40n TO=50n", ".meas tran vflag FIND v(FLAG) AT=50n"]
    res = sim.run("\n".join(deck) + "\n", corner={"mos": MOS_SECTION[corner]}, temp_c=temp_c, name=name)
    if res.measures["vflag"] > 0.2 * v0:
        raise AssertionError(f"FLAG set ({res.measures['vflag']:.2f} V) on a quiet supply")
    return -res.measures["idd"]


def glitch_quiet_dc_flag_v(corner: str = "tt", temp_c: float = 27.0, name: str | None = None) -> float:
    """FLAG (V) of the armed sensor (RST=0) on a quiet supply at its DC operating point: where
    the drawn cell ends up once every leakage has settled (a transient reaches it after tens
    of microseconds).  The datasheet's claim is that a quiet supply never sets FLAG."""
    from .netlist import extracted_cached

    sub = extracted_cached("irb_glitch_1")
    v0 = SUPPLY_V[corner]
    deck = [to_ngspice(sub), f"VDD VDD 0 {v0}", "VSS VSS 0 0", "VRST RST 0 0", "CFLAG FLAG 0 5f",
            f"XDUT {' '.join(sub.pins)} {sub.name}", ".dc VRST 0 1m 0.5m", ".meas dc vflag MIN v(FLAG)"]
    res = sim.run("\n".join(deck) + "\n", corner={"mos": MOS_SECTION[corner]}, temp_c=temp_c, raw=False,
                  name=name or f"row_glitch_quiet_dc_{corner}_{temp_c:g}")
    return float(res.measures["vflag"])


def coupling_ratio(sub: Subckt, node: str, delta_v=0.3, corner="tt", temp_c=27.0, name="glitch_k") -> float:
    """(change of internal ``node``) / (change of VDD) 1 ns into a +delta_v VDD step after RST."""
    v0 = SUPPLY_V[corner]
    deck = [to_ngspice(sub), f"VDD VDD 0 PWL(0 {v0} 6n {v0} 6.1n {v0 + delta_v})", "VSS VSS 0 0",
            f"VRST RST 0 PWL(0 {v0} 2n {v0} 2.1n 0)", "CFLAG FLAG 0 5f",
            f"XDUT {' '.join(sub.pins)} {sub.name}", ".tran 10p 7.1n",
            f".meas tran va0 FIND v(xdut.{node}) AT=5.9n", f".meas tran va1 FIND v(xdut.{node}) AT=7.1n"]
    res = sim.run("\n".join(deck) + "\n", corner={"mos": MOS_SECTION[corner]}, temp_c=temp_c, name=name)
    return (res.measures["va1"] - res.measures["va0"]) / delta_v


def tmon_frequency_hz(sub: Subckt, corner="tt", temp_c=27.0, name="tmon", en=1) -> float:
    """FOUT frequency with EN=en (0.0 if FOUT does not toggle)."""
    v0 = SUPPLY_V[corner]
    t_end = 12e-9
    deck = [to_ngspice(sub), f"VDD VDD 0 {v0}", "VSS VSS 0 0",
            f"VEN EN 0 PWL(0 0 0.5n 0 0.55n {en * v0})", "CFOUT FOUT 0 5f",
            f"XDUT {' '.join(sub.pins)} {sub.name}", f".tran 5p {t_end:.4e}"]
    res = sim.run("\n".join(deck) + "\n", corner={"mos": MOS_SECTION[corner]}, temp_c=temp_c, name=name)
    vec = res.vectors()
    t, y = vec["time"], vec[next(k for k in vec if k.lower() == "v(fout)")]
    keep = t > 3e-9
    t, y = t[keep], y[keep] - v0 / 2
    up = np.where((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(up) < 3:
        return 0.0
    tc = t[up] - y[up] * (t[up + 1] - t[up]) / (y[up + 1] - y[up])
    return float(1.0 / np.mean(np.diff(tc)))


def glitch_quiet_flag_v(corner: str, temp_c: float, reads_s: list[float], rst_s: float = 5e-9,
                        flag_load_f: float = 10e-15, name: str | None = None) -> list[float]:
    """FLAG (V) of the drawn, extracted sensor on a constant supply at each of ``reads_s``:
    RST at VDD until ``rst_s`` (100 ps edge), then 0; nothing else happens.  The datasheet
    states that a quiet supply never sets FLAG; this is how long it stays clear."""
    from .netlist import extracted_cached

    sub = extracted_cached("irb_glitch_1")
    v0 = SUPPLY_V[corner]
    end = max(reads_s)
    deck = [to_ngspice(sub), f"VDD VDD 0 {v0}", "VSS VSS 0 0",
            f"VRST RST 0 PWL(0 {v0} {rst_s:.4e} {v0} {rst_s + 100e-12:.4e} 0)",
            f"CFLAG FLAG 0 {flag_load_f * 1e15:g}f", f"XDUT {' '.join(sub.pins)} {sub.name}",
            f".tran {end / 1000:.4e} {end:.4e}"]   # steps up to end/1000: leakage moves slowly; RST's PWL corners are breakpoints
    deck += [f".meas tran f{k} FIND v(FLAG) AT={t:.4e}" for k, t in enumerate(reads_s)]
    res = sim.run("\n".join(deck) + "\n", corner={"mos": MOS_SECTION[corner]}, temp_c=temp_c, raw=False,
                  name=name or f"row_glitch_quiet_tran_{corner}_{temp_c:g}")
    return [float(res.measures[f"f{k}"]) for k in range(len(reads_s))]


SELF_TRIP_HORIZON_S = 3e-3   # how long a quiet supply is watched after RST


def glitch_self_trip_s(corner: str, temp_c: float, name: str | None = None) -> float | None:
    """Time (s) after RST falls at which the armed, drawn sensor sets FLAG (VDD/2) by itself on a
    constant supply, or None if it stays clear for SELF_TRIP_HORIZON_S (the set-up of
    :func:`glitch_quiet_flag_v`)."""
    from .netlist import extracted_cached

    sub = extracted_cached("irb_glitch_1")
    v0 = SUPPLY_V[corner]
    rst_s, end = 5e-9, SELF_TRIP_HORIZON_S
    deck = [to_ngspice(sub), f"VDD VDD 0 {v0}", "VSS VSS 0 0",
            f"VRST RST 0 PWL(0 {v0} {rst_s:.4e} {v0} {rst_s + 100e-12:.4e} 0)",
            "CFLAG FLAG 0 10f", f"XDUT {' '.join(sub.pins)} {sub.name}",
            f".tran {end / 10000:.4e} {end:.4e}",   # steps up to 0.3 us (1e5 steps moves t_set by 0.05 %)
            f".meas tran tset WHEN v(FLAG)={v0 / 2:g} RISE=1"]
    res = sim.run("\n".join(deck) + "\n", corner={"mos": MOS_SECTION[corner]}, temp_c=temp_c, raw=False,
                  name=name or f"row_glitch_self_trip_{corner}_{temp_c:g}")
    t = res.measures.get("tset")
    return None if t is None else t - rst_s
