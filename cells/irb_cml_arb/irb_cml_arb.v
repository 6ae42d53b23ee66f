// irb_cml_arb: PUF arbiter.  While B is low Q follows A; the rising edge of B
// freezes Q: Q = 1 if A rose before B, 0 if B rose first.  Taking A and B low
// re-arms it.  Supplies are not ports of the model.
`timescale 1ns/1fs
`celldefine
module irb_cml_arb (A_P, A_N, B_P, B_N, Q_P, Q_N, VBIAS);
	input A_P, A_N, B_P, B_N, VBIAS;
	output Q_P, Q_N;

	// Function: a latch with D = A, transparent while B is low
	// differential CML input -> logic value (x when the two sides are equal or unknown)
	function diff;
		input p, n;
		diff = (p === 1'b1 && n === 1'b0) ? 1'b1 : (p === 1'b0 && n === 1'b1) ? 1'b0 : 1'bx;
	endfunction
	reg q;
	initial q = 1'bx;
	always @(A_P or A_N or B_P or B_N)
		if (diff(B_P, B_N) === 1'b0) q = diff(A_P, A_N);
		else if (diff(B_P, B_N) === 1'bx && q !== diff(A_P, A_N)) q = 1'bx;
	buf (Q_P, q);
	not (Q_N, q);

	// Timing: none: an arbiter's output is a decision, not a delay (lib/hbt has no arc)
	specify
	endspecify
endmodule
`endcelldefine
