* irb_cml_latch_ka -- keep-alive series-gated CML D-latch, cut = 20 %.
* Written by iris_entropy.cml.netlist.write_latch_ka(cut_pct=20); do not edit.
* Same as irb_cml_latch plus two trickle resistors RKS/RKH from the upper-pair
* emitter nodes to the tail node: they take ~20 % of the tail current away
* from the clock pair and feed it to both upper pairs, so the pair the clock
* is about to select is already conducting (keep-alive biasing).  Total current
* is unchanged; in hold the trickle through the sample pair takes back about
* cut x swing (stated minimum swing 0.22 x (1 - cut) V).  Transparent while
* CLK_P > CLK_N.
.SUBCKT irb_cml_latch_ka D_P D_N CLK_P CLK_N Q_P Q_N VBIAS VCC VSS
*.PININFO D_P:I D_N:I CLK_P:I CLK_N:I Q_P:O Q_N:O VBIAS:I VCC:B VSS:B
* loads, 353 ohm
RLP VCC Q_P VSS rppd w=1u l=1.1u b=0
RLN VCC Q_N VSS rppd w=1u l=1.1u b=0
* upper level: sample pair (follows D) and cross-coupled hold pair
QS1 Q_N D_P ES VSS npn13G2 we=0.07u le=0.9u Nx=1
QS2 Q_P D_N ES VSS npn13G2 we=0.07u le=0.9u Nx=1
QH1 Q_N Q_P EH VSS npn13G2 we=0.07u le=0.9u Nx=1
QH2 Q_P Q_N EH VSS npn13G2 we=0.07u le=0.9u Nx=1
* lower level: clock pair steers the tail to sample or hold
QC1 ES CKL_P T VSS npn13G2 we=0.07u le=0.9u Nx=1
QC2 EH CKL_N T VSS npn13G2 we=0.07u le=0.9u Nx=1
* keep-alive trickle, 9.88 kohm each
RKS ES T VSS rppd w=0.5u l=19.185u b=0
RKH EH T VSS rppd w=0.5u l=19.185u b=0
* tail mirror fed by irb_bias
QT T VBIAS ET VSS npn13G2 we=0.07u le=0.9u Nx=1
RT ET VSS VSS rppd w=2u l=1.55u b=0
* clock level shift: emitter followers, 6.4 kohm pull-downs
QF1 VCC CLK_P CKL_P VSS npn13G2 we=0.07u le=0.9u Nx=1
QF2 VCC CLK_N CKL_N VSS npn13G2 we=0.07u le=0.9u Nx=1
RF1 CKL_P VSS VSS rppd w=0.5u l=12.325u b=0
RF2 CKL_N VSS VSS rppd w=0.5u l=12.325u b=0
.ENDS irb_cml_latch_ka
