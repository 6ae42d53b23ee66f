* irb_glitch_1: supply-glitch sensor with a sticky flag.
*   RST=1 samples VDD onto the reference node R (through MPR) and clears X and the flag.
*   After RST falls, R holds the sampled VDD on gate capacitance (MNC0..MNC3).  A VDD
*   spike above R + |Vtp| turns MPS on, a VDD dip below R - |Vtp| turns MPD on; either
*   charges X, which sets the latch (F, FB).  FLAG = F stays 1 until the next RST.
.SUBCKT irb_glitch_1 RST FLAG VDD VSS
*.PININFO RST:I FLAG:O VDD:B VSS:B
* RSTB = !RST, the inverter supplied from the held reference R: RSTB swings to R, so a
* VDD dip cannot turn the sample switch MPR on
MN0 RSTB RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 RSTB RST R VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* reference sample switch and hold capacitance
MPR R RSTB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNC0 VSS R VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNC1 VSS R VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNC2 VSS R VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNC3 VSS R VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* spike and dip sensors into X; X cleared by RST
MPS X R VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPD X VDD R VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNX X RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* flag latch: set by X (two NMOS pull FB low against a two-PMOS stack), cleared by RST
MNL0 F FB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPL0 F FB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNL1 FB F VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPL1 l1 F VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPL2 FB F l1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNS0 FB X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNS1 FB X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNR F RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* output
MNO FLAG FB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO FLAG FB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
