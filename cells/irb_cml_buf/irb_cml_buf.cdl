* irb_cml_buf -- one-level CML buffer, OUT = IN.  Inputs and outputs at the
* CML level (high = VCC, low = VCC - 0.3 V).
.SUBCKT irb_cml_buf IN_P IN_N OUT_P OUT_N VBIAS VCC VSS
*.PININFO IN_P:I IN_N:I OUT_P:O OUT_N:O VBIAS:I VCC:B VSS:B
* loads, 353 ohm: swing = I_tail * R_L
RLP VCC OUT_P VSS rppd w=1u l=1.1u b=0
RLN VCC OUT_N VSS rppd w=1u l=1.1u b=0
* switching pair
Q1 OUT_N IN_P E VSS npn13G2 we=0.07u le=0.9u Nx=1
Q2 OUT_P IN_N E VSS npn13G2 we=0.07u le=0.9u Nx=1
* 1 kohm drop in place of the second (clock) level of a latch, so the tail
* sees the same collector voltage as in a latch and stays below BVCEO
RC E T VSS rppd w=1u l=3.62u b=0
* tail mirror fed by irb_bias, 235 ohm degeneration
QT T VBIAS ET VSS npn13G2 we=0.07u le=0.9u Nx=1
RT ET VSS VSS rppd w=2u l=1.55u b=0
.ENDS irb_cml_buf
