* irb_tmon_1: over-temperature ring monitor.  EN=1: a 7-stage ring (NAND2 + 6 inverters)
* oscillates; FOUT = ring frequency / 2 (toggle flip-flop).  EN=0: the ring stops, FOUT holds.
.SUBCKT irb_tmon_1 EN FOUT VDD VSS
*.PININFO EN:I FOUT:O VDD:B VSS:B
* ring: r0 = !(EN . r6), r1..r6 inverters
MNR0 r0 EN nr VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MNR1 nr r6 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPR0 r0 EN VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPR1 r0 r6 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNI1 r1 r0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPI1 r1 r0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNI2 r2 r1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPI2 r2 r1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNI3 r3 r2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPI3 r3 r2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNI4 r4 r3 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPI4 r4 r3 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNI5 r5 r4 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPI5 r5 r4 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MNI6 r6 r5 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPI6 r6 r5 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* toggle flip-flop clocked by r6: D = s1 (= !Q)
* clock inverters: ckb = !r6, cki = r6
MN0 ckb r6 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 ckb r6 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 cki ckb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 cki ckb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* master latch, transparent while r6=0: input gate, forward inverter, keeper loop
MN2 s1 ckb m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 s1 cki m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 m2 m1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 m2 m1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 m3 m2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 m3 m2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN5 m3 cki m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 m3 ckb m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* slave latch, transparent while r6=1
MN6 m2 cki s1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 m2 ckb s1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN7 s2 s1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP7 s2 s1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN8 s3 s2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP8 s3 s2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN9 s3 ckb s1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP9 s3 cki s1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* output inverter: FOUT = !s1
MNQ FOUT s1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MPQ FOUT s1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
