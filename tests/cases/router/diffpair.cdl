* Router test case: one npn13G2 differential pair, two rppd loads to VCC,
* a tail npn biased by VB, one ptap1 tying VEE to the substrate sub!.
.SUBCKT diffpair INP INN OUTP OUTN VCC VEE VB
Q1 OUTN INP TAIL sub! npn13G2 le=0.9u we=0.07u Nx=1
Q2 OUTP INN TAIL sub! npn13G2 le=0.9u we=0.07u Nx=1
Q3 TAIL VB VEE sub! npn13G2 le=0.9u we=0.07u Nx=1
R1 VCC OUTN sub! rppd w=0.5u l=2u b=0
R2 VCC OUTP sub! rppd w=0.5u l=2u b=0
RT1 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
