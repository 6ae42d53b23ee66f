* irb_cml_div2_ka -- master-slave divide-by-2 from two keep-alive latches
* (irb_cml_latch_ka, cells/irb_cml_latch_ka).  The master is transparent while
* CLK_P > CLK_N, the slave while CLK_P < CLK_N; the slave's inverted output
* feeds the master, so OUT toggles once per falling CLK edge, when the slave opens (f_out = f_CLK / 2).
.SUBCKT irb_cml_div2_ka CLK_P CLK_N OUT_P OUT_N VBIAS VCC VSS
*.PININFO CLK_P:I CLK_N:I OUT_P:O OUT_N:O VBIAS:I VCC:B VSS:B
XM OUT_N OUT_P CLK_P CLK_N M_P M_N VBIAS VCC VSS irb_cml_latch_ka
XS M_P M_N CLK_N CLK_P OUT_P OUT_N VBIAS VCC VSS irb_cml_latch_ka
.ENDS irb_cml_div2_ka
