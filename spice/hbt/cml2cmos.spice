* Bench: irb_cml2cmos -- delay, duty cycle and rails of the CMOS output.
* OUT drives 5 fF (about four row-cell gate inputs).  Placeholders as in
* buf.spice, plus @VDD@ (the 1.2 V CMOS rail).
.include @TBLIB@
.include @BIAS@
.include @NETLIST@
.param vcc=@VCC@ vdd=@VDD@ sw=0.3 per=@PERIOD@ tr=5p
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
VSP VCC SP PULSE({sw} 0 {per/4} {tr} {tr} {per/2-tr} {per})
VSN VCC SN PULSE(0 {sw} {per/4} {tr} {tr} {per/2-tr} {per})
XDRV SP SN IN_P IN_N VCC 0 tb_drv
XDUT IN_P IN_N OUT VCC VDD 0 @DUT@
CLOAD OUT 0 5f
.control
set filetype=binary
op
@OP_PRINTS@
tran @TSTEP@ @TSTOP@
write out.raw
.endc
