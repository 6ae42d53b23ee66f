* BENCH-ONLY variant of irb_cml_arb (not a cell): a balanced input stage.
* A passes an irb_cml_buf exactly as B does, so both race edges see the same
* buffer delay (and its temperature drift) before the latch; the decision
* threshold is then the latch's own data-vs-clock aperture.  Same subcircuit
* name and pins as irb_cml_arb so the PUF bench can swap it in
* (iris_entropy.puf.bench.NetlistSet.balanced_arbiter); irb_cml_buf and
* irb_cml_latch come from the cells' CDL (the latch of irb_cml_arb).
.SUBCKT irb_cml_arb A_P A_N B_P B_N Q_P Q_N VBIAS VCC VSS
XA A_P A_N AD_P AD_N VBIAS VCC VSS irb_cml_buf
XB B_P B_N BD_P BD_N VBIAS VCC VSS irb_cml_buf
XL AD_P AD_N BD_N BD_P Q_P Q_N VBIAS VCC VSS irb_cml_latch
.ENDS irb_cml_arb
