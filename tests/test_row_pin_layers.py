"""Which layers the row cells' LEF pins and obstructions use (iris_entropy.rowcells.lef_layers),
against the README's list and the kit's own LEF.  The goal (pins on Metal1, Metal2 left to the
router) is UNMET.md's row row-pins-metal1: its test is a strict xfail naming the row."""
from __future__ import annotations

import re

import pytest

from iris_entropy.build import REPO
from iris_entropy.rowcells import lef_layers as L
from iris_entropy.rowcells.liberty import CELLS
from iris_entropy.tech import kit_file

README = re.sub(r"\s+", " ", (REPO / "README.md").read_text())

LEF_M1_ONLY = """MACRO x
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.81 1 1.11 2 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.63 2 3.93 ;
      LAYER Metal2 ;
        RECT 0 3.63 2 3.93 ;
    END
  END VDD
  OBS
      LAYER Metal1 ;
        RECT 1.5 1 1.7 2 ;
  END
END x
"""


def test_reader_just_inside_and_past():
    """A signal pin on Metal1 alone passes (a rail's Metal2 is not a signal pin's); one Metal2
    rectangle added to the pin, or a Metal2 OBS, is read."""
    assert L.pin_layers(LEF_M1_ONLY) == {"A": {"Metal1"}}
    assert L.obs_layers(LEF_M1_ONLY) == {"Metal1"}
    one_m2 = LEF_M1_ONLY.replace("        RECT 0.81 1 1.11 2 ;\n",
                                 "        RECT 0.81 1 1.11 2 ;\n      LAYER Metal2 ;\n        RECT 0.8 1.4 3 1.6 ;\n")
    assert L.pin_layers(one_m2) == {"A": {"Metal1", "Metal2"}}
    m2_obs = LEF_M1_ONLY.replace("        RECT 1.5 1 1.7 2 ;\n", "        RECT 1.5 1 1.7 2 ;\n      LAYER Metal2 ;\n"
                                 "        RECT 1 1 2 1.2 ;\n")
    assert L.obs_layers(m2_obs) == {"Metal1", "Metal2"}


def test_readme_names_every_pin_that_uses_metal2():
    pins = L.metal2_pins(CELLS)
    n = sum(len(v) for v in pins.values())
    listed = "; ".join(f"{c} " + ", ".join(v) for c, v in pins.items())
    assert f"{n} signal pins of {len(pins)} of the {len(CELLS)} row cells have Metal2 in their LEF port -- {listed} --" \
        in README
    assert f"all {len(L.metal2_obs_cells(CELLS))} declare Metal2 OBS" in README


def test_readme_kit_figure():
    """The kit's own LEF: how many sg13g2_stdcell macros have any Metal2."""
    text = kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef").read_text()
    macros = re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S)
    with_m2 = [m for m, body in macros if re.search(r"LAYER Metal2 ;", body)]
    assert f"({len(with_m2)} of the {len(macros)} `sg13g2_stdcell` macros has Metal2 in its LEF)" in README


@pytest.mark.unmet("row-pins-metal1")
def test_row_pins_on_metal1():
    pins, obs = L.metal2_pins(CELLS), L.metal2_obs_cells(CELLS)
    assert not pins and not obs, (pins, obs)
