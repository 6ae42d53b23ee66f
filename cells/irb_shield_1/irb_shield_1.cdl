* irb_shield_1: shield-mesh continuity checker.  SOUT drives pattern P into the shield line;
* at each CLK rise the return SIN is compared with P (mis = SIN xor P is sampled);
* a sampled mismatch sets ERR, which stays set until RST=1.
.SUBCKT irb_shield_1 CLK P RST SIN ERR SOUT VDD VSS
*.PININFO CLK:I P:I RST:I SIN:I ERR:O SOUT:O VDD:B VSS:B
* pattern driver: PB = !P, SOUT = !PB
MNB0 PB P VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPB0 PB P VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNB1 SOUT PB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPB1 SOUT PB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* SINB = !SIN
MNB2 SINB SIN VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPB2 SINB SIN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* mis = !(SIN.P + SINB.PB)  (AOI22 = xor)
MNX0 mis SIN x1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNX1 x1 P VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNX2 mis SINB x2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNX3 x2 PB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPX0 x3 SIN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPX1 x3 P VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPX2 mis SINB x3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPX3 mis PB x3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* sampling flip-flop on CLK: s2 = mis sampled
* clock inverters: ckb = !CLK, cki = CLK
MN0 ckb CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 ckb CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 cki ckb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 cki ckb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* master latch, transparent while CLK=0: input gate, forward inverter, keeper loop
MN2 mis ckb m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 mis cki m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 m2 m1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 m2 m1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 m3 m2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 m3 m2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 m3 cki m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 m3 ckb m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* slave latch, transparent while CLK=1
MN6 m2 cki s1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 m2 ckb s1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN7 s2 s1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 s2 s1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN8 s3 s2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 s3 s2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN9 s3 ckb s1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 s3 cki s1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* sticky flag: NOR latch, set by s2, cleared by RST:  ERR = !(RST + EB), EB = !(s2 + ERR)
MNL0 ERR RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNL1 ERR EB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPL0 l1 RST VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPL1 ERR EB l1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNL2 EB s2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNL3 EB ERR VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPL2 l2 s2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPL3 EB ERR l2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
