* Router test case: a series-gated CML D-latch (our own stand-in, not a library cell).
* Clock pair Q5/Q6 over tail Q7; data pair Q1/Q2 and cross-coupled hold pair Q3/Q4;
* rppd loads to VCC; one ptap1 tying VEE to the substrate.
.SUBCKT latch DP DN CLKP CLKN QP QN VCC VEE VB
Q1 QN DP A sub! npn13G2 le=0.9u we=0.07u Nx=1
Q2 QP DN A sub! npn13G2 le=0.9u we=0.07u Nx=1
Q3 QN QP B sub! npn13G2 le=0.9u we=0.07u Nx=1
Q4 QP QN B sub! npn13G2 le=0.9u we=0.07u Nx=1
Q5 A CLKP T sub! npn13G2 le=0.9u we=0.07u Nx=1
Q6 B CLKN T sub! npn13G2 le=0.9u we=0.07u Nx=1
Q7 T VB VEE sub! npn13G2 le=0.9u we=0.07u Nx=2
R1 VCC QN sub! rppd w=0.5u l=2u b=0
R2 VCC QP sub! rppd w=0.5u l=2u b=0
RT1 VEE sub! ptap1 A=0.6084p P=3.12u
.ENDS
