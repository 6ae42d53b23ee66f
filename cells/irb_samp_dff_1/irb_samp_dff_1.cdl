* irb_samp_dff_1: rising-edge sampling flip-flop (Q takes D at CLK rise), transmission-gate
* master/slave with regenerative cross-coupled latches; Q driven by one inverter.
.SUBCKT irb_samp_dff_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* clock inverters: ckb = !CLK, cki = CLK
MN0 ckb CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 ckb CLK VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 cki ckb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 cki ckb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* master latch, transparent while CLK=0: input gate, forward inverter, keeper loop
MN2 D ckb m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 D cki m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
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
* output inverter
MNQ Q s1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPQ Q s1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
