* irb_puf_sw_1: asymmetric straight/cross switch stage of an arbiter PUF.
*   S=0 (straight): Y0 = !A0, Y1 = !A1 ;  S=1 (cross): Y0 = !A1, Y1 = !A0
*   Both paths are the same two stages: a transmission-gate mux (same devices) and one
*   inverter (same devices), so straight and crossed edges have nominally equal delay and
*   only mismatch decides a race.  The layout mirrors path 0 (left) onto path 1 (right).
.SUBCKT irb_puf_sw_1 A0 A1 S Y0 Y1 VDD VSS
*.PININFO A0:I A1:I S:I Y0:O Y1:O VDD:B VSS:B
* select inverter, two parallel halves (one at each end of the mirrored layout)
MN0 SB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 SB S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0B SB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0B SB S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* path 0: mux 0 (straight A0, cross A1) -> m0, inverter -> Y0
MN1 A0 SB m0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 A0 S m0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 A1 S m0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 A1 SB m0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 Y0 m0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 Y0 m0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* path 1: mux 1 (straight A1, cross A0) -> m1, inverter -> Y1
MN4 A1 SB m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 A1 S m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 A0 S m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 A0 SB m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 Y1 m1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 Y1 m1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
