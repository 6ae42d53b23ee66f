* irb_puf_sw_1: asymmetric straight/cross switch stage of an arbiter PUF.
*   S=0 (straight): Y0 = !A0, Y1 = !A1 ;  S=1 (cross): Y0 = !A1, Y1 = !A0
*   Path 0: transmission-gate mux + 1 inverter; path 1: transmission-gate mux + 3 inverters.
.SUBCKT irb_puf_sw_1 A0 A1 S Y0 Y1 VDD VSS
*.PININFO A0:I A1:I S:I Y0:O Y1:O VDD:B VSS:B
* select inverter
MN0 SB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 SB S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* mux 0 (straight A0, cross A1) -> m0
MN1 A0 SB m0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 A0 S m0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 A1 S m0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 A1 SB m0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 Y0 m0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 Y0 m0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* mux 1 (straight A1, cross A0) -> m1, then three inverters
MN4 A1 SB m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 A1 S m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 A0 S m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 A0 SB m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 i1 m1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 i1 m1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN7 i2 i1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 i2 i1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN8 Y1 i2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 Y1 i2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
