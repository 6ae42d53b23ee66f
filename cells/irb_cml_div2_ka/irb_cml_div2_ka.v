// irb_cml_div2_ka: master-slave CML divide-by-2: OUT toggles once per falling CLK
// (CLK_P - CLK_N going negative: the slave, which drives OUT, is transparent while
// CLK_P < CLK_N).  The silicon powers up in either state; the model starts at 0.  VBIAS: tail bias input.  Supplies are not ports of the model.
`timescale 1ns/1fs
`celldefine
module irb_cml_div2_ka (CLK_P, CLK_N, OUT_P, OUT_N, VBIAS);
	input CLK_P, CLK_N, VBIAS;
	output OUT_P, OUT_N;

	// Function
	// differential CML input -> logic value (x when the two sides are equal or unknown)
	function diff;
		input p, n;
		diff = (p === 1'b1 && n === 1'b0) ? 1'b1 : (p === 1'b0 && n === 1'b1) ? 1'b0 : 1'bx;
	endfunction
	reg q, clk_r;
	initial begin q = 1'b0; clk_r = 1'bx; end
	always @(CLK_P or CLK_N) begin
		if (clk_r === 1'b1 && diff(CLK_P, CLK_N) === 1'b0) q = ~q;   // high to low only
		clk_r = diff(CLK_P, CLK_N);
	end
	buf (OUT_P, q);
	not (OUT_N, q);

	// Timing: the arcs of lib/hbt (on the _P pins; the _N pins' are the same arcs, edges inverted): OUT moves at CLK_P's falling edge
	specify
		(negedge CLK_P => (OUT_P : OUT_N)) = (0.013434:0.014575:0.019332, 0.013379:0.014523:0.019307);
		(negedge CLK_P => (OUT_N : OUT_P)) = (0.013379:0.014523:0.019307, 0.013434:0.014575:0.019332);
		(posedge CLK_N => (OUT_P : OUT_N)) = (0.013434:0.014575:0.019332, 0.013379:0.014523:0.019307);
		(posedge CLK_N => (OUT_N : OUT_P)) = (0.013379:0.014523:0.019307, 0.013434:0.014575:0.019332);
	endspecify
endmodule
`endcelldefine
