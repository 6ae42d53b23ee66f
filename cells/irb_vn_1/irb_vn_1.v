// irb_vn_1: von Neumann corrector over the bit pair (A, B), combinational.
// V = A ^ B: the pair differs and a bit is emitted.  Q = A & ~B: the emitted bit
// (equal to A when V=1; 0 when V=0).  Pairs 00 and 11 are discarded (V=0).
`timescale 1ns/10ps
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
		(A => Q) = (0.0, 0.0);
		(B => Q) = (0.0, 0.0);
		(A => V) = (0.0, 0.0);
		(B => V) = (0.0, 0.0);
	endspecify
endmodule
`endcelldefine
