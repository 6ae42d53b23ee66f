* Bench: irb_cml_arb -- races of A against B with given skews.
* @A_PWL@ / @B_PWL@: PWL lists (time value ...) of the single-ended swing
* applied as VCC - v, generated per race (A rises at t0, B at t0 + skew ...).
* Placeholders as in buf.spice.
.include @TBLIB@
.include @BIAS@
.include @NETLIST@
.param vcc=@VCC@ sw=0.3
VCC VCC 0 {vcc}
* bias: irb_bias, or (bias-fraction sweep) a bench mirror reference
@BIAS_INST@
* A_P = VCC - a(t), A_N = VCC - (sw - a(t)); same for B
VAP VCC AP PWL(@A_PWL@)
VAN VCC AN PWL(@A_PWL_N@)
VBP VCC BP PWL(@B_PWL@)
VBN VCC BN PWL(@B_PWL_N@)
XDRVA AP AN A_P A_N VCC 0 tb_drv
XDRVB BP BN B_P B_N VCC 0 tb_drv
XDUT A_P A_N B_P B_N Q_P Q_N VBIAS VCC 0 @DUT@
XLOAD Q_P Q_N LD_P LD_N VCC 0 tb_drv
.control
set filetype=binary
op
@OP_PRINTS@
tran @TSTEP@ @TSTOP@
write out.raw
.endc
