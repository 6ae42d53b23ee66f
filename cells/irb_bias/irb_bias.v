// irb_bias: bias generator for the HBT CML tails (analog).  VBIAS has no logic
// function; the model drives it to 1 ("bias present") so that connected blocks
// can check that their VBIAS pin is connected.  Supplies are not ports of the model.
`timescale 1ns/1fs
`celldefine
module irb_bias (VBIAS);
	output VBIAS;

	// Function
	buf (VBIAS, 1'b1);

	// Timing: min:typ:max (ns) from the Liberty corners (python -m iris_entropy.specify_delays)
	specify
	endspecify
endmodule
`endcelldefine
