* irb_glitch_1: supply-glitch sensor with a sticky flag (issue 6, third design).
*   Sense node A: a capacitively coupled copy of the supply's excursion, resting at VSS.
*   - 40 PMOS capacitors (gate A, source/drain/well VDD; inverted channel for any A near VSS)
*     couple A to VDD, so a VDD step of dV moves A by k*dV (k measured in the datasheet).
*   - RST=1 clears A to VSS (MR0/MR1); afterwards A is held there by the same switch's leakage
*     and its junctions, which pull A back to VSS: A has no drift towards an alarm.
*   - Spike: A > Vtn turns MS0..3 (gate A) on; dip: A < -Vtn turns MD0..3 (gate VSS, source A)
*     on.  Either pulls XB down against the weak keeper MPK (a mirror of the 3-diode bias
*     chain MPVB/MNVB0..2, whose current is the cell's static current; datasheet).
*   - XB low sets Q = !XB; MNA holds XB low: FLAG = !XB stays 1 until the next RST.
*   - RST=1 also clears Q (MNR) and pulls XB up (MPXR, gate RSTV = !RST).
*   Thresholds and widths: cells/irb_glitch_1/datasheet.md.
.SUBCKT irb_glitch_1 RST FLAG VDD VSS
*.PININFO RST:I FLAG:O VDD:B VSS:B
* coupling capacitors A-VDD
MC0 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC1 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC2 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC3 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC4 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC5 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC6 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC7 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC8 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC9 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC10 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC11 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC12 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC13 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC14 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC15 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC16 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC17 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC18 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC19 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC20 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC21 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC22 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC23 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC24 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC25 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC26 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC27 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC28 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC29 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC30 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC31 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC32 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC33 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC34 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC35 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC36 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC37 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC38 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MC39 VDD A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* A cleared by RST (2-NMOS stack)
MR0 A RST r0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MR1 r0 RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* spike (A above VSS) and dip (A below VSS) pull XB down
MS0 XB A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MS1 XB A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MS2 XB A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MS3 XB A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MD0 XB VSS A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MD1 XB VSS A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MD2 XB VSS A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MD3 XB VSS A VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* bias chain (PMOS diode + 3 NMOS diodes) and the weak keeper of XB mirrored from it
MPVB VB VB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNVB0 VB VB bb0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNVB1 bb0 bb0 bb1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNVB2 bb1 bb1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPK XB VB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* flag latch: Q = !XB (input threshold above VDD/2: 3 PMOS against a 3-NMOS stack), MNA holds XB low once set; RST clears Q and pulls XB up
MNA XB Q VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPB0 Q XB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPB1 Q XB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPB2 Q XB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNB0 Q XB qb0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB1 qb0 XB qb1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNB2 qb1 XB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNR Q RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNV RSTV RST VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPV RSTV RST VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPXR XB RSTV VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* output FLAG = !XB
MNO FLAG XB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPO FLAG XB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
