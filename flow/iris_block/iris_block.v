// iris_block: a small block that instantiates every iris_entropy row cell once,
// with kit standard cells (synthesised RTL) around them.
//  - irb_tmon_1 ring monitor -> FOUT sampled by irb_samp_dff_1 (jitter sampling)
//  - two samples -> irb_vn_1 von Neumann pair -> 8-bit shift register (kit flops)
//  - irb_puf_sw_1 switch driven from a 2-bit counter, its outputs registered
//  - irb_shield_1 drives a pattern (LFSR bit) out on SOUT and checks SIN
//  - irb_glitch_1 flag, and an irb_samp_dff_2 resynchronising it
module iris_block (
    input  wire       clk,
    input  wire       rst,
    input  wire       en,
    input  wire       sel,
    input  wire       sin,
    output wire       sout,
    output wire       err,
    output wire       flag_q,
    output wire [7:0] rnd,
    output wire [1:0] puf
);
    wire fout, s1, s2, v, q, y0, y1, flag;
    reg  [7:0] sh;
    reg  [3:0] lfsr;
    reg  [1:0] cnt;
    reg  [1:0] pr;
    reg        s1d;

    irb_tmon_1     u_tmon  (.EN(en), .FOUT(fout));
    irb_samp_dff_1 u_samp  (.CLK(clk), .D(fout), .Q(s1));
    irb_vn_1       u_vn    (.A(s1), .B(s1d), .Q(q), .V(v));
    irb_puf_sw_1   u_puf   (.A0(cnt[0]), .A1(cnt[1]), .S(sel), .Y0(y0), .Y1(y1));
    irb_shield_1   u_shld  (.CLK(clk), .P(lfsr[0]), .RST(rst), .SIN(sin), .ERR(err), .SOUT(sout));
    irb_glitch_1   u_glt   (.RST(rst), .FLAG(flag));
    irb_samp_dff_2 u_sync  (.CLK(clk), .D(flag), .Q(s2));

    always @(posedge clk) begin
        if (rst) begin
            sh <= 8'd0; lfsr <= 4'b0001; cnt <= 2'd0; pr <= 2'd0; s1d <= 1'b0;
        end else begin
            s1d  <= s1;
            if (v) sh <= {sh[6:0], q};
            lfsr <= {lfsr[2:0], lfsr[3] ^ lfsr[2]};
            cnt  <= cnt + 2'd1;
            pr   <= {y1, y0};
        end
    end
    assign rnd = sh;
    assign puf = pr;
    assign flag_q = s2;
endmodule
