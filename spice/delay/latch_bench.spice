* Series-gated CML D-latch delay bench (characterisation only: ideal tail
* sources).  DUT latch X1 driven by ideal clock sources and by data sources
* behind R_SRC (the Thevenin equivalent of a CML driver); fanout: an identical
* latch X2 held transparent.  Keep-alive: the lower-pair tail is cut to I_LOWER
* and each upper pair gets a constant trickle I_KEEP at its emitter node.
* Sequence: clk high (transparent, D=0 -> Q=0) / clk low at T_HOLD (hold) /
* D rises at T_DATA / clk rises at T_CLK (Q goes high): tpd = Q cross - CLK cross.
* Placeholders (at-sign KEY at-sign) are filled by iris_entropy.hbt.latch_sim.

.subckt cml_latch d db clk clkb q qb vcc
* data pair: D high pulls qb low (Q high)
XQ1 qb d n1 0 npn13G2 Nx=@NX@
XQ2 q db n1 0 npn13G2 Nx=@NX@
* latch (hold) pair, cross-coupled
XQ3 qb q n2 0 npn13G2 Nx=@NX@
XQ4 q qb n2 0 npn13G2 Nx=@NX@
* clock (lower) pair
XQ5 n1 clk t 0 npn13G2 Nx=@NX@
XQ6 n2 clkb t 0 npn13G2 Nx=@NX@
* loads: kit poly resistor rppd
XRL1 vcc q 0 rppd w=@RL_W@ l=@RL_L@ b=0
XRL2 vcc qb 0 rppd w=@RL_W@ l=@RL_L@ b=0
Itail t 0 dc @I_LOWER_A@
Ika1 n1 0 dc @I_KEEP_A@
Ika2 n2 0 dc @I_KEEP_A@
.ends cml_latch

VCC vcc 0 dc @VCC_V@
* clock: differential, ideal, edge T_EDGE (0-100 %)
Vclk clk 0 pwl(0 @V_CLK_HI@ @T_HOLD@ @V_CLK_HI@ '@T_HOLD@+@T_EDGE@' @V_CLK_LO@ @T_CLK@ @V_CLK_LO@ '@T_CLK@+@T_EDGE@' @V_CLK_HI@)
Vclkb clkb 0 pwl(0 @V_CLK_LO@ @T_HOLD@ @V_CLK_LO@ '@T_HOLD@+@T_EDGE@' @V_CLK_HI@ @T_CLK@ @V_CLK_HI@ '@T_CLK@+@T_EDGE@' @V_CLK_LO@)
* data: D low until T_DATA, then high; through R_SRC
Vd ds 0 pwl(0 @V_D_LO@ @T_DATA@ @V_D_LO@ '@T_DATA@+@T_D_EDGE@' @V_D_HI@)
Vdb dbs 0 pwl(0 @V_D_HI@ @T_DATA@ @V_D_HI@ '@T_DATA@+@T_D_EDGE@' @V_D_LO@)
Rsd ds d @R_SRC_OHM@
Rsdb dbs db @R_SRC_OHM@
X1 d db clk clkb q qb vcc cml_latch
* fanout: identical latch, clock held high (transparent)
Vfclk fclk 0 dc @V_CLK_HI@
Vfclkb fclkb 0 dc @V_CLK_LO@
X2 q qb fclk fclkb fq fqb vcc cml_latch

* rshunt: 1e12 ohm from every node to ground (1 pA per volt); without it the
* initial operating point at 125 degC can fail in VBIC with self-heating.
.options rshunt=1e12
.tran @T_STEP@ @T_STOP@ 0 @T_MAX@
.meas tran tclk when v(clk)=v(clkb) rise=1 td=@T_MEAS@
.meas tran tq when v(q)=v(qb) rise=1 td=@T_MEAS@
.meas tran tpd param='tq-tclk'
.meas tran swing_hold find par('v(qb)-v(q)') at=@T_SWING@
.meas tran swing_on find par('v(q)-v(qb)') at=@T_ON@
@VCE_MEAS@
