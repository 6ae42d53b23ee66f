// irb_cml_latch_ka: keep-alive CML D-latch, same function as irb_cml_latch.  VBIAS:
// tail bias input (no logic function).  Supplies are not ports of the model.
`timescale 1ns/1fs
`celldefine
module irb_cml_latch_ka (D_P, D_N, CLK_P, CLK_N, Q_P, Q_N, VBIAS);
	input D_P, D_N, CLK_P, CLK_N, VBIAS;
	output Q_P, Q_N;

	// Function: transparent while CLK_P > CLK_N, holds while CLK_P < CLK_N
	// differential CML input -> logic value (x when the two sides are equal or unknown)
	function diff;
		input p, n;
		diff = (p === 1'b1 && n === 1'b0) ? 1'b1 : (p === 1'b0 && n === 1'b1) ? 1'b0 : 1'bx;
	endfunction
	reg q;
	initial q = 1'bx;
	always @(D_P or D_N or CLK_P or CLK_N)
		if (diff(CLK_P, CLK_N) === 1'b1) q = diff(D_P, D_N);
		else if (diff(CLK_P, CLK_N) === 1'bx && q !== diff(D_P, D_N)) q = 1'bx;
	buf (Q_P, q);
	not (Q_N, q);

	// Timing: the arcs of lib/hbt (on the _P pins; the _N pins' are the same arcs, edges inverted); no D -> Q arc is characterised
	specify
		(posedge CLK_P => (Q_P : D_P)) = (0.008931:0.009807:0.01345, 0.008978:0.009853:0.01349);
		(posedge CLK_P => (Q_N : D_N)) = (0.008978:0.009853:0.01349, 0.008931:0.009807:0.01345);
		(negedge CLK_N => (Q_P : D_P)) = (0.008931:0.009807:0.01345, 0.008978:0.009853:0.01349);
		(negedge CLK_N => (Q_N : D_N)) = (0.008978:0.009853:0.01349, 0.008931:0.009807:0.01345);
	endspecify
endmodule
`endcelldefine
