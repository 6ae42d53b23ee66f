// irb_cml_ro5: five-stage CML ring oscillator with enable (jitter source).
// EN_P > EN_N: OUT oscillates with half period HALF_PERIOD_NS (a parameter: the
// oscillation period is not characterised here; set it from simulation).
// EN_P < EN_N: the ring stops and OUT holds.  Supplies are not ports of the model.
`timescale 1ns/10ps
`celldefine
module irb_cml_ro5 (EN_P, EN_N, OUT_P, OUT_N, VBIAS);
	input EN_P, EN_N, VBIAS;
	output OUT_P, OUT_N;
	parameter real HALF_PERIOD_NS = 0.1;

	// Function
	// differential CML input -> logic value (x when the two sides are equal or unknown)
	function diff;
		input p, n;
		diff = (p === 1'b1 && n === 1'b0) ? 1'b1 : (p === 1'b0 && n === 1'b1) ? 1'b0 : 1'bx;
	endfunction
	reg q;
	initial q = 1'b0;
	always begin
		#(HALF_PERIOD_NS);
		if (diff(EN_P, EN_N) === 1'b1) q = ~q;
	end
	buf (OUT_P, q);
	not (OUT_N, q);

	// Timing: paths only; delays are 0 until characterised (SDF back-annotation expected)
	specify
		(EN_P => OUT_P) = (0.0, 0.0);
		(EN_N => OUT_P) = (0.0, 0.0);
		(EN_P => OUT_N) = (0.0, 0.0);
		(EN_N => OUT_N) = (0.0, 0.0);
	endspecify
endmodule
`endcelldefine
