* irb_cml_arb -- PUF arbiter: which of two rising edges came first.
* Before a race A and B are low and the latch follows A (low).  The rising
* edge of B closes the latch: Q_P > Q_N if A rose before B, Q_P < Q_N if B
* rose first.  Q holds while B stays high; taking A and B low re-arms it.
* Built from irb_cml_latch (cells/irb_cml_latch) with D = A and the clock
* inverted, so the latch is transparent while B is low.
.SUBCKT irb_cml_arb A_P A_N B_P B_N Q_P Q_N VBIAS VCC VSS
*.PININFO A_P:I A_N:I B_P:I B_N:I Q_P:O Q_N:O VBIAS:I VCC:B VSS:B
XL A_P A_N B_N B_P Q_P Q_N VBIAS VCC VSS irb_cml_latch
.ENDS irb_cml_arb
