// irb_vn_1: von Neumann corrector over the bit pair (A, B), combinational.
// V = A ^ B: the pair differs and a bit is emitted.  Q = A & ~B: the emitted bit
// (equal to A when V=1; 0 when V=0).  Pairs 00 and 11 are discarded (V=0).
`timescale 1ns/1fs
`celldefine
module irb_vn_1 (Q, V, A, B);
	output Q, V;
	input A, B;

	// Function
	wire B_n;
	not (B_n, B);
	and (Q, A, B_n);
	xor (V, A, B);

	// Timing
	specify
		(A => Q) = (0.15085:0.21458:0.30955, 0.12491:0.17194:0.24098);
		(B => Q) = (0.10656:0.14475:0.19972, 0.07676:0.10008:0.12988);
		(A => V) = (0.15277:0.21685:0.31408, 0.1448:0.20053:0.28852);
		(B => V) = (0.14651:0.21303:0.31242, 0.13758:0.19514:0.28577);
	endspecify
endmodule
`endcelldefine
