* irb_cml2cmos -- CML (VCC = 2.6 V domain) to full-swing 1.2 V CMOS (VDD).
* OUT is low while IN_P > IN_N (inverting: X falls while A_P > A_N, and the two
* output inverters keep X's sense).
* 1) Emitter followers and 1:1 rppd dividers (4k/4k) bring the CML pair down
*    to a ~0.8 V common mode with 0.15 V swing: inside the 1.2 V devices' range.
* 2) A five-transistor NMOS-input amplifier (PMOS mirror load; tail NMOS gated
*    by VDD, so no bias pin) turns the difference into a near rail-to-rail X.
* 3) Two inverters restore the edges for the row cells.
.SUBCKT irb_cml2cmos IN_P IN_N OUT VCC VDD VSS
*.PININFO IN_P:I IN_N:I OUT:O VCC:B VDD:B VSS:B
* level shift
QF1 VCC IN_P F_P VSS npn13G2 we=0.07u le=0.9u Nx=1
QF2 VCC IN_N F_N VSS npn13G2 we=0.07u le=0.9u Nx=1
RD1P F_P A_P VSS rppd w=0.5u l=7.6u b=0
RD2P A_P VSS VSS rppd w=0.5u l=7.6u b=0
RD1N F_N A_N VSS rppd w=0.5u l=7.6u b=0
RD2N A_N VSS VSS rppd w=0.5u l=7.6u b=0
* amplifier: X falls while A_P > A_N
MN1 M A_N NS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
MN2 X A_P NS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
MP1 M M VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
MP2 X M VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
MNT NS VDD VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 m=1
* output inverters
MP3 Y X VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MN3 Y X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP4 OUT Y VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
MN4 OUT Y VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ENDS irb_cml2cmos
