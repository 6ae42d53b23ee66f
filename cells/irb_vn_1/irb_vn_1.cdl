* irb_vn_1: von Neumann corrector over the bit pair (A, B), combinational.
*   V = A xor B (pair valid: the bits differ);  Q = A and not B (the emitted bit, 0 when V=0)
.SUBCKT irb_vn_1 A B Q V VDD VSS
*.PININFO A:I B:I Q:O V:O VDD:B VSS:B
* input inverters
MN0 AB A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 AB A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 BB B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 BB B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* V = !(A.B + AB.BB)  (AOI22)
MN2 V A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 V AB n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n2 BB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 p1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 V AB p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 V BB p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* Q = !(AB + B)  (NOR2)
MN6 Q AB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 Q B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 p2 AB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7 Q B p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
