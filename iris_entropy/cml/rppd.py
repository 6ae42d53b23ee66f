"""Size rppd resistors from the kit's own model values (no retyped sheet resistance).

The kit's ``rppd`` subcircuit (resistors_mod.lib) evaluates, for ``b=0``::

    R = rsh * l / (w + dw_subckt + dw_model) + 2 * rzspec / w

with ``rsh = rsh_rppd`` from the chosen section of cornerRES.lib.  The values are
read from the kit files so a kit update cannot silently change our sizes;
``tests/test_hbt_rppd.py`` checks this formula against ngspice.
"""
from __future__ import annotations

import functools
import re

from ..errors import KitError
from ..tech import grid_um, kit_file


def _grab(text: str, pattern: str, what: str, path) -> float:
    m = re.search(pattern, text, re.M | re.I)
    if not m:
        raise KitError(f"cannot find {what} in {path} (kit rppd model changed?)")
    return float(m.group(1))


@functools.lru_cache(maxsize=None)
def rppd_model(res_corner: str = "res_typ") -> dict[str, float]:
    """Kit values: rsh_ohm (per square), rz_ohm_m (end resistance x width), dw_m (width offset)."""
    corner_lib = kit_file("libs.tech", "ngspice", "models", "cornerRES.lib")
    text = corner_lib.read_text(errors="replace")
    m = re.search(rf"^\.LIB\s+{re.escape(res_corner)}\s*$(.*?)^\.ENDL", text, re.M | re.I | re.S)
    if not m:
        raise KitError(f"unknown resistor corner {res_corner!r} (not a section of {corner_lib})")
    rsh = _grab(m.group(1), r"rsh_rppd\s*=\s*([0-9.eE+-]+)", "rsh_rppd", corner_lib)
    mod = kit_file("libs.tech", "ngspice", "models", "resistors_mod.lib")
    mtext = mod.read_text(errors="replace")
    sub = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", mtext, re.M | re.I | re.S)
    if not sub:
        raise KitError(f"no rppd subcircuit in {mod}")
    body = sub.group(1)
    rz = _grab(body, r"rzspec\s*=\s*([0-9.eE+-]+)", "rppd rzspec", mod)
    dw_sub = _grab(body, r"weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", "rppd weff offset", mod)
    dw_mod = _grab(body, r"^\+\s*xw\s*=\s*([0-9.eE+-]+)", "rppd model xw", mod) * 1e-6
    return {"rsh_ohm": rsh, "rz_ohm_m": rz, "dw_m": dw_sub + dw_mod}


def rppd_ohm(w_um: float, l_um: float, res_corner: str = "res_typ") -> float:
    """Resistance (ohm) of an unbent rppd of drawn width/length in micrometres."""
    k = rppd_model(res_corner)
    w_m, l_m = w_um * 1e-6, l_um * 1e-6
    return k["rsh_ohm"] * l_m / (w_m + k["dw_m"]) + 2.0 * k["rz_ohm_m"] / w_m


def rppd_length_um(r_ohm: float, w_um: float) -> float:
    """Drawn length (um, on the kit grid) giving ``r_ohm`` at width ``w_um`` (typical corner)."""
    k = rppd_model("res_typ")
    w_m = w_um * 1e-6
    body_ohm = r_ohm - 2.0 * k["rz_ohm_m"] / w_m
    if body_ohm <= 0:
        raise ValueError(f"rppd of {r_ohm:g} ohm is below the contact resistance at w={w_um:g} um; use a wider resistor")
    l_um = body_ohm * (w_m + k["dw_m"]) / k["rsh_ohm"] * 1e6
    g = grid_um()
    return round(round(l_um / g) * g, 3)
