* irb_cml_ro5 -- five-stage differential CML ring oscillator (jitter source)
* with enable.  Stage 1 is an irb_cml_latch_ka clocked by EN, stages 2-5 are
* irb_cml_buf; the loop closes with one crossed pair (OUT -> stage 1 D).
* EN_P > EN_N: the latch is transparent and the ring oscillates.
* EN_P < EN_N: the latch holds, the loop is open and the ring stops in a
* static state.  Every tail keeps its current either way, so no transistor is
* left off with its collector near VCC (VCE stays below BVCEO).
* EN_P/EN_N are CML-level inputs like every other pin of the library.
.SUBCKT irb_cml_ro5 EN_P EN_N OUT_P OUT_N VBIAS VCC VSS
*.PININFO EN_P:I EN_N:I OUT_P:O OUT_N:O VBIAS:I VCC:B VSS:B
* stage 1: gated by EN, input crossed (the loop inversion)
X1 OUT_N OUT_P EN_P EN_N S1_P S1_N VBIAS VCC VSS irb_cml_latch_ka
* stages 2-5
X2 S1_P S1_N S2_P S2_N VBIAS VCC VSS irb_cml_buf
X3 S2_P S2_N S3_P S3_N VBIAS VCC VSS irb_cml_buf
X4 S3_P S3_N S4_P S4_N VBIAS VCC VSS irb_cml_buf
X5 S4_P S4_N OUT_P OUT_N VBIAS VCC VSS irb_cml_buf
.ENDS irb_cml_ro5
