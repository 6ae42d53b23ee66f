// irb_cml2cmos: CML (VCC domain) to 1.2 V CMOS, inverting: OUT = 0 while IN_P > IN_N
// (the amplifier's X falls while IN_P > IN_N; two inverters keep that sense).
// Supplies are not ports of the model.
`timescale 1ns/1fs
`celldefine
module irb_cml2cmos (IN_P, IN_N, OUT);
	input IN_P, IN_N;
	output OUT;

	// Function
	// differential CML input -> logic value (x when the two sides are equal or unknown)
	function diff;
		input p, n;
		diff = (p === 1'b1 && n === 1'b0) ? 1'b1 : (p === 1'b0 && n === 1'b1) ? 1'b0 : 1'bx;
	endfunction
	not (OUT, diff(IN_P, IN_N));

	// Timing: the arcs of lib/hbt (on the _P pins; the _N pins' are the same arcs, edges inverted) (inverting)
	specify
		(IN_P => OUT) = (0.25738:0.25738:0.32148, 0.23006:0.23006:0.27824);
		(IN_N => OUT) = (0.25738:0.25738:0.32148, 0.23006:0.23006:0.27824);
	endspecify
endmodule
`endcelldefine
