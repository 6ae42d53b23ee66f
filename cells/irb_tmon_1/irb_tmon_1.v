// irb_tmon_1: over-temperature ring monitor (a frequency cell; one arc: EN rise -> first FOUT edge).
// EN=1: FOUT toggles at f_ring/2 (f_ring of a 7-stage ring; frequency falls as the
// temperature rises, see the datasheet table: a user counts FOUT against a reference
// clock and compares with the stated frequency at the trip temperature).
// EN=0: the ring stops and FOUT holds its last value.
// The model's half-period is the parameter HALF_PERIOD_NS (typical, 27 degC).
`timescale 1ns/1fs
`celldefine
module irb_tmon_1 (FOUT, EN);
	output FOUT;
	input EN;
	parameter real HALF_PERIOD_NS = 0.43;  // ngspice, hand CDL, tt 1.2 V 27 degC: FOUT 1.156 GHz

	// Function
	reg fout_r;
	initial fout_r = 1'b0;
	always begin
		wait (EN === 1'b1);
		#(HALF_PERIOD_NS) if (EN === 1'b1) fout_r = ~fout_r;
	end
	buf (FOUT, fout_r);

	// Timing: EN rising starts the ring; the Liberty's EN->FOUT arc is the first FOUT edge
	specify
		(EN => FOUT) = (0.62327:0.95273:1.5338, 0.61856:0.93203:1.4688);
	endspecify
endmodule
`endcelldefine
