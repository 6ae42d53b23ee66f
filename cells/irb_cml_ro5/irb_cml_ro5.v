// irb_cml_ro5: five-stage CML ring oscillator with enable (jitter source).
// EN_P > EN_N: OUT oscillates with half period HALF_PERIOD_NS: the extracted ring's at
// hbt_typ 27 C (tests/test_hbt_models.py holds it to ngspice within 10 %).
// EN_P < EN_N: the ring stops and OUT holds.  Supplies are not ports of the model.
`timescale 1ns/1fs
`celldefine
module irb_cml_ro5 (EN_P, EN_N, OUT_P, OUT_N, VBIAS);
	input EN_P, EN_N, VBIAS;
	output OUT_P, OUT_N;
	parameter real HALF_PERIOD_NS = 0.047;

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

	// Timing: none: an oscillator (lib/hbt has no arc)
	specify
	endspecify
endmodule
`endcelldefine
