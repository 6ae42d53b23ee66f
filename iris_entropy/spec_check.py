"""Hold the files no Python reads against the library spec (spec/library.toml).

Each function takes the text of one file and returns the problems it finds (empty:
the file says what the spec says), so tests/test_spec.py feeds it the committed file
and damaged copies alike: the block SDC, the ORFS flow config, an STA script, a
Liberty header (row or HBT), a kit Liberty paired at an STA corner.
"""
from __future__ import annotations

import re

from .spec import RowCorner, Spec, StaCorner
from .verify import limits

DERATE_RE = re.compile(r"^\s*set_timing_derate\b(.*)$", re.M)
LIMIT_RE = re.compile(r"^\s*(set_max_transition|set_max_capacitance|set_max_fanout)\b", re.M)


def _num(text: str, pattern: str) -> float | None:
    m = re.search(pattern, text, re.M)
    return float(m.group(1)) if m else None


def derate_problems(text: str, spec: Spec, where: str) -> list[str]:
    """Every set_timing_derate must give the spec's factor (1.0 early and late: none at all)."""
    out = []
    for m in DERATE_RE.finditer(text):
        args = m.group(1)
        factor = re.findall(r"(?<![-\w])(\d+(?:\.\d*)?)(?![\w])", args)
        side = "early" if "-early" in args else "late"
        want = float(spec.derate[side])
        if not factor or not limits.same_text(f"{float(factor[-1]):g}", f"{want:g}"):
            out.append(f"{where}: set_timing_derate{args} (spec: {side} {want:g})")
    return out


def sdc_problems(text: str, spec: Spec, where: str = "constraint.sdc") -> list[str]:
    s = spec.sdc
    out = []
    period = _num(text, r"^\s*set\s+clk_period\s+([\d.]+)")
    if period is None:
        m = re.search(r"create_clock\b.*-period\s+([\d.]+)", text)
        period = float(m.group(1)) if m else None
    if period is None or not limits.same_text(f"{period:g}", f"{float(s['clock_period_ns']):g}"):
        out.append(f"{where}: clock period {period} ns (spec {s['clock_period_ns']} ns)")
    clk = re.search(r"create_clock\s+-name\s+(\S+).*\[get_ports\s+(\S+)\]", text)
    if not clk or clk.group(1) != s["clock_name"] or clk.group(2) != s["clock_port"]:
        out.append(f"{where}: create_clock {clk.group(0) if clk else 'missing'} "
                   f"(spec: -name {s['clock_name']} on port {s['clock_port']})")
    for kind in ("input", "output"):
        m = re.search(rf"set_{kind}_delay\s+\[expr\s+\$clk_period\s*\*\s*([\d.]+)\]", text)
        frac = float(m.group(1)) if m else None
        if frac is None or not limits.same_text(f"{frac:g}", f"{float(s['io_delay_fraction']):g}"):
            out.append(f"{where}: {kind} delay fraction {frac} of the period (spec {s['io_delay_fraction']})")
    unc = _num(text, r"^\s*set_clock_uncertainty\s+([\d.]+)") or 0.0
    if not limits.same_text(f"{unc:g}", f"{float(s['clock_uncertainty_ns']):g}"):
        out.append(f"{where}: clock uncertainty {unc} ns (spec {s['clock_uncertainty_ns']} ns)")
    out += [f"{where}: {m.group(1)} set (spec: limits come from the Liberty)" for m in LIMIT_RE.finditer(text)]
    return out + derate_problems(text, spec, where)


def config_problems(text: str, spec: Spec, where: str = "config.mk") -> list[str]:
    """The flow config: each STA corner's ORFS library variable carries our Liberty of that
    corner and nothing else of ours; the platform's RC (nominal) is not overridden."""
    out = []
    for c in spec.sta_corners:
        libs = re.findall(rf"^export\s+{c.orfs_libs}\s*\+?=\s*(.*)$", text, re.M)
        ours = [tok.rsplit("/", 1)[-1] for line in libs for tok in line.split() if "iris_entropy_" in tok]
        want = f"iris_entropy_{c.row_lib}.lib"
        if ours != [want]:
            out.append(f"{where}: {c.orfs_libs} carries {ours or 'none'} (spec {c.name}: {want})")
    for var in ("RCX_RULES", "SET_RC_TCL"):
        if re.search(rf"^export\s+{var}\b", text, re.M):
            out.append(f"{where}: {var} overridden (spec: the platform's nominal RC at every corner)")
    return out + derate_problems(text, spec, where)


def liberty_header(text: str) -> dict:
    """The header values a Liberty file states (None where absent)."""
    return {
        "nom_temperature": _num(text, r"^\s*nom_temperature\s*:\s*(-?[\d.]+)"),
        "nom_voltage": _num(text, r"^\s*nom_voltage\s*:\s*([\d.]+)"),
        "oc_temperature": _num(text, r"operating_conditions\s*\([^)]*\)\s*\{[^}]*?temperature\s*:\s*(-?[\d.]+)"),
        "oc_voltage": _num(text, r"operating_conditions\s*\([^)]*\)\s*\{[^}]*?voltage\s*:\s*([\d.]+)"),
        "default_max_transition": _num(text, r"^\s*default_max_transition\s*:\s*([\d.]+)"),
        "default_max_fanout": _num(text, r"^\s*default_max_fanout\s*:\s*([\d.]+)"),
    }


def _same(a, b) -> bool:
    return a is not None and limits.same_text(f"{float(a):g}", f"{float(b):g}")


def row_liberty_problems(text: str, corner: RowCorner, spec: Spec, where: str) -> list[str]:
    h, lib = liberty_header(text), spec.row_liberty
    want = {"nom_temperature": corner.temp_c, "oc_temperature": corner.temp_c, "nom_voltage": corner.vdd_v,
            "oc_voltage": corner.vdd_v, "default_max_transition": lib["default_max_transition_ns"],
            "default_max_fanout": lib["default_max_fanout"]}
    out = [f"{where}: {k} {h[k]} (spec {v:g})" for k, v in want.items() if not _same(h[k], v)]
    idx = {"index_1": lib["slew_index_ns"], "index_2": lib["load_index_pf"]}
    for key, values in idx.items():
        want_s = ", ".join(f"{v:g}" for v in values)
        for got in re.findall(rf"{key}\s*\(\"([^\"]*)\"\)", text):
            if not limits.same_text(", ".join(f"{float(v):g}" for v in got.split(",")), want_s):
                out.append(f"{where}: {key} ({got}) (spec {want_s})")
                break
    caps = {float(v) for v in re.findall(r"^\s*max_capacitance\s*:\s*([\d.]+)", text, re.M)}
    if caps != {float(lib["max_capacitance_pf"])}:
        out.append(f"{where}: output max_capacitance {sorted(caps)} (spec {lib['max_capacitance_pf']:g} pF)")
    return out


def hbt_liberty_problems(text: str, temp_c: float, spec: Spec, where: str) -> list[str]:
    h = liberty_header(text)
    want = {"nom_temperature": temp_c, "oc_temperature": temp_c, "nom_voltage": spec.vcc_v, "oc_voltage": spec.vcc_v}
    out = [f"{where}: {k} {h[k]} (spec {v:g})" for k, v in want.items() if not _same(h[k], v)]
    vmap = dict(re.findall(r"voltage_map\s*\((\w+),\s*([\d.]+)\)", text))
    for net, v in (("VCC", spec.vcc_v), ("VDD", spec.vdd_v), ("VSS", 0.0)):
        if not _same(vmap.get(net), v):
            out.append(f"{where}: voltage_map {net} {vmap.get(net)} (spec {v:g})")
    return out


def sta_problems(tcl: str, c: StaCorner, spec: Spec, kit_lib_text: str, row_lib_text: str,
                 where: str) -> list[str]:
    """One STA corner's script: it reads the spec's kit Liberty and our row Liberty of that
    corner, and both (and the spec's row corner) sit at the same temperature and voltage; it
    reads the routed SPEF (the nominal RC); no derate."""
    out = []
    libs = [ln.split(None, 1)[1].strip() for ln in tcl.splitlines() if ln.startswith("read_liberty ")]
    names = [p.rsplit("/", 1)[-1] for p in libs]
    want = [c.kit_lib, f"iris_entropy_{c.row_lib}.lib"]
    if names != want:
        out.append(f"{where}: reads {names} (spec {c.name}: {want})")
    row = spec.row_corner(c.row_lib)
    kit, ours = liberty_header(kit_lib_text), liberty_header(row_lib_text)
    for k, v in (("nom_temperature", row.temp_c), ("nom_voltage", row.vdd_v)):
        if not _same(kit[k], v):
            out.append(f"{where}: the kit Liberty's {k} {kit[k]} is not the spec's {c.row_lib} {v:g}")
        if not _same(ours[k], kit[k] if kit[k] is not None else v):
            out.append(f"{where}: our Liberty's {k} {ours[k]} is not the kit Liberty's {kit[k]}")
    if c.rc == "nominal" and not re.search(r"^read_spef\s+\S*6_final\.spef$", tcl, re.M):
        out.append(f"{where}: no read_spef of the routed 6_final.spef (spec RC {c.rc})")
    return out + derate_problems(tcl, spec, where)
