// irb_samp_dff_2: rising-edge sampling flip-flop for the jitter entropy source.
// Q takes D at each rising CLK edge.  Regenerative master latch; resolution time
// constant tau is stated in the datasheet (measured by ngspice on the extracted netlist).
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

module irb_samp_dff_2 (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	wire delayed_D, delayed_CLK;

	// Function
	wire int_fwire_IQ;
	irb_udp_dff (int_fwire_IQ, notifier, delayed_CLK, delayed_D);
	buf (Q, int_fwire_IQ);

	// Timing
	specify
		(posedge CLK => (Q : D)) = (0.22757:0.32079:0.4835, 0.22082:0.31453:0.46789);
		$setuphold (posedge CLK, posedge D, -0.005:-0.005:-0.0025, 0.045:0.065:0.11, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0275:0.0475:0.0775, -0.0125:-0.0075:-0.0025, notifier,,, delayed_CLK, delayed_D);
		$width (posedge CLK, 0.12:0.1825:0.2925, 0, notifier);
		$width (negedge CLK, 0.105:0.165:0.265, 0, notifier);
	endspecify
endmodule
`endcelldefine
