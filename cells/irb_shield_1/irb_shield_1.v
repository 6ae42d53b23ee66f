// irb_shield_1: shield-mesh continuity checker.
// SOUT = P drives the shield line.  At each rising CLK edge mis <= SIN ^ P; a sampled
// mismatch sets the sticky ERR (open line or short on the return), RST=1 clears it
// (RST dominates).
`timescale 1ns/10ps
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
		(P => SOUT) = (0.0, 0.0);
		(posedge CLK => (ERR : 1'b1)) = (0.0, 0.0);
		(posedge RST => (ERR : 1'b0)) = (0.0, 0.0);
		(negedge RST => (ERR : 1'b1)) = (0.0, 0.0);
		$setuphold (posedge CLK, posedge SIN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_SIN);
		$setuphold (posedge CLK, negedge SIN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_SIN);
		$setuphold (posedge CLK, posedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
		$setuphold (posedge CLK, negedge P, 0.0, 0.0, notifier,,, delayed_CLK, delayed_P);
		$width (posedge CLK, 0.0, 0, notifier);
		$width (negedge CLK, 0.0, 0, notifier);
	endspecify
endmodule
`endcelldefine
