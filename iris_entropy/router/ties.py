"""Plain substrate tie: P+ Activ + pSD + Cont + Metal1, no ptap1 recognition.

The kit LVS deck (``lvs/rule_decks/general_derivations.lvs``) makes a ptap1
*device* only where the ``Substrate`` layer carries a ``sub!`` text
(``ptap1_mk``); plain ``pactiv and pwell`` (``ptap``) is instead connected to
the p-well, so the substrate extracts as the net of the tie's Metal1 (our
ground, VSS), and the npn13G2/rppd substrate terminals land on that net.  This is
what the kit's standard cells do, and what our hand CDL (bodies on VSS, no
ptap1 lines) expects.  Geometry: the kit's ptap1 drawing (centred contact array,
Metal1 with end caps, pSD enclosure) without the Substrate marker and texts;
every value a kit rule.

Port: TIE (Metal1 over the contacts).
"""
from __future__ import annotations

import gdstk

from ..devices.common import CellDrawer, kit_value, pcell_um, um_name
from ..devices.taps import contact_array

TIE_SIDE_UM = 0.78    # Activ height (um): the kit ptap1 default, room for 2 contact rows
TIE_WIDTH_UM = 1.74   # Activ width (um): wide enough that its Metal1 offers several columns


def plain_ptap(w_um: float = TIE_WIDTH_UM, l_um: float = TIE_SIDE_UM) -> gdstk.Cell:
    """A plain substrate tie, Activ ``w_um`` wide, ``l_um`` tall (um)."""
    s, h = pcell_um(w_um), pcell_um(l_um)
    d = CellDrawer(f"iris_ptie_{um_name(w_um)}_{um_name(l_um)}")
    bl, bb, br, bt = contact_array(d, 0, 0, s, h, kit_value("Cnt_a"), kit_value("Cnt_b"), kit_value("Cnt_c"))
    over, endcap = kit_value("M1_c"), kit_value("M1_c1")
    bl, bb, br, bt = bl - over, bb - over, br + over, bt + over
    d.rect("Metal1", bl, bb - endcap, br, bt + endcap)
    d.pin("TIE", "Metal1", bl, bb - endcap, br, bt + endcap, draw=False)
    d.rect("Activ", 0, 0, s, h)
    psd = kit_value("pSD_c1")
    d.rect("pSD", -psd, -psd, s + psd, h + psd)
    return d.finish()


def plain_ntap(side_um: float = TIE_SIDE_UM) -> gdstk.Cell:
    """A plain N-well tie (N+ Activ in NWell, no ``well`` text: no ntap1 device).

    The NWell drawn here is only the tie's own enclosure; a MOS row draws the
    well that holds both.  Port: TIE (Metal1).
    """
    s = pcell_um(side_um)
    d = CellDrawer(f"iris_ntie_{um_name(side_um)}")
    bl, bb, br, bt = contact_array(d, 0, 0, s, s, kit_value("Cnt_a"), kit_value("Cnt_b"), kit_value("Cnt_c"))
    over, endcap = kit_value("M1_c"), kit_value("M1_c1")
    bl, bb, br, bt = bl - over, bb - over, br + over, bt + over
    d.rect("Metal1", bl, bb - endcap, br, bt + endcap)
    d.pin("TIE", "Metal1", bl, bb - endcap, br, bt + endcap, draw=False)
    d.rect("Activ", 0, 0, s, s)
    nw = kit_value("NW_e")
    d.rect("NWell", -nw, -nw, s + nw, s + nw)
    return d.finish()
