"""npn13G2: the SG13G2 high-speed SiGe HBT, Nx emitters side by side.

Geometry follows the kit PCell ``npn13G2`` (learned from its source, redrawn
here in gdstk).  The emitter size is fixed by the kit (0.07 um x 0.9 um); the
only free parameter is the emitter count ``nx``, whose range comes from the
kit JSON (npn13G2_minNX/maxNX).  The offsets the PCell exposes as hidden
parameters (STI, baspoly, bipwin, empoly) stay at their kit defaults; there they
shift geometry only by float noise, which is kept so rounding to the 1 nm grid
matches the PCell.

Pins: C, B on Metal1.pin; E on Metal2.pin (each with a TEXT label).
"""
from __future__ import annotations

import gdstk

from .. import tech
from .common import CellDrawer, check_int_range, pcell_um

DEVICE = "npn13G2"
# emitter pitch of a multi-emitter device, um (PCell constant)
EMITTER_PITCH_UM = 1.85
# hidden PCell parameters at their kit defaults, um (not offered as parameters)
HIDDEN_DEFAULTS_UM = {"STI": 0.44, "baspolyx": 0.3, "bipwinx": 0.07, "bipwiny": 0.1,
                      "empolyx": 0.15, "empolyy": 0.18}


def npn13g2(nx: int = 1, le_um: float = 0.9, we_um: float = 0.07, name: str | None = None) -> gdstk.Cell:
    """HBT npn13G2 with ``nx`` emitters (kit range npn13G2_minNX..maxNX).

    ``le_um``/``we_um``: emitter length/width in um as the PCell names them; the
    kit allows exactly one value each (0.9 um / 0.07 um), anything else raises.
    """
    nx = check_int_range(DEVICE, "nx", nx, "npn13G2_minNX", "npn13G2_maxNX")
    tech.check_range(DEVICE, "le_um", le_um, "npn13G2_minWE", "npn13G2_maxWE", scale=1e6)
    tech.check_range(DEVICE, "we_um", we_um, "npn13G2_minLE", "npn13G2_maxLE", scale=1e6)
    # The PCell computes in float micrometres from strings ('0.9u' -> 0.9e-6 * 1e6) and
    # several centre points fall on half a database unit, so the same float
    # expressions are kept here (same operands, same order) to round alike.
    le, we = pcell_um(we_um), pcell_um(le_um)  # the PCell swaps its le/we
    hid = {k: pcell_um(v) for k, v in HIDDEN_DEFAULTS_UM.items()}
    bipy = (2 * (hid["bipwiny"] - 0.1) - 0) / 2
    empy = (2 * (hid["empolyy"] - 0.18)) / 2
    empx = (2 * (hid["empolyx"] - 0.15)) / 2
    basx = (2 * (hid["baspolyx"] - 0.3)) / 2
    stix = (2 * (hid["STI"] - 0.44)) / 2
    leo = 0
    d = CellDrawer(name or f"npn13G2_nx{nx}")
    step = EMITTER_PITCH_UM
    stretch = step * (nx - 1)
    nsd_shift = 0.43 - le  # the PCell shortens the nSD block for this emitter size
    if nx > 1:
        c_y1 = 1.01 + we / 2 + leo + bipy + empy
        c_y2 = 0.57 + we / 2 + leo + bipy + empy
    else:
        c_y1 = 0.8 + we / 2 + leo + bipy + empy
        c_y2 = 0.56 + we / 2 + leo + bipy + empy

    for i in range(nx):
        for j in range(4):  # via column either side of the emitter stripe
            y0 = -((-0.3 - 0.20 - leo - bipy - empy) + (j * 0.41)) + 0.2
            y1 = -((-0.11 - 0.20 - leo - bipy - empy) + (j * 0.41)) + 0.2
            d.rect("Via1", (step * i) - 0.3, y0, (step * i) - 0.11, y1)
            d.rect("Via1", (step * i) + 0.11, y0, (step * i) + 0.3, y1)
        d.rect("Metal1", step * i - 0.35, -(-0.32 - we / 2 - leo - bipy - empy),
               step * i + 0.35, -(0.335 + we / 2 + leo + bipy + empy))
        d.rect("Cont", step * i - 0.79 - le / 2, -(-0.76 - we / 2 - leo - bipy - empy),
               step * i + 0.79 + le / 2, -(-0.6 - we / 2 - leo - bipy - empy))
        d.rect("Cont", step * i - 0.76, -(0.77 + we / 2 - leo - bipy - empy),
               step * i + 0.76, -(0.61 + we / 2 - leo - bipy - empy))
        d.rect("EmWind", step * i - le / 2, -(-we / 2 - leo), step * i + le / 2, -(we / 2 + leo))
        hx0, hy0 = (step * i - le / 2) - 0.05, (-we / 2 - leo) - 0.05
        hx1, hy1 = (step * i + le / 2) + 0.05, (we / 2 + leo) + 0.05
        d.rect("HeatTrans", hx0, hy0, hx1, hy1)
        d.label("HeatTrans", DEVICE, (hx0 + hx1) / 2, (hy0 + hy1) / 2, 0.001)
        xl = step * i - 0.06
        xh = xl + 0.12
        yl = -0.24 - leo
        yh = -yl
        d.polygon("Activ.mask", [
            (xh + 0.865, -yl + 0.74), (xl - 0.865, -yl + 0.74), (xl - 0.865, -yh - 0.38),
            (xl - 0.385, -yh - 0.38), (xl - 0.175, -yh - 0.59), (xh + 0.175, -yh - 0.59),
            (xh + 0.385, -yh - 0.38), (xh + 0.865, -yh - 0.38)])
        d.rect("Activ", step * i - 0.89 - le / 2 - empx - basx - stix,
               -(-0.83 - we / 2 - leo - bipy - empy),
               step * i + 0.89 + le / 2 + empx + basx + stix,
               -(-0.89 - we / 2 + 0.36 - leo - bipy - empy))
        xr = step * i + 0.94 + le / 2 + empx + basx + stix
        xm = step * i + 0.52 + le / 2 + empx + basx + stix
        xn = step * i + 0.27 + le / 2 + empx + basx + stix
        xL = step * i - 0.94 - le / 2 - empx - basx - stix
        xM = step * i - 0.52 - le / 2 - empx - basx - stix
        xN = step * i - 0.27 - le / 2 - empx - basx - stix
        d.polygon("nSD.block", [
            (xr, -(1.98 + we / 2 + leo + bipy + empy)),
            (xr, -(0.45 + we / 2 + leo + bipy + empy)),
            (xm, -(0.03 + we / 2 + leo + bipy + empy)),
            (xm, -(-0.6 - we / 2 + leo + bipy + empy + nsd_shift)),
            (xn, -(-0.85 - we / 2 + leo + bipy + empy + nsd_shift)),
            (xN, -(-0.85 - we / 2 + leo + bipy + empy + nsd_shift)),
            (xM, -(-0.6 - we / 2 + leo + bipy + empy + nsd_shift)),
            (xM, -(0.03 + we / 2 + leo + bipy + empy)),
            (xL, -(0.45 + we / 2 + leo + bipy + empy)),
            (xL, -(1.98 + we / 2 + leo + bipy + empy))])

    d.rect("Metal1", -0.89 - le / 2, c_y1, stretch + 0.89 + le / 2, c_y2)  # collector
    d.rect("Metal1", -0.94 - le / 2, -(0.57 + we / 2 + leo + bipy + empy),
           stretch + 0.94 + le / 2, -(0.81 + we / 2 + leo + bipy + empy))  # base
    d.rect("Metal2", -0.89 - le / 2, -(-0.32 - we / 2 - leo - bipy - empy),
           stretch + 0.89 + le / 2, -(0.335 + we / 2 + leo + bipy + empy))  # emitter strap
    d.label("TEXT", DEVICE, 0.015, 1.86 + we / 2 + leo + bipy + empy, 0.35)

    top = 2.43 + we / 2 + leo + bipy + empy
    bot = -1.98 - we / 2 - leo - bipy - empy
    d.rect("TRANS", stretch + 2.45, top, -2.45, bot)
    # pSD and Activ rings around the device, one polygon with a slit each (as the PCell draws them)
    psd_top = 3.33 + we / 2 + leo + bipy + empy
    d.polygon("pSD", [
        (stretch + 3.35, psd_top), (stretch + 2.45, psd_top), (stretch + 2.45, bot), (-2.45, bot),
        (-2.45, top), (stretch + 2.45, top), (stretch + 2.45, psd_top), (-3.35, psd_top),
        (-3.35, -2.88 - we / 2 - leo - bipy - empy), (stretch + 3.35, -2.88 - we / 2 - leo - bipy - empy)])
    a_top = 3.13 + we / 2 + leo + bipy + empy
    a_in_top = 2.63 + we / 2 + leo + bipy + empy
    a_in_bot = -2.18 - we / 2 - leo - bipy - empy
    a_bot = -2.68 - we / 2 - leo - bipy - empy
    d.polygon("Activ", [
        (stretch + 3.15, a_top), (stretch + 2.65, a_top), (stretch + 2.65, a_in_bot), (-2.65, a_in_bot),
        (-2.65, a_in_top), (stretch + 2.65, a_in_top), (stretch + 2.65, a_top), (-3.15, a_top),
        (-3.15, a_bot), (stretch + 3.15, a_bot)])

    if nx > 1:
        d.pin_labelled("C", "Metal1.pin", -0.89 - le / 2, (0.57 + we / 2 - leo - bipy - empy),
                       (stretch + 0.89 + le / 2), (1.01 + we / 2 - leo - bipy - empy))
    else:
        d.pin_labelled("C", "Metal1.pin", -0.89 - le / 2, (0.56 + we / 2 + leo + bipy + empy),
                       (stretch + 0.89 + le / 2), (0.8 + we / 2 + leo + bipy + empy))
    d.pin_labelled("B", "Metal1.pin", -0.94 - le / 2, (-0.81 - we / 2 - leo - bipy - empy),
                   (stretch + 0.94 + le / 2), (-0.57 - we / 2 - leo - bipy - empy))
    d.pin_labelled("E", "Metal2.pin", -0.71 - le / 2, (0.32 + we / 2 + leo + bipy + empy),
                   stretch + 0.71 + le / 2, (-0.335 - we / 2 - leo - bipy - empy))
    d.label("TEXT", "Ae={0:d}*{1:d}*{2:.2f}*{3:.2f}".format(nx, 1, le, we), -1.977, -2.546, 0.35, rot90=True)
    return d.finish()

