* irb_cml2cmos -- CML (VCC = 2.6 V domain) to full-swing 1.2 V CMOS (VDD).
* OUT is high while IN_P > IN_N.
* 1) Emitter followers and 5k/3k dividers bring the CML pair down to a ~0.6 V
*    common mode, inside the 1.2 V devices' range (gates see at most ~0.75 V).
* 2) A complementary self-biased differential amplifier (no bias pin) makes a
*    rail-to-rail signal; 3) an inverter restores the edges for the row cells.
.SUBCKT irb_cml2cmos IN_P IN_N OUT VCC VDD VSS
*.PININFO IN_P:I IN_N:I OUT:O VCC:B VDD:B VSS:B
* level shift
QF1 VCC IN_P F_P VSS npn13G2 we=0.07u le=0.9u Nx=1
QF2 VCC IN_N F_N VSS npn13G2 we=0.07u le=0.9u Nx=1
RD1P F_P A_P VSS rppd w=0.5u l=9.57u b=0
RD2P A_P VSS VSS rppd w=0.5u l=5.63u b=0
RD1N F_N A_N VSS rppd w=0.5u l=9.57u b=0
RD2N A_N VSS VSS rppd w=0.5u l=5.63u b=0
* self-biased amplifier: left branch (gates A_N) makes the bias node NB,
* right branch (gates A_P) drives X low while A_P > A_N
MPT PS NB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
MP1 NB A_N PS VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MN1 NB A_N NS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MP2 X A_P PS VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MN2 X A_P NS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MNT NS NB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* output inverter
MPO OUT X VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MNO OUT X VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ENDS irb_cml2cmos
