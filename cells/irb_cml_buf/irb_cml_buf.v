// irb_cml_buf: one-level CML buffer, OUT = IN (differential).  VBIAS: tail bias
// input from irb_bias (no logic function).  Supplies are not ports of the model.
`timescale 1ns/1fs
`celldefine
module irb_cml_buf (IN_P, IN_N, OUT_P, OUT_N, VBIAS);
	input IN_P, IN_N, VBIAS;
	output OUT_P, OUT_N;

	// Function
	// differential CML input -> logic value (x when the two sides are equal or unknown)
	function diff;
		input p, n;
		diff = (p === 1'b1 && n === 1'b0) ? 1'b1 : (p === 1'b0 && n === 1'b1) ? 1'b0 : 1'bx;
	endfunction
	wire d = diff(IN_P, IN_N);
	buf (OUT_P, d);
	not (OUT_N, d);

	// Timing: the arcs of lib/hbt (on the _P pins; the _N pins' are the same arcs, edges inverted)
	specify
		(IN_P => OUT_P) = (0.003065:0.003236:0.004195, 0.002994:0.003167:0.004124);
		(IN_P => OUT_N) = (0.002994:0.003167:0.004124, 0.003065:0.003236:0.004195);
		(IN_N => OUT_P) = (0.003065:0.003236:0.004195, 0.002994:0.003167:0.004124);
		(IN_N => OUT_N) = (0.002994:0.003167:0.004124, 0.003065:0.003236:0.004195);
	endspecify
endmodule
`endcelldefine
