* irb_glitch_1: supply-glitch sensor with a sticky flag (issue 6, second design).
*   RST=1 samples VDD onto two held references and clears X and the flag latch (Q, XB).
*   After RST falls:
*   - RD (dip reference) is held above VDD: its sample switch MPR is gated by RSTB, which is
*     charged from VDD through the PMOS diode MPU1/MPU2 (blocks in a dip) and topped up from
*     RD by MP0 once the delayed RSTD is low; then KU rises and kicks RD up through MCU*.
*   - RS (spike reference) is held below VDD: its switch MPRS is gated by the VDD-domain
*     RSTV (so it stays off in a spike); RSTD falling kicks RS down through MCK*.
*   A VDD dip turns MPD0/MPD1 on (source RD, gate VDD), a VDD spike turns MPS on (source VDD,
*   gate RS); either charges X.  X drives only NMOS gates (MNI*) that pull XB down against a
*   5-PMOS keeper; XB low sets Q and FLAG=1 until the next RST.  MNL0/MNL1 (a 2-NMOS diode)
*   drain the subthreshold current of MPS/MPD so a quiet supply does not creep X up.
*   Thresholds and widths: cells/irb_glitch_1/datasheet.md.
.SUBCKT irb_glitch_1 RST FLAG VDD VSS
*.PININFO RST:I FLAG:O VDD:B VSS:B
* RSTV = !RST (VDD domain); RSTD = !RSTV, slow fall (3-NMOS stack)
MNV RSTV RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPV RSTV RST VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MND0 RSTD RSTV dd0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MND1 dd0 RSTV dd1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MND2 dd1 RSTV VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPDL RSTD RSTV VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* RSTB: low while RST=1; charged from VDD through the diode MPU2, topped up from RD
MN0 RSTB RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPU1 u RST VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPU2 RSTB RSTB u VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP0 RSTB RSTD RD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* dip reference RD: sample switch, hold capacitance, kick-up from KU = !RSTD
MPR RD RSTB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MCD0 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD1 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD2 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD3 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD4 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD5 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD6 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD7 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD8 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD9 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD10 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD11 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD12 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD13 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD14 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCD15 VSS RD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNK KU RSTD VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPK KU RSTD VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MCU0 KU RD KU VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCU1 KU RD KU VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCU2 KU RD KU VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCU3 KU RD KU VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCU4 KU RD KU VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCU5 KU RD KU VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCU6 KU RD KU VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCU7 KU RD KU VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* spike reference RS: sample switch (VDD-domain gate), hold capacitance, kick-down from RSTD
MPRS RS RSTV VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MCS0 VSS RS VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCS1 VSS RS VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCS2 VSS RS VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCS3 VSS RS VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCS4 VSS RS VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCS5 VSS RS VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCK0 RSTD RS RSTD VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCK1 RSTD RS RSTD VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MCK2 RSTD RS RSTD VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* sensors into X; X cleared by RST; 2-NMOS diode drains the sensors' off current
MPS X RS VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPD0 X VDD RD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPD1 X VDD RD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNX X RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNL0 X X lk VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNL1 lk X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* flag latch: X pulls XB low (3 NMOS) against a 5-PMOS keeper; Q = !XB (2-NMOS pull-down); RST clears Q
MNI0 XB X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNI1 XB X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNI2 XB X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPA0 XB Q ka0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPA1 ka0 Q ka1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPA2 ka1 Q ka2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPA3 ka2 Q ka3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPA4 ka3 Q VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNA XB Q VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPB Q XB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNB0 Q XB kb0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB1 kb0 XB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNR Q RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* output FLAG = !XB
MNO FLAG XB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO FLAG XB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
