* Bench: irb_cml_buf -- swing, tail current, delay, toggle rate.
* Placeholders (filled by iris_entropy.cml.benches): @NETLIST@ DUT netlist
* (ngspice form of the CDL, or an extracted netlist), @DUT@ its subcircuit,
* @BIAS@ irb_bias netlist, @TBLIB@ tb_lib.spice, @VCC@ supply (V),
* @PERIOD@ input period (s), @TSTEP@/@TSTOP@ transient, @OP_PRINTS@ tail-current prints.
.include @TBLIB@
.include @BIAS@
.include @NETLIST@
.param vcc=@VCC@ sw=0.3 per=@PERIOD@ tr=@TRISE@
VCC VCC 0 {vcc}
* bias: irb_bias, or (bias-fraction sweep) a bench mirror reference
@BIAS_INST@
* stimulus: ideal square wave at CML levels, shaped by a CML driver
VSP VCC SP PULSE({sw} 0 {per/4} {tr} {tr} {per/2-tr} {per})
VSN VCC SN PULSE(0 {sw} {per/4} {tr} {tr} {per/2-tr} {per})
XDRV SP SN IN_P IN_N VCC 0 tb_drv
XDUT IN_P IN_N OUT_P OUT_N VBIAS VCC 0 @DUT@
* fan-out of one
XLOAD OUT_P OUT_N LD_P LD_N VCC 0 tb_drv
.control
set filetype=binary
op
@OP_PRINTS@
tran @TSTEP@ @TSTOP@
write out.raw
.endc
