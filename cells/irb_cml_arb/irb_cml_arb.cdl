* irb_cml_arb -- PUF arbiter: which of two rising edges came first.
* Before a race A and B are low and the latch follows A (low).  The rising
* edge of B closes the latch: Q_P > Q_N if A rose before B, Q_P < Q_N if B
* rose first.  Q holds while B stays high; taking A and B low re-arms it.
* B passes one irb_cml_buf before clocking the latch: that delay offsets the
* latch's set-up time, so the decision threshold sits near zero skew.
* The latch is irb_cml_latch (cells/irb_cml_latch) with D = A and the clock
* inverted, so it is transparent while B is low.  Not the keep-alive latch: its
* trickle in the sample pair follows A after the decision and takes 2 x cut of
* the swing back from a B-first answer (A rises after B closes the latch);
* an arbiter needs the full held swing and regeneration, not CLK->Q speed.
.SUBCKT irb_cml_arb A_P A_N B_P B_N Q_P Q_N VBIAS VCC VSS
*.PININFO A_P:I A_N:I B_P:I B_N:I Q_P:O Q_N:O VBIAS:I VCC:B VSS:B
XB B_P B_N BD_P BD_N VBIAS VCC VSS irb_cml_buf
XL A_P A_N BD_N BD_P Q_P Q_N VBIAS VCC VSS irb_cml_latch
.ENDS irb_cml_arb
