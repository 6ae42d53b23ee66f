"""Routing dimensions (um) derived from the kit rules (read via :mod:`iris_entropy.tech`).

Fabric: vertical Metal3 wires on a column grid, horizontal Metal2 trunks on
channel tracks, Via1/Via2 cuts of the kit's single size.  Every number below
is a kit rule value or a sum of them; :func:`check` proves the fixed pitch
holds the rules.
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass

from .. import tech

PITCH_UM = 0.48        # column and track pitch = CoreSite width
ROW_UNIT_UM = 3.78     # block height unit (CoreSite height)


def _r(name: str) -> float:
    return float(tech.rule(name))


@dataclass(frozen=True)
class Dims:
    via_um: float            # Via1 / Via2 cut side (V1_a, Vn_a)
    m1_encl_um: float        # Metal1 side enclosure of Via1 (V1_c)
    m1_end_um: float         # Metal1 endcap enclosure of Via1 (V1_c1)
    mx_encl_um: float        # Metal2/3 side enclosure of a via (Mn_c)
    mx_end_um: float         # Metal2/3 endcap enclosure of a via (kit M2.c1/M3.c1 = Vn_c1)
    wire_um: float           # Metal2/3 wire width: cut + 2 side enclosures (>= Mn_a)
    space_um: float          # Metal2/3 space (Mn_b)
    wide_space_um: float     # Metal2/3 space next to a wide line (Mn_e)
    m1_space_um: float       # Metal1 space (M1_b)
    min_len_um: float        # a wire_um-wide stub reaching the kit's minimum area (Mn_d)
    cut_space_um: float      # Via1 / Via2 space in a line of cuts (V1_b, Vn_b)

    @property
    def cut_pitch_um(self) -> float:
        """Centre to centre of two neighbouring cuts in a line (a 1 x n array: V1.b/V2.b apply,
        never V1.b1/V2.b1, which need more than 3 cuts both ways)."""
        return round(self.via_um + self.cut_space_um, 4)

    @property
    def half_end_um(self) -> float:
        """Centre of a via to the end of a wire that encloses it."""
        return self.via_um / 2 + self.mx_end_um


@functools.lru_cache(maxsize=None)
def dims() -> Dims:
    via = max(_r("V1_a"), _r("Vn_a"))
    wire = max(_r("Mn_a"), via + 2 * _r("Mn_c"))
    min_len = math.ceil(_r("Mn_d") / wire / 0.02) * 0.02
    d = Dims(via_um=via, m1_encl_um=_r("V1_c"), m1_end_um=_r("V1_c1"), mx_encl_um=_r("Mn_c"),
             mx_end_um=max(_r("Vn_c1"), _r("V1_c1")), wire_um=wire, space_um=_r("Mn_b"), wide_space_um=_r("Mn_e"),
             m1_space_um=_r("M1_b"), min_len_um=round(min_len, 3),
             cut_space_um=max(_r("V1_b"), _r("Vn_b")))
    check(d)
    return d


def check(d: Dims) -> None:
    """The fixed pitch must hold a wire plus a space and a via pad plus a space."""
    need = max(d.wire_um, d.via_um + 2 * d.mx_encl_um) + d.space_um
    if PITCH_UM + 1e-9 < need:
        raise ValueError(f"routing pitch {PITCH_UM} um is below the kit's wire+space {need:g} um")


def snap(x_um: float, grid_um: float = 0.005) -> float:
    """Round to a coarse grid (default 5 nm) so every drawn edge lands on the kit grid."""
    return round(round(x_um / grid_um) * grid_um, 4)
