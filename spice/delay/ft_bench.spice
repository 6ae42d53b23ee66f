* fT / small-signal bench: one device, emitter current forced, collector held
* at VCE above the emitter, base AC-driven from 0 V.  h21 = i_c / i_b with the
* collector AC-shorted (Ec follows the emitter, which Ce grounds for AC).
* Placeholders (at-sign KEY at-sign) are filled by iris_entropy.hbt.ft.
Vb b 0 dc 0 ac 1
Ie e 0 dc 1e-3
Ce e 0 1
Ec cx 0 e 0 1
Vce c cx dc @VCE_V@
@DEVICE@
.control
set noaskquit
@PRE_CONTROL@
foreach ie @IE_LIST_A@
  alter ie dc = $ie
  op
  let ic = -i(vce)
  let ib = -i(vb)
  let vbe = v(b) - v(e)
  echo "OP $ie $&ic $&ib $&vbe @OP_ECHO@"
  ac @AC_SPEC@
  let h = -i(vce)/(-i(vb))
  let hr = real(h)
  let hi = imag(h)
  let fr = real(frequency)
  echo "FR $&fr"
  echo "HR $&hr"
  echo "HI $&hi"
  destroy all
end
.endc
