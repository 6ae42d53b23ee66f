// irb_puf_sw_1: asymmetric straight/cross switch stage of an arbiter PUF.
// S=0 straight: Y0 = !A0, Y1 = !A1.  S=1 cross: Y0 = !A1, Y1 = !A0.
// Straight and cross are distinct routes (not interchangeable), but both outputs go
// through the same stages (transmission-gate mux + one inverter, mirrored layout), so
// the nominal delays are equal and only mismatch decides an arbiter race.
`timescale 1ns/10ps
`celldefine
module irb_puf_sw_1 (Y0, Y1, A0, A1, S);
	output Y0, Y1;
	input A0, A1, S;

	// Function
	wire m0, m1;
	assign m0 = S ? A1 : A0;
	assign m1 = S ? A0 : A1;
	not (Y0, m0);
	not (Y1, m1);

	// Timing
	specify
		(A0 => Y0) = (0.0, 0.0);
		(A1 => Y0) = (0.0, 0.0);
		(S => Y0) = (0.0, 0.0);
		(A0 => Y1) = (0.0, 0.0);
		(A1 => Y1) = (0.0, 0.0);
		(S => Y1) = (0.0, 0.0);
	endspecify
endmodule
`endcelldefine
