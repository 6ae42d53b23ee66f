// irb_bias: bias generator for the HBT CML tails (analog).  VBIAS has no logic
// function; the model drives it to 1 ("bias present") so that connected blocks
// can check that their VBIAS pin is connected.  Supplies are not ports of the model.
`timescale 1ns/10ps
`celldefine
module irb_bias (VBIAS);
	output VBIAS;

	// Function
	buf (VBIAS, 1'b1);

	// Timing: paths only; delays are 0 until characterised (SDF back-annotation expected)
	specify
	endspecify
endmodule
`endcelldefine
