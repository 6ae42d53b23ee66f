* Bench-only: a master-slave divide-by-2 of two irb_cml_latch (the reference
* latch's toggle rate), wired exactly as irb_cml_div2_ka wires its latches.
.subckt tb_div2_latch CLK_P CLK_N OUT_P OUT_N VBIAS VCC VSS
XM OUT_N OUT_P CLK_P CLK_N M_P M_N VBIAS VCC VSS irb_cml_latch
XS M_P M_N CLK_N CLK_P OUT_P OUT_N VBIAS VCC VSS irb_cml_latch
.ends tb_div2_latch
