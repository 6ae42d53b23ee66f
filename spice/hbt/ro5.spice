* Bench: irb_cml_ro5 -- oscillation, frequency, swing, enable.
* EN (CML level) is low until T_ON, high until T_OFF, then low again.  A
* 20 uA, 5 ps current kick after enabling breaks the symmetry a noiseless
* simulator would otherwise keep.  Placeholders as in buf.spice.
.include @TBLIB@
.include @BIAS@
.include @NETLIST@
.param vcc=@VCC@ sw=0.3 ton=@T_ON@ toff=@T_OFF@
VCC VCC 0 {vcc}
* bias: irb_bias, or (bias-fraction sweep) a bench mirror reference
@BIAS_INST@
* source between VCC and the node: 0.3 V = low
VENP VCC ENP PWL(0 {sw} {ton} {sw} {ton+5p} 0 {toff} 0 {toff+5p} {sw})
VENN VCC ENN PWL(0 0 {ton} 0 {ton+5p} {sw} {toff} {sw} {toff+5p} 0)
XDRVE ENP ENN EN_P EN_N VCC 0 tb_drv
IKICK OUT_P 0 PULSE(0 20u {ton+20p} 1p 1p 5p 1)
XDUT EN_P EN_N OUT_P OUT_N VBIAS VCC 0 @DUT@
XLOAD OUT_P OUT_N LD_P LD_N VCC 0 tb_drv
.control
set filetype=binary
op
@OP_PRINTS@
tran @TSTEP@ @TSTOP@
write out.raw
.endc
