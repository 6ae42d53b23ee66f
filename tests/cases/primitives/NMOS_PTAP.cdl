* sg13_lv_nmos w=1 um l=0.13 um, body on the substrate; the gate has no contact (internal net G);
* ptap1 0.78 x 0.78 um ties net B to the substrate
.subckt NMOS_PTAP D S B
M1 D G S sub! sg13_lv_nmos w=1u l=0.13u ng=1
R1 B sub! ptap1 A=0.6084p P=3.12u
.ends NMOS_PTAP
