* BENCH-ONLY variant of irb_puf_sw_1 (not a cell): both paths are a
* transmission-gate mux + ONE inverter, so straight and crossed edges see the
* same nominal delay and only mismatch separates them -- the classic arbiter-PUF
* switch.  Same subcircuit name and pins as irb_puf_sw_1 so the PUF bench can
* swap it in (iris_entropy.puf.bench.NetlistSet.symmetric_switch).
* S=0: Y0 = !A0, Y1 = !A1 ;  S=1: Y0 = !A1, Y1 = !A0
.SUBCKT irb_puf_sw_1 A0 A1 S Y0 Y1 VDD VSS
XMN0 SB S VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMP0 SB S VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMN1 A0 SB m0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMP1 A0 S m0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMN2 A1 S m0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMP2 A1 SB m0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMN3 Y0 m0 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMP3 Y0 m0 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMN4 A1 SB m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMP4 A1 S m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMN5 A0 S m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMP5 A0 SB m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMN6 Y1 m1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMP6 Y1 m1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
