"""rppd: the SG13G2 p+ poly resistor (silicide-blocked, PolyRes marker).

Geometry follows the kit PCell ``rppd`` (one segment), redrawn in gdstk.  The
body is PolyRes (128/0) only -- no GatPoly over it; GatPoly is drawn in the two
contact heads.  With ``b`` bends the body meanders in ``b+1`` stripes spaced
``ps_um``.  When the stripe space is below SalBlock enclosure + space and there
are 3 or more stripes, the kit pushes the contact heads out of the resistor
square and shortens the stripes to keep the total length; that is mirrored
here.

Parameter ranges come from the kit JSON (rppd_minW/maxW, minL/maxL, minB/maxB,
minPS/maxPS).  Two corners of that range make the kit PCell itself fail
(it raises NameError/UnboundLocalError and leaves a half-drawn cell); there we
raise ValueError rather than draw an unproven layout.

Pins: PLUS (bottom head) and MINUS (top head) on Metal1.pin, no text labels
(the PCell draws none); a TEXT label 'rppd r=<ohm>' with the kit's resistance
formula sits on the body.
"""
from __future__ import annotations

from ..errors import ParamRangeError
import gdstk

from .. import tech
from .common import CellDrawer, check_int_range, grid_fix, kit_value, pcell_um, um_name

DEVICE = "rppd"


def _numeric(text) -> float:
    """A kit string value ('0.006u', '35e-6') as the PCell's Numeric() reads it."""
    return tech.parse_si(text)


def resistance_ohm(l_um: float, w_um: float, b: int, ps_um: float) -> float:
    """The kit's rppd resistance (CbResCalc 'R'): body squares, bends, head transitions."""
    rspec = _numeric(kit_value("rppdG2_rspec"))
    rzspec = _numeric(kit_value("rppd_rzspec")) * 1e6
    lwd = _numeric(kit_value("rppdG2_lwd")) * 1e6
    kappa = _numeric(kit_value("rppd_kappa"))
    # the kit converts um -> m for the call and back again; keep that float path
    w = (w_um * 1e-6) * 1e6
    l = (l_um * 1e-6) * 1e6
    ps = (ps_um * 1e-6) * 1e6
    weff = w + lwd
    return l / weff * (b + 1) * rspec + (2.0 / kappa * weff + ps) * b / weff * rspec + 2.0 / w * rzspec


def rppd(w_um: float = 0.5, l_um: float = 0.5, b: int = 0, ps_um: float = 0.18,
         name: str | None = None) -> gdstk.Cell:
    """rppd resistor: stripe width ``w_um``, stripe length ``l_um`` (um), ``b`` bends,
    stripe space ``ps_um`` (um).  Ranges from the kit JSON; out of range raises ValueError."""
    tech.check_range(DEVICE, "w_um", w_um, "rppd_minW", "rppd_maxW", scale=1e6)
    tech.check_range(DEVICE, "l_um", l_um, "rppd_minL", "rppd_maxL", scale=1e6)
    tech.check_range(DEVICE, "ps_um", ps_um, "rppd_minPS", "rppd_maxPS", scale=1e6)
    b = check_int_range(DEVICE, "b", b, "rppd_minB", "rppd_maxB")

    grid = kit_value("grid")
    endcap = kit_value("M1_c1")
    consize = kit_value("Cnt_a")
    polyover = kit_value("Cnt_d")
    psd_notch = kit_value("pSD_b")
    li_salblock = kit_value("Sal_e")
    salover = kit_value("Sal_c")
    salspace = kit_value("Sal_d")
    psdover = kit_value("Rppd_b")
    contbar_min_len = kit_value("CntB_a1")
    contbar_poly_over = kit_value("CntB_d")
    metover = kit_value("rppd_met_over_cont")
    poly_cont_len = consize + polyover
    eps = kit_value("epsilon1")

    w, l, ps = pcell_um(w_um), pcell_um(l_um), pcell_um(ps_um)
    stripes = b + 1
    if not w - 2 * contbar_poly_over + eps >= contbar_min_len:
        # the kit minimum width always gets a contact bar; a narrower kit minimum would need rows
        raise ParamRangeError(f"{DEVICE}: w_um={w_um:g} too narrow for a contact bar "
                         f"(needs >= {contbar_min_len + 2 * contbar_poly_over:g} um)")
    pushed = grid_fix(ps) < grid_fix(salover + salspace) and stripes > 2
    notch = 0.0 < ps - 2.0 * psdover < psd_notch
    if stripes > 2 and (notch or (not pushed and stripes % 2 == 1)):
        raise ParamRangeError(
            f"{DEVICE}: b={b} with ps_um={ps_um:g} is a case where the kit PCell rppd itself fails "
            f"(Python error in rppd_code.py); allowed for b>=2: ps_um <= "
            f"{2 * psdover:g}, or odd b with ps_um >= {2 * psdover + psd_notch:g}")

    d = CellDrawer(name or f"rppd_w{um_name(w_um)}_l{um_name(l_um)}_b{b}_ps{um_name(ps_um)}")

    contactpush = resshort = lcor = 0.0
    if pushed:
        contactpush = contactpush + w + salover
        resshort = grid_fix((2 * contactpush) / stripes) + grid
        lsumold = l * stripes
        l = l - resshort
        lsumnew = l * stripes + contactpush * 2
        lcor = lsumold - lsumnew
    cp = contactpush
    # (the PCell's asymmetric-contact and dog-bone cases shift by a zero overlap here)

    # --- bottom head (PLUS), drawn downward
    direction = -1
    xpos1, xpos2 = 0.0, 0.0 + w
    ypos1 = ypos2 = 0 - cp * direction
    d.rect("GatPoly", xpos1, ypos1 + cp * direction, xpos2, ypos2 + (cp + li_salblock) * direction)
    d.rect("GatPoly", xpos1, ypos1 + (cp + li_salblock) * direction,
           xpos2, ypos2 + (cp + poly_cont_len + li_salblock) * direction)
    psd_far = ypos2 + (li_salblock + psdover + poly_cont_len + cp) * direction
    if cp == 0.0:
        d.rect("pSD", xpos1 - psdover, ypos2 + cp * direction, xpos2 + psdover, psd_far)
    else:
        d.rect("pSD", xpos1 - psdover, ypos2 + (cp - salover + psdover) * direction, xpos2 + psdover, psd_far)
    d.rect("EXTBlock", xpos1 - psdover, ypos2 + cp * direction, xpos2 + psdover, psd_far)
    d.rect("Cont", xpos1 + contbar_poly_over, ypos2 + (cp + li_salblock + 0.0) * direction,
           xpos2 - contbar_poly_over, ypos2 + (cp + consize + li_salblock + 0.0) * direction)
    m_y0 = ypos2 + (cp + li_salblock + 0.0 - metover) * direction
    m_y1 = ypos2 + (cp + consize + li_salblock + 0.0 + metover) * direction
    d.rect("Metal1", xpos1 + contbar_poly_over - endcap, m_y0, xpos2 - contbar_poly_over + endcap, m_y1)
    d.pin("PLUS", "Metal1.pin", xpos1 + contbar_poly_over - endcap, m_y0, xpos2 - contbar_poly_over + endcap, m_y1)

    # --- body: SalBlock/EXTBlock/pSD cover, then PolyRes stripes and bends
    ypos1 = 0.0 - cp * direction
    direction = 1
    xpos2 = xpos1 + w
    ypos2 = ypos1 + (l - resshort) * direction
    right = xpos1 + stripes * (w + ps) - ps
    if cp > 0:
        for layer in ("SalBlock", "EXTBlock"):
            d.rect(layer, xpos1 - salover, ypos1 - cp, right + salover, ypos1 + l + w + salover)
        d.rect("pSD", xpos1 - psdover, ypos1 - cp + salover - psdover, right + psdover, ypos1 + l + w + psdover)
        psd_low = ypos1 - cp + salover - psdover
        if lcor > 0:
            last = right - w
            if stripes % 2 == 1:  # last stripe ends on top
                for layer in ("SalBlock", "EXTBlock"):
                    d.rect(layer, last - salover, ypos1 + l + w + salover, right + salover,
                           ypos1 + l + w + salover + lcor)
                d.rect("pSD", last - psdover, ypos1 + l + w + psdover, right + psdover,
                       ypos1 + l + w + salover + lcor)
            else:
                for layer in ("SalBlock", "EXTBlock"):
                    d.rect(layer, last - salover, ypos1 - cp - lcor, right + salover, ypos1 - cp)
                d.rect("pSD", last - psdover, ypos1 - cp - lcor, right + psdover, psd_low)
    else:
        for layer in ("SalBlock", "EXTBlock"):
            d.rect(layer, xpos1 - salover, ypos1, right + salover, ypos2)
        d.rect("pSD", xpos1 - psdover, ypos1, right + psdover, ypos2)
        if stripes > 1:  # only even stripe counts reach here (odd ones fail in the kit)
            for layer in ("SalBlock", "EXTBlock"):
                d.rect(layer, xpos1 - salover, ypos2, right + salover, ypos2 + w + salover)
            d.rect("pSD", xpos1 - psdover, ypos2, right + psdover, ypos2 + w + psdover)
            if stripes > 2:
                inner = xpos1 + (stripes - 1) * (w + ps) - ps
                for layer in ("SalBlock", "EXTBlock"):
                    d.rect(layer, xpos1 + w + ps - salover, ypos1, inner + salover, ypos1 - w - salover)
                d.rect("pSD", xpos1 + w + ps - psdover, ypos1, inner + psdover, ypos1 - w - psdover)

    for i in range(1, stripes + 1):
        xpos2 = xpos1 + w
        ypos2 = ypos1 + l * direction
        if i == 1:
            box = (xpos1, ypos1 - cp * direction, xpos2, ypos2)
        elif i == stripes:
            box = (xpos1, ypos1, xpos2, ypos2 + (cp + lcor) * direction)
        else:
            box = (xpos1, ypos1, xpos2, ypos2)
        _body_piece(d, *box)
        if i < stripes:  # bend to the next stripe
            ypos1 = ypos2 + w * direction
            xpos2 = xpos1 + 2 * w + ps
            ypos2 = ypos1 - w * direction
            direction = -direction
            _body_piece(d, xpos1, ypos1, xpos2, ypos2)
            xpos1 = xpos1 + w + ps
            ypos1 = ypos2

    # --- top head (MINUS), at the end of the last stripe
    far = lcor + cp
    d.rect("GatPoly", xpos1, ypos2 + far * direction, xpos2, ypos2 + (far + li_salblock) * direction)
    d.rect("GatPoly", xpos1, ypos2 + (far + li_salblock) * direction,
           xpos2, ypos2 + (far + poly_cont_len + li_salblock) * direction)
    for layer in ("pSD", "EXTBlock"):
        d.rect(layer, xpos1 - psdover, ypos2 + far * direction,
               xpos2 + psdover, ypos2 + (far + li_salblock + psdover + poly_cont_len) * direction)
    d.rect("Cont", xpos1 + contbar_poly_over, ypos2 + (cp + li_salblock + 0.0 + lcor) * direction,
           xpos2 - contbar_poly_over, ypos2 + (cp + consize + li_salblock + 0.0 + lcor) * direction)
    t_y0 = ypos2 + (cp + li_salblock + 0.0 - metover + lcor) * direction
    t_y1 = ypos2 + (cp + consize + li_salblock + 0.0 + metover + lcor) * direction
    d.rect("Metal1", xpos1 + contbar_poly_over - endcap, t_y0, xpos2 - contbar_poly_over + endcap, t_y1)
    d.pin("MINUS", "Metal1.pin", xpos1 + contbar_poly_over - endcap, t_y0, xpos2 - contbar_poly_over + endcap, t_y1)

    if notch and stripes > 1:
        # pSD between the first two stripes' heads would leave a notch narrower than pSD_b
        d.rect("pSD", w + psdover, 0, w + ps - psdover, -li_salblock - poly_cont_len - psdover)

    lcalc = (l * stripes + cp * 2 + lcor) / stripes
    r_ohm = resistance_ohm(lcalc, w, b, ps)
    d.label("TEXT", "rppd r={0:.3f}".format(r_ohm), w / 2, l / 2, 0.1, rot90=not w > l)
    return d.finish()


def _body_piece(d: CellDrawer, x0: float, y0: float, x1: float, y1: float) -> None:
    """A PolyRes stripe or bend with its HeatRes marker and marker label."""
    d.rect("PolyRes", x0, y0, x1, y1)
    d.rect("HeatRes", x0, y0, x1, y1)
    lo_x, hi_x = sorted((x0, x1))
    lo_y, hi_y = sorted((y0, y1))
    d.label("HeatRes", DEVICE, (lo_x + hi_x) / 2, (lo_y + hi_y) / 2, 0.001)
