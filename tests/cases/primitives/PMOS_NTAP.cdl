* sg13_lv_pmos w=1 um l=0.13 um in one NWell (internal net WELL) with an ntap1 0.78 x 0.78 um
* whose tie contact is net B; the gate has no contact (internal net G)
.subckt PMOS_NTAP D S B
M1 D G S WELL sg13_lv_pmos w=1u l=0.13u ng=1
R1 B WELL ntap1 A=0.6084p P=3.12u
.ends PMOS_NTAP
