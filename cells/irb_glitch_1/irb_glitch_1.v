// irb_glitch_1: supply-glitch sensor with a sticky flag.
// RST=1 samples VDD as the two references and clears FLAG.  After RST falls, a VDD dip or
// spike of 0.5 V or more lasting 1 ns or more (0.6 V at ss -40 C; table in the datasheet)
// sets FLAG=1 until the next RST; an excursion of 0.1 V or less does not.  A supply event
// has no logic port: the model exposes it as the hierarchical event `glitch`
// (-> irb_glitch_1.glitch) for testbenches.
`timescale 1ns/10ps
`celldefine
module irb_glitch_1 (FLAG, RST);
	output FLAG;
	input RST;

	// Function
	event glitch;
	reg flag_r;
	initial flag_r = 1'bx;
	always @(RST) if (RST === 1'b1) flag_r = 1'b0;
	always @(glitch) if (RST !== 1'b1) flag_r = 1'b1;
	buf (FLAG, flag_r);

	// Timing
	specify
		(posedge RST => (FLAG : 1'b0)) = (0.0, 0.0);
		$width (posedge RST, 0.0, 0, notifier);
	endspecify
	reg notifier;
endmodule
`endcelldefine
