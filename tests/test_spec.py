"""The library spec (spec/library.toml) against everything that uses it.

The block SDC (flow/iris_block/constraint.sdc), the flow config's corner libraries and RC,
any set_timing_derate, every committed Liberty header (row and HBT), and the STA script of
every spec corner (its kit and row Liberty, their temperature and voltage, its SPEF) say
what the spec says.  The damaged copies the issue names are caught by the same functions:
the SDC period changed, a derate added, the slow Liberty paired with the kit's fast corner,
a typ Liberty at a temperature the spec does not pair with the kit's."""
from __future__ import annotations

from pathlib import Path

import pytest

from iris_entropy import spec, spec_check, tech
from iris_entropy.blocks import liberty as HL
from iris_entropy.build import REPO
from iris_entropy.cml import design
from iris_entropy.rowcells import flow_block as fb
from iris_entropy.rowcells import liberty as RL

S = spec.load()
SDC = REPO / "flow" / "iris_block" / "constraint.sdc"
CONFIG = REPO / "flow" / "iris_block" / "config.mk"
RES = Path("/results")   # the STA scripts are compared as text; no run needed


def _kit_text(c: spec.StaCorner) -> str:
    return fb.kit_lib(c).read_text()


# ------------------------------------------------------------------ the committed files
def test_sdc_says_what_the_spec_says():
    assert spec_check.sdc_problems(SDC.read_text(), S) == []


def test_flow_config_corner_libraries_and_rc():
    assert spec_check.config_problems(CONFIG.read_text(), S) == []


def test_no_derate_anywhere_in_the_flow_or_sta():
    texts = {p.name: p.read_text() for p in (REPO / "flow").rglob("*") if p.is_file()}
    texts.update({f"sta {c.name}": fb.sta_tcl(c, RES) for c in S.sta_corners})
    assert [p for name, t in texts.items() for p in spec_check.derate_problems(t, S, name)] == []


@pytest.mark.parametrize("corner", S.row_corners, ids=lambda c: c.name)
def test_row_liberty_header(corner):
    path = RL.lib_path(corner.name)
    assert path.is_file(), f"{path} missing: run python -m iris_entropy.rowcells.liberty"
    assert spec_check.row_liberty_problems(path.read_text(), corner, S, path.name) == []


@pytest.mark.parametrize("corner,temp_c", S.hbt_corners, ids=lambda v: str(v))
def test_hbt_liberty_header(corner, temp_c):
    path = HL.lib_path(corner, temp_c)
    assert spec_check.hbt_liberty_problems(path.read_text(), temp_c, S, path.name) == []


@pytest.mark.parametrize("c", S.sta_corners, ids=lambda c: c.name)
def test_sta_corner_pairs_liberty_and_rc(c):
    tcl = fb.sta_tcl(c, RES)
    assert spec_check.sta_problems(tcl, c, S, _kit_text(c), fb.row_lib(c).read_text(), f"sta {c.name}") == []


def test_code_takes_its_values_from_the_spec():
    assert (design.VCC_V, design.VCC_TOL, design.VDD_V, design.VCE_BAR_V) == (2.6, 0.05, 1.2, 1.4)
    assert (design.SWING_MIN_V, design.SWING_MAX_V) == (0.22, 0.40)
    assert [c.name for c in RL.CORNERS] == [c.name for c in S.row_corners]
    assert tuple(HL.CORNERS) == S.hbt_corners
    assert {c.temp_c for c in RL.CORNERS} >= {-40.0, 27.0, 125.0}       # the mission's set
    typ = S.sta_corner("typ")
    assert S.row_corner(typ.row_lib).temp_c == 25.0                    # the kit's typ temperature


# ------------------------------------------------------------------ damaged copies
def test_sdc_period_changed_is_caught(ci_damage):
    text = SDC.read_text().replace("set clk_period 10.0", "set clk_period 9.0")
    probs = spec_check.sdc_problems(text, S)
    ci_damage("block SDC period 10 -> 9 ns", "spec: SDC", bool(probs), "; ".join(probs))
    assert any("clock period 9.0" in p for p in probs)


def test_io_delay_and_uncertainty_changed_are_caught():
    text = SDC.read_text()
    assert spec_check.sdc_problems(text.replace("$clk_period * 0.2] -clock core_clock [all_outputs]",
                                                "$clk_period * 0.3] -clock core_clock [all_outputs]"), S)
    assert spec_check.sdc_problems(text + "\nset_clock_uncertainty 0.1 [get_clocks core_clock]\n", S)
    assert spec_check.sdc_problems(text + "\nset_max_fanout 4 [current_design]\n", S)


@pytest.mark.parametrize("derate", ["set_timing_derate -late 1.05", "set_timing_derate -early 0.95 -cell_delay"])
def test_derate_added_is_caught(derate, ci_damage):
    sdc = spec_check.sdc_problems(SDC.read_text() + f"\n{derate}\n", S)
    cfg = spec_check.config_problems(CONFIG.read_text() + f"\n# {derate}\n{derate}\n", S)
    sta = spec_check.derate_problems(fb.sta_tcl(S.sta_corner("typ"), RES) + f"\n{derate}\n", S, "sta typ")
    ci_damage(f"derate added: {derate}", "spec: derates", bool(sdc and cfg and sta), f"{len(sdc + cfg + sta)} problems")
    assert sdc and cfg and sta
    assert spec_check.derate_problems("set_timing_derate -late 1.0\n", S, "x") == []


def test_slow_liberty_paired_with_kit_fast_corner_is_caught(ci_damage):
    slow = S.sta_corner("slow")
    fast_kit = S.sta_corner("fast").kit_lib
    tcl = fb.sta_tcl(slow, RES).replace(slow.kit_lib, fast_kit)
    damaged_kit = tech.kit_file("libs.ref", "sg13g2_stdcell", "lib", fast_kit).read_text()
    probs = spec_check.sta_problems(tcl, slow, S, damaged_kit, fb.row_lib(slow).read_text(), "sta slow")
    ci_damage("slow row Liberty with the kit's fast Liberty", "spec: STA corner pairs", bool(probs), "; ".join(probs))
    assert any("reads" in p for p in probs) and any("nom_temperature" in p for p in probs)
    # the flow config the same way
    cfg = CONFIG.read_text().replace("ADDITIONAL_FAST_LIBS += $(IRIS_REPO)/lib/iris_entropy_fast_1p32V_m40C.lib",
                                     "ADDITIONAL_FAST_LIBS += $(IRIS_REPO)/lib/iris_entropy_slow_1p08V_125C.lib")
    assert spec_check.config_problems(cfg, S)


def test_typ_liberty_at_a_temperature_the_kit_is_not_is_caught(ci_damage):
    """Our typ 27 C file in the typ STA corner (the kit's typ is 25 C)."""
    typ = S.sta_corner("typ")
    lib27 = RL.lib_path("typ_1p20V_27C")
    tcl = fb.sta_tcl(typ, RES).replace(fb.row_lib(typ).name, lib27.name)
    probs = spec_check.sta_problems(tcl, typ, S, _kit_text(typ), lib27.read_text(), "sta typ")
    ci_damage("typ STA corner with our 27 C Liberty", "spec: STA corner pairs", bool(probs), "; ".join(probs))
    assert any("our Liberty's nom_temperature 27" in p for p in probs)
    # and the header check of the 25 C corner rejects a 27 C header
    corner = S.row_corner(typ.row_lib)
    assert spec_check.row_liberty_problems(lib27.read_text(), corner, S, lib27.name)
    # the flow config the same way
    cfg = CONFIG.read_text().replace("iris_entropy_typ_1p20V_25C.lib", "iris_entropy_typ_1p20V_27C.lib")
    assert spec_check.config_problems(cfg, S)


def test_rc_override_and_missing_spef_are_caught():
    assert spec_check.config_problems(CONFIG.read_text() + "\nexport RCX_RULES = /tmp/other.rules\n", S)
    typ = S.sta_corner("typ")
    tcl = "\n".join(ln for ln in fb.sta_tcl(typ, RES).splitlines() if not ln.startswith("read_spef"))
    assert spec_check.sta_problems(tcl, typ, S, _kit_text(typ), fb.row_lib(typ).read_text(), "sta typ")


def test_liberty_header_limits_damaged_are_caught():
    corner = S.row_corners[0]
    text = RL.lib_path(corner.name).read_text()
    for old, new in (("default_max_transition : 0.6;", "default_max_transition : 2.5;"),
                     ("default_max_fanout : 8;", "default_max_fanout : 16;"),
                     ("max_capacitance : 0.04;", "max_capacitance : 0.3;"),
                     ('index_1 ("0.02, 0.15, 0.6")', 'index_1 ("0.02, 0.15, 0.7")')):
        assert old in text, old
        assert spec_check.row_liberty_problems(text.replace(old, new, 1), corner, S, "x"), new


def test_bad_spec_is_one_clear_error(tmp_path):
    with pytest.raises(spec.SpecError, match="not TOML"):
        spec.parse("[supplies\n")
    text = spec.SPEC_PATH.read_text()
    with pytest.raises(spec.SpecError, match="no \\[sdc\\] section"):
        spec.parse(text.replace("[sdc]", "[sdc_x]"))
    with pytest.raises(spec.SpecError, match="names RC 'nokit'"):
        spec.parse(text.replace('rc = "nominal"', 'rc = "nokit"', 1))
    with pytest.raises(spec.SpecError, match="unknown row Liberty corner 'nokit_1p20V_25C'"):
        spec.parse(text.replace('row_lib = "typ_1p20V_25C"', 'row_lib = "nokit_1p20V_25C"'))
