// irb_glitch_1: supply-glitch sensor with a sticky flag.
// RST=1 clears FLAG and sets the sense node to VSS (the supply at that moment is the
// reference).  After RST falls, a VDD dip of 0.8 V or more or a spike of 0.7 V or more
// lasting 3 ns (100 ps edges) sets FLAG=1 until the next RST (extracted netlist, tt/ss/ff at
// -40/27/125 C; 0.6 V either way at tt 27 C); an excursion of 0.3 V or less does not.
// Valid only for a while after RST: on a quiet supply the silicon sets FLAG by itself after
// microseconds (ff 125 C) to a millisecond (ss -40 C) -- the datasheet's self-trip table;
// re-arm with RST more often.  The model has no such timer.  A supply event has no logic port: the model
// exposes it as the hierarchical event `glitch` (-> irb_glitch_1.glitch) for testbenches.
`timescale 1ns/1fs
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
		(posedge RST => (FLAG : 1'b0)) = (0.30219:0.35728:0.51902, 0.30219:0.35728:0.51902);
	endspecify
	reg notifier;
endmodule
`endcelldefine
