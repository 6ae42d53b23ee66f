"""klayout-pex extraction of the test points, simulated in ngspice.

* npn13G2 Nx=2: collector current at a fixed bias from the extracted netlist
  within 5 % of the schematic device (same le/we/Nx).
* rppd: resistance from the extracted netlist (device plus parasitic R) within
  5 % of the kit's own value (the PCell's 'rppd r=' note, kit CbResCalc).
"""
from __future__ import annotations

import pytest

from iris_entropy import sim
from iris_entropy.errors import IrisError, ToolError
from iris_entropy.verify import limits, points
from iris_entropy.verify.pex import DEVICE_TOL_REL, pex_run

TOL_REL = DEVICE_TOL_REL


@pytest.mark.slow
def test_npn_extracted_collector_current_matches_schematic(test_build_dir):
    point = points.build_point("NPN_NX2", test_build_dir)
    result = pex_run(point.gds, point.top, run_dir=test_build_dir / "pex")
    text = result.netlist.read_text()
    assert "npn13G2" in text and "Nx=2" in text, text
    assert result.n_capacitors > 0, result.summary()
    ic_ext, ic_sch = points.npn_ic_a(point, result.netlist, "tests/verify_pex/npn")
    assert ic_sch > 1e-6, f"schematic npn not conducting at VBE={points.VBE_V} V: {ic_sch} A"
    assert limits.within_rel(ic_ext, ic_sch, TOL_REL), (ic_ext, ic_sch)


@pytest.mark.slow
def test_npn_with_nx1_draws_about_half_the_current():
    """The IC check can fail: one emitter instead of two changes IC by ~2x."""
    one = sim.run(points.ic_deck(points.npn_schematic_line({"nx": 1})), name="tests/verify_pex/npn_nx1")
    two = sim.run(points.ic_deck(points.npn_schematic_line({"nx": 2})), name="tests/verify_pex/npn_nx2")
    assert not limits.within_rel(one["ic_a"], two["ic_a"], TOL_REL)


@pytest.mark.slow
def test_rppd_extracted_resistance_matches_kit_value(test_build_dir):
    point = points.build_point("RPPD_L2", test_build_dir)
    result = pex_run(point.gds, point.top, run_dir=test_build_dir / "pex")
    assert result.mode == "RC"
    assert result.n_resistors > 0 and result.n_capacitors > 0, result.summary()
    r_ext, r_kit = points.rppd_r_ohm(point, result.netlist, "tests/verify_pex/rppd")
    assert limits.within_rel(r_ext, r_kit, TOL_REL), (r_ext, r_kit)


@pytest.mark.slow
def test_mos_cell_gets_resistors_and_capacitors(test_build_dir):
    point = points.build_point("NMOS_PTAP", test_build_dir)
    result = pex_run(point.gds, point.top, run_dir=test_build_dir / "pex")
    assert result.mode == "RC"
    assert result.n_resistors > 0 and result.n_capacitors > 0, result.summary()
    assert "sg13_lv_nmos" in result.netlist.read_text()


def test_pex_missing_gds_is_a_clear_error(tmp_path):
    with pytest.raises(IrisError, match="GDS file not found"):
        pex_run(tmp_path / "none.gds", "TOP", run_dir=tmp_path / "run")


def test_pex_without_kpex_is_a_clear_error(test_build_dir, monkeypatch):
    monkeypatch.setenv("KPEX_EXE", str(test_build_dir / "no_kpex_here"))
    point = points.build_point("RPPD_L2", test_build_dir)
    with pytest.raises(ToolError, match="kpex not found"):
        pex_run(point.gds, point.top, run_dir=test_build_dir / "run")
