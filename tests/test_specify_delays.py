"""Verilog specify numbers come from the Liberty (iris_entropy.specify_delays): every model's
specify block regenerates bit for bit from lib/ and lib/hbt/, Icarus with -gspecify applies
the typical delay, and damaged copies (rise and fall swapped, a delay doubled, min and max
exchanged, a setup limit zeroed) are caught."""
from __future__ import annotations

import re
import subprocess

import pytest

from iris_entropy import specify_delays as S
from iris_entropy.libcheck.libfile import parse
from iris_entropy.build import REPO


def _model(cell):
    return (S.CELLS_DIR / cell / f"{cell}.v").read_text()


@pytest.mark.parametrize("cell", S.model_cells())
def test_specify_numbers_are_the_liberty_values(cell, ci_row):
    text = _model(cell)
    ok = S.written(cell, text) == text
    n = len(re.findall(r"=>", text))
    ci_row(cell, "specify delays = Liberty min:typ:max", ok, f"{n} paths")
    assert ok, f"{cell}.v: specify numbers differ from the Liberty: run {S.COMMAND}"


def test_no_model_is_zero_delay():
    zero = [c for c in S.model_cells() if re.search(r"=>[^;]*=\s*\(0\.0, 0\.0\)", _model(c))]
    assert zero == []


def test_typ_is_the_typical_liberty_table_point():
    """Read independently of the writer: irb_samp_dff_1 CLK->Q cell_rise at 0.15 ns / 0.01 pF, typ 27 C."""
    lib = parse((REPO / "lib" / S.ROW_TYP).read_text())
    t, = [t for t in lib.cells["irb_samp_dff_1"].pins["Q"].timings if t.related_pin == "CLK"]
    want = t.tables["cell_rise"].at(0.15, 0.01)
    m = re.search(r"\(posedge CLK => \(Q : D\)\) = \(([^,]+),", _model("irb_samp_dff_1"))
    assert float(m.group(1).split(":")[1]) == pytest.approx(want, rel=1e-4)


@pytest.mark.parametrize("what,old,new", [
    ("rise and fall swapped", r"(\(posedge CLK => \(Q : D\)\) = \()([^,]+), ([^)]+)\)", r"\1\3, \2)"),
    ("typ doubled", r"(\(posedge CLK => \(Q : D\)\) = \()([^:]+):([^:]+):", r"\1\2:2*\3:"),
    ("min and max exchanged", r"(\(posedge CLK => \(Q : D\)\) = \()([^:]+):([^:]+):([^,]+),", r"\1\4:\3:\2,"),
    ("setup zeroed", r"(\$setuphold \(posedge CLK, negedge D, )[^,]+,", r"\g<1>0.0,"),
])
def test_damaged_specify_is_caught(what, old, new, ci_damage):
    text = _model("irb_samp_dff_1")
    bad = re.sub(old, new, text, count=1)
    if "2*" in bad:
        typ = re.search(r"2\*([0-9.]+)", bad).group(1)
        bad = bad.replace(f"2*{typ}", f"{2 * float(typ):.5g}")
    assert bad != text
    caught = S.written("irb_samp_dff_1", bad) != bad
    ci_damage(f"irb_samp_dff_1.v specify: {what}", "specify vs Liberty numbers", caught)
    assert caught


def test_differential_n_output_takes_the_p_arc_with_rise_and_fall_exchanged():
    text = _model("irb_cml_div2_ka")
    p = re.search(r"\(negedge CLK_P => \(OUT_P : OUT_N\)\) = \(([^,]+), ([^)]+)\)", text).groups()
    n = re.search(r"\(negedge CLK_P => \(OUT_N : OUT_P\)\) = \(([^,]+), ([^)]+)\)", text).groups()
    assert p == (n[1], n[0])


TB = """`timescale 1ns/1fs
module tb;
	reg d = 1, clk = 0, ip = 0;
	wire q, op, on;
	irb_samp_dff_1 ff (.CLK(clk), .D(d), .Q(q));
	irb_cml_buf b (.IN_P(ip), .IN_N(~ip), .OUT_P(op), .OUT_N(on), .VBIAS(1'b1));
	initial begin #10 clk = 1; #10 ip = 1; #10 $finish; end
	always @(q) if ($realtime > 10) $display("Q %0.6f", $realtime - 10);
	always @(op) if ($realtime > 20) $display("OUT_P %0.6f", $realtime - 20);
endmodule
"""


def test_icarus_applies_the_typical_delay(test_build_dir, ci_row):
    srcs = [S.CELLS_DIR / c / f"{c}.v" for c in ("irb_samp_dff_1", "irb_cml_buf")]
    tb = test_build_dir / "tb.v"
    tb.write_text(TB)
    vvp = test_build_dir / "tb.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(vvp), str(tb), *map(str, srcs)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True).stdout
    got = {k: float(v) for k, v in re.findall(r"(Q|OUT_P) ([0-9.]+)", out)}
    want = {"Q": S.path_delays("irb_samp_dff_1", "posedge", "CLK", "Q")[0][1],
            "OUT_P": S.path_delays("irb_cml_buf", None, "IN_P", "OUT_P")[0][1]}
    ok = got.keys() == want.keys() and all(abs(got[k] - float(f"{want[k]:.5g}")) < 1e-6 for k in want)
    ci_row("models", "Icarus -gspecify applies the Liberty typ delay", ok, f"{got} vs {want}")
    assert ok, (out, want)
