"""Device primitives for IHP SG13G2, drawn in gdstk and proven XOR-equal to the kit PCells.

Each device is a function returning a ``gdstk.Cell`` (um user unit, 1 nm
database unit) with the kit PCell's pins and labels; :func:`ports` gives the
pin boxes for a router.  :func:`make_device` builds one by name.
"""
from __future__ import annotations

from ..errors import ParamRangeError
import inspect

import gdstk

from .common import ports, write_gds
from .mos import sg13_lv_nmos, sg13_lv_pmos
from .npn13g2 import npn13g2
from .rppd import rppd
from .taps import ntap1, ptap1
from .via_stack import via_stack

DEVICES = {
    "npn13G2": npn13g2,
    "rppd": rppd,
    "sg13_lv_nmos": sg13_lv_nmos,
    "sg13_lv_pmos": sg13_lv_pmos,
    "ptap1": ptap1,
    "ntap1": ntap1,
    "via_stack": via_stack,
}


def make_device(device: str, **params) -> gdstk.Cell:
    """Build device ``device`` (a key of DEVICES) with keyword parameters in its own units."""
    if device not in DEVICES:
        raise ParamRangeError(f"unknown device {device!r}; known devices: {sorted(DEVICES)}")
    fn = DEVICES[device]
    allowed = list(inspect.signature(fn).parameters)
    unknown = sorted(set(params) - set(allowed))
    if unknown:
        raise ParamRangeError(f"{device}: unknown parameter(s) {unknown}; allowed: {allowed}")
    return fn(**params)


__all__ = ["DEVICES", "make_device", "ports", "write_gds", "npn13g2", "rppd", "sg13_lv_nmos",
           "sg13_lv_pmos", "ptap1", "ntap1", "via_stack"]
