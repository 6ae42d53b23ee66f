"""The HBT Verilog models against ngspice on the extracted netlists, edge by edge, at a
typical and a slow corner (iris_entropy.blocks.models), and their specify paths against
the HBT Liberty (iris_entropy.verify.specify).  A model that disagrees fails: damaged
copies (a latch transparent on the wrong clock level, the divider toggling on the rising
edge, irb_cml2cmos not inverting, a specify edge turned) are caught."""
from __future__ import annotations

import pytest

from iris_entropy import cases
from iris_entropy.blocks import liberty as HL
from iris_entropy.blocks import models as M
from iris_entropy.blocks.cells import HBT_CELLS
from iris_entropy.verify import limits
from iris_entropy.verify.specify import canonical, liberty_view, specify_view

pytestmark = [pytest.mark.slow, pytest.mark.xdist_group("hbt_models")]
LIB_TYP = HL.lib_path("hbt_typ", 27.0)
PERIOD_TOL = 0.10


@pytest.fixture(scope="module")
def verdicts():
    return {(v.cell, v.corner): v for v in M.check(label="test")}


@pytest.mark.parametrize("corner", M.CHECK_CORNERS, ids=lambda c: HL.corner_name(*c))
@pytest.mark.parametrize("cell", M.LOGIC_CELLS)
def test_model_matches_ngspice_edge_by_edge(verdicts, cell, corner, ci_row):
    v = verdicts[(cell, HL.corner_name(*corner))]
    ci_row(cell, f"Verilog model = ngspice (extracted, {v.corner})", v.agrees, v.text())
    assert v.agrees, v.text()
    assert all("x" not in seq for seq in M.compare_view(cell, v.spice).values()) or cell in M.POWER_UP_FREE


def test_ring_model_half_period_is_the_extracted_rings(verdicts, ci_row):
    v = verdicts[("irb_cml_ro5", "typ_27C")]
    model = M.model_half_period_s("irb_cml_ro5")
    ok = v.spice_half_period_s is not None and limits.within_rel(model, v.spice_half_period_s, PERIOD_TOL)
    ci_row("irb_cml_ro5", "model HALF_PERIOD_NS vs ngspice (typ 27 C)", ok,
           f"model {model * 1e12:.1f} ps, ngspice {v.spice_half_period_s * 1e12:.1f} ps")
    assert ok


def _damaged(tmp, cell, old, new):
    text = M.model_source(cell).read_text()
    assert text.count(old) == 1, old
    out = tmp / f"{cell}_damaged.v"
    out.write_text(text.replace(old, new))
    return out


@pytest.mark.parametrize("cell,old,new,what", [
    ("irb_cml_latch", "if (diff(CLK_P, CLK_N) === 1'b1) q", "if (diff(CLK_P, CLK_N) === 1'b0) q",
     "transparent while CLK_P < CLK_N"),
    ("irb_cml_div2_ka", "if (clk_r === 1'b1 && diff(CLK_P, CLK_N) === 1'b0) q = ~q;",
     "if (clk_r === 1'b0 && diff(CLK_P, CLK_N) === 1'b1) q = ~q;", "toggles on the rising edge"),
    ("irb_cml2cmos", "not (OUT, diff(IN_P, IN_N));", "buf (OUT, diff(IN_P, IN_N));", "not inverting"),
    ("irb_cml_arb", "if (diff(B_P, B_N) === 1'b0) q", "if (diff(B_P, B_N) === 1'b1) q", "transparent while B is high"),
])
def test_damaged_model_is_caught(verdicts, test_build_dir, cell, old, new, what, ci_damage):
    src = _damaged(test_build_dir, cell, old, new)
    stim = HL.STIMULI[cell]
    caught = all(M.compare_view(cell, M.model_reads(cell, stim, test_build_dir / c, src))
                 != M.compare_view(cell, verdicts[(cell, c)].spice) for c in ("typ_27C", "wcs_125C"))
    ci_damage(f"{cell}.v {what}", "model vs ngspice, edge by edge", caught)
    assert caught


@pytest.mark.parametrize("cell", HBT_CELLS)
def test_specify_agrees_with_hbt_liberty(cell, ci_row):
    v = canonical(specify_view(M.model_source(cell).read_text()))
    lib = liberty_view(LIB_TYP.read_text(), cell)
    ok = v == lib
    ci_row(cell, "Verilog specify = HBT Liberty arcs and edges", ok, f"{len(v['paths'])} arcs")
    assert ok, f"{cell}: specify {v} vs Liberty {lib}"


def test_specify_check_catches_a_turned_edge(ci_damage):
    cell = "irb_cml_div2_ka"
    text = M.model_source(cell).read_text()
    bad = text.replace("(negedge CLK_P => (OUT_P", "(posedge CLK_P => (OUT_P")
    assert bad != text
    caught = canonical(specify_view(bad)) != liberty_view(LIB_TYP.read_text(), cell)
    ci_damage(f"{cell}.v: CLK_P falling edge -> OUT_P path turned to the rising edge", "specify vs HBT Liberty", caught)
    assert caught


# ------------------------------------------------------------------ shared case
def _case_stimulus(case: cases.EdgeCase) -> HL.Stimulus:
    """The case's edges on its one pair, the transient running 300 ps past the last."""
    return HL.Stimulus({case.pair: (1 if case.start_high else 0, case.edges_s)}, case.edges_s[-1] + 300 * HL.PS, {})


def test_shared_case_c_div2_edge(shared_case, ci_row):
    """shared/cases/c-div2-edge as handed over: the model moves OUT at the clock edges
    ngspice does, and the Liberty (and the specify block) name that edge."""
    case = cases.hbt_edges(shared_case("c-div2-edge"), M.LOGIC_CELLS)
    cell, corner, temp_c = case.cell, case.corner, case.temp_c
    stim = _case_stimulus(case)
    v, = M.check(cells=[cell], corners=[(corner, temp_c)], stimuli={cell: stim}, label="case_c_div2_edge")
    arc = liberty_view(HL.lib_path(corner, temp_c).read_text(), cell)["paths"]
    ci_row(f"case c-div2-edge {cell}", "model edge = ngspice edge = Liberty edge", v.agrees and
           arc == {("negedge", "CLK_P", "OUT_P")}, v.text() + f"; Liberty {sorted(arc)}")
    assert v.agrees, v.text()
    assert arc == {("negedge", "CLK_P", "OUT_P")}
