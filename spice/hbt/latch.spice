* Bench: irb_cml_latch / irb_cml_latch_ka -- swing, tail current, CLK->Q delay.
* D toggles once per clock period, in the middle of the hold phase (CLK low),
* so Q changes on every rising CLK edge: CLK->Q rising and falling.
* Placeholders as in buf.spice; @DUT@ is the latch subcircuit.
.include @TBLIB@
.include @BIAS@
.include @NETLIST@
.param vcc=@VCC@ sw=0.3 per=@PERIOD@ tr=@TRISE@
VCC VCC 0 {vcc}
* bias: irb_bias, or (bias-fraction sweep) a bench mirror reference
@BIAS_INST@
* clock: rises at per/2 + k*per
VCP VCC CP PULSE({sw} 0 {per/2} {tr} {tr} {per/2-tr} {per})
VCN VCC CN PULSE(0 {sw} {per/2} {tr} {tr} {per/2-tr} {per})
* data: changes at per/4 + k*per (clock low), period 2*per
VDP VCC DP PULSE({sw} 0 {per/4} {tr} {tr} {per-tr} {2*per})
VDN VCC DN PULSE(0 {sw} {per/4} {tr} {tr} {per-tr} {2*per})
XDRVC CP CN CLK_P CLK_N VCC 0 tb_drv
XDRVD DP DN D_P D_N VCC 0 tb_drv
XDUT D_P D_N CLK_P CLK_N Q_P Q_N VBIAS VCC 0 @DUT@
* fan-out of one
XLOAD Q_P Q_N LD_P LD_N VCC 0 tb_drv
.control
set filetype=binary
op
@OP_PRINTS@
tran @TSTEP@ @TSTOP@
write out.raw
.endc
