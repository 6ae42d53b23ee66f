"""Shared drawing helpers for the device primitives.

Coordinates are computed in micrometres and rounded to the kit database unit
(0.001 um) the way KLayout rounds a float box (half away from zero), so a cell
drawn here lands on exactly the same integer grid as the kit PCell.

Rule values are read from the kit: first the rule table of
``sg13g2_tech_mod.json`` (via :mod:`iris_entropy.tech`), then the techParams of
``sg13g2_tech.json`` -- the table the kit PCells themselves read (a few keys,
e.g. ``Mn_c1``, exist only there).
"""
from __future__ import annotations

from ..errors import ParamRangeError
import functools
import json
import math

import gdstk

from .. import tech

UNIT_M = 1e-6       # gdstk user unit: micrometre
PRECISION_M = 1e-9  # database unit: 1 nm = 0.001 um (the kit's)
PORTS_PROPERTY = "iris_ports"


@functools.lru_cache(maxsize=None)
def _pcell_tech_params() -> dict:
    path = tech.kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    return json.loads(path.read_text())["techParams"]


def kit_value(name: str):
    """A kit rule or technology value by its kit name (e.g. ``'Cnt_a'`` -> 0.16 um)."""
    try:
        return tech.rule(name)
    except KeyError:
        pass
    params = _pcell_tech_params()
    if name not in params:
        raise KeyError(f"unknown kit value {name!r} (not in sg13g2_tech_mod.json drc_rules "
                       f"nor sg13g2_tech.json techParams)")
    return params[name]


def epsilon_um() -> float:
    """The kit PCells' rounding slack (techParams epsilon1), in um."""
    return float(kit_value("epsilon1"))


def grid_fix(x_um: float) -> float:
    """Snap down to the kit manufacturing grid, as the kit's ``GridFix`` does."""
    grid = float(kit_value("grid"))
    return math.floor(x_um * (1.0 / grid) + epsilon_um()) * grid


def to_dbu(x_um: float) -> int:
    """Round a micrometre value to integer database units, half away from zero (KLayout's rule)."""
    v = x_um / tech.DBU_UM
    return int(v + 0.5) if v > 0 else int(v - 0.5)


def pcell_um(x_um: float) -> float:
    """``x_um`` as the kit PCell sees it: parsed from the string 'x u' then scaled back to um.

    Equal to ``x_um`` up to the last float bit; that bit decides how a value on
    half a database unit rounds, so primitives compute from it.
    """
    return float(repr(float(x_um))) * (10 ** -6) * 1e6


def snap_um(x_um: float) -> float:
    return to_dbu(x_um) * tech.DBU_UM


def check_int_range(device: str, param: str, value, lo_key: str, hi_key: str) -> int:
    """An integer device parameter checked against the kit's range keys."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or int(value) != value:
        lo, hi = tech.pcell_param(lo_key), tech.pcell_param(hi_key)
        raise ParamRangeError(f"{device}: {param}={value!r} must be an integer in the kit range "
                         f"[{lo:g}, {hi:g}] (sg13g2_tech_mod.json {lo_key}/{hi_key})")
    tech.check_range(device, param, float(value), lo_key, hi_key)
    return int(value)


def check_positive_int(device: str, param: str, value, hi_key: str) -> int:
    """A count whose kit table gives only a maximum; the minimum is 1 (one finger, one cut)."""
    hi = tech.pcell_param(hi_key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or int(value) != value \
            or not 1 <= value <= hi:
        raise ParamRangeError(f"{device}: {param}={value!r} is outside the allowed range [1, {hi:g}] "
                         f"(maximum from sg13g2_tech_mod.json {hi_key})")
    return int(value)


def um_name(x_um: float) -> str:
    """Cell-name friendly micrometre value: 0.15 -> '0p15'."""
    return f"{x_um:g}".replace(".", "p").replace("-", "m")


class CellDrawer:
    """Draws rectangles, polygons, labels and pins on kit layers into one gdstk.Cell."""

    def __init__(self, name: str):
        self.cell = gdstk.Cell(name)
        self.ports: dict[str, tuple[str, tuple[float, float, float, float]]] = {}

    @staticmethod
    def _layer(layer_name: str) -> tuple[int, int]:
        return tech.layer(layer_name)

    def rect(self, layer_name: str, x0: float, y0: float, x1: float, y1: float):
        """Axis-aligned box in um on a kit layer ('Metal1', 'Metal1.pin'); corners in any order."""
        ln, dt = self._layer(layer_name)
        xa, xb = sorted((to_dbu(x0), to_dbu(x1)))
        ya, yb = sorted((to_dbu(y0), to_dbu(y1)))
        s = tech.DBU_UM
        self.cell.add(gdstk.rectangle((xa * s, ya * s), (xb * s, yb * s), layer=ln, datatype=dt))
        return (xa * s, ya * s, xb * s, yb * s)

    def polygon(self, layer_name: str, points_um: list[tuple[float, float]]):
        ln, dt = self._layer(layer_name)
        pts = [(snap_um(x), snap_um(y)) for x, y in points_um]
        self.cell.add(gdstk.Polygon(pts, layer=ln, datatype=dt))

    def label(self, layer_name: str, text: str, x_um: float, y_um: float,
              size_um: float, rot90: bool = False):
        """Text centred at (x, y); ``rot90`` turns it by 90 degrees like the kit's 'R90'."""
        ln, dt = self._layer(layer_name)
        self.cell.add(gdstk.Label(text, (snap_um(x_um), snap_um(y_um)), anchor="o",
                                  rotation=math.pi / 2 if rot90 else 0.0,
                                  magnification=size_um, layer=ln, texttype=dt))

    def pin(self, name: str, layer_name: str, x0: float, y0: float, x1: float, y1: float,
            draw: bool = True):
        """Record a port (and draw its shape unless ``draw`` is False)."""
        if draw:
            box = self.rect(layer_name, x0, y0, x1, y1)
        else:
            xa, xb = sorted((snap_um(x0), snap_um(x1)))
            ya, yb = sorted((snap_um(y0), snap_um(y1)))
            box = (xa, ya, xb, yb)
        self.ports[name] = (layer_name, tuple(round(v, 6) for v in box))

    def pin_labelled(self, name: str, layer_name: str, x0: float, y0: float, x1: float, y1: float):
        """Pin box plus a TEXT label at its centre, sized half the short side (the kit's MkPin)."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.pin(name, layer_name, x0, y0, x1, y1)
        self.label("TEXT", name, (x0 + x1) / 2, (y0 + y1) / 2, 0.5 * min(x1 - x0, y1 - y0))

    def finish(self) -> gdstk.Cell:
        self.cell.set_property(PORTS_PROPERTY, json.dumps(self.ports, sort_keys=True))
        return self.cell


def ports(cell: gdstk.Cell) -> dict[str, tuple[str, tuple[float, float, float, float]]]:
    """Pin name -> (kit layer name, (x0, y0, x1, y1) in um) of a device cell made here."""
    raw = cell.get_property(PORTS_PROPERTY)
    if not raw:
        raise ParamRangeError(f"cell {cell.name!r} carries no port description (not a device primitive)")
    value = raw[0]
    if isinstance(value, bytes):
        value = value.decode()
    return {k: (v[0], tuple(v[1])) for k, v in json.loads(value).items()}


def write_gds(cells: list[gdstk.Cell], path) -> None:
    """Write cells to a GDS at the kit's units (um user unit, 1 nm database unit)."""
    lib = gdstk.Library(unit=UNIT_M, precision=PRECISION_M)
    for cell in cells:
        lib.add(cell)
    lib.write_gds(str(path))
