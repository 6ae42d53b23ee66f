// irb_puf_sw_1: asymmetric straight/cross switch stage of an arbiter PUF.
// S=0 straight: Y0 = !A0, Y1 = !A1.  S=1 cross: Y0 = !A1, Y1 = !A0.
// Straight and cross are distinct routes (not interchangeable), but both outputs go
// through the same stages (transmission-gate mux + one inverter, mirrored layout), so
// the nominal delays are equal and only mismatch decides an arbiter race.
`timescale 1ns/1fs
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
		(A0 => Y0) = (0.0995:0.13365:0.17941, 0.10003:0.13239:0.17737);
		(A1 => Y0) = (0.09776:0.13095:0.17436, 0.10025:0.13287:0.17864);
		(S => Y0) = (0.11808:0.1693:0.24162, 0.11738:0.16408:0.23512);
		(A0 => Y1) = (0.09769:0.13086:0.17421, 0.10039:0.1331:0.17919);
		(A1 => Y1) = (0.09926:0.13321:0.17845, 0.10015:0.13258:0.17766);
		(S => Y1) = (0.11808:0.1693:0.24162, 0.11738:0.16408:0.23512);
	endspecify
endmodule
`endcelldefine
