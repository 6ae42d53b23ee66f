* Bench: divide-by-2 (irb_cml_div2_ka, or two latches in tb_div2_latch.spice)
* -- division, swing, tail current; run over clock periods for the toggle rate.
* Placeholders as in buf.spice; @DUT@ has pins CLK_P CLK_N OUT_P OUT_N VBIAS VCC VSS.
.include @TBLIB@
.include @BIAS@
.include @NETLIST@
.param vcc=@VCC@ sw=0.3 per=@PERIOD@ tr=@TRISE@
VCC VCC 0 {vcc}
* bias: irb_bias, or (bias-fraction sweep) a bench mirror reference
@BIAS_INST@
VCP VCC CP PULSE({sw} 0 {per/2} {tr} {tr} {per/2-tr} {per})
VCN VCC CN PULSE(0 {sw} {per/2} {tr} {tr} {per/2-tr} {per})
XDRVC CP CN CLK_P CLK_N VCC 0 tb_drv
XDUT CLK_P CLK_N OUT_P OUT_N VBIAS VCC 0 @DUT@
XLOAD OUT_P OUT_N LD_P LD_N VCC 0 tb_drv
.control
set filetype=binary
op
@OP_PRINTS@
tran @TSTEP@ @TSTOP@
write out.raw
.endc
