// irb_shield_1: shield-mesh continuity checker.
// SOUT = P drives the shield line.  At each rising CLK edge mis <= SIN ^ P; a sampled
// mismatch sets the sticky ERR (open line or short on the return), RST=1 clears it
// (RST dominates).
`timescale 1ns/1fs
`celldefine
`ifndef IRB_UDP_DFF
`define IRB_UDP_DFF
// Rising-edge D flip-flop with notifier (v): X on a timing violation.
primitive irb_udp_dff (q, v, clk, d);
	output q; reg q;
	input v, clk, d;
	table
	// v clk  d : q : q+
	   ?  (01) 0 : ? : 0 ;
	   ?  (01) 1 : ? : 1 ;
	   ?  (0x) ? : ? : x ;
	   ?  (x1) ? : ? : x ;
	   ?  (?0) ? : ? : - ;
	   ?  (1x) ? : ? : - ;
	   ?  ?    * : ? : - ;
	   *  ?    ? : ? : x ;
	endtable
endprimitive
`endif

module irb_shield_1 (ERR, SOUT, CLK, P, RST, SIN);
	output ERR, SOUT;
	input CLK, P, RST, SIN;
	reg notifier;
	wire delayed_CLK, delayed_P, delayed_SIN;

	// Function
	wire mis_d, mis_q;
	buf (SOUT, P);
	xor (mis_d, delayed_SIN, delayed_P);
	irb_udp_dff (mis_q, notifier, delayed_CLK, mis_d);
	reg err_r;
	initial err_r = 1'bx;
	always @(RST or mis_q)
		if (RST === 1'b1) err_r = 1'b0;
		else if (mis_q === 1'b1) err_r = 1'b1;
	buf (ERR, err_r);

	// Timing
	specify
		(P => SOUT) = (0.11939:0.16077:0.22314, 0.12441:0.17063:0.23786);
		(posedge CLK => (ERR : 1'b1)) = (0.34824:0.51038:0.78221, 0.34824:0.51038:0.78221);
		(posedge RST => (ERR : 1'b0)) = (0.09072:0.11513:0.1492, 0.09072:0.11513:0.1492);
		(negedge RST => (ERR : 1'b1)) = (0.11852:0.17007:0.24582, 0.11852:0.17007:0.24582);
		$setuphold (posedge CLK, posedge SIN, 0.175:0.2875:0.47, -0.16:-0.105:-0.07, notifier,,, delayed_CLK, delayed_SIN);
		$setuphold (posedge CLK, negedge SIN, 0.1675:0.26:0.425, -0.1125:-0.075:-0.0475, notifier,,, delayed_CLK, delayed_SIN);
		$setuphold (posedge CLK, posedge P, 0.195:0.3175:0.52, -0.205:-0.135:-0.09, notifier,,, delayed_CLK, delayed_P);
		$setuphold (posedge CLK, negedge P, 0.195:0.3:0.4875, -0.13:-0.0875:-0.055, notifier,,, delayed_CLK, delayed_P);
		$width (posedge CLK, 0.09:0.135:0.2175, 0, notifier);
		$width (negedge CLK, 0.1625:0.2675:0.435, 0, notifier);
	endspecify
endmodule
`endcelldefine
