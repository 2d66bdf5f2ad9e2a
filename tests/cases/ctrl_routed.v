module sram_ctrl (clk,
    d);
 input clk;
 output [1:0] d;

 wire _0_;
 wire clknet_0_clk;

 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_0_clk));
 sg13g2_inv_1 _1_ (.Y(_0_),
    .A(clknet_0_clk));
 sg13g2_buf_1 output1 (.A(_0_),
    .X(d[1]));
 sg13g2_tielo \d[0]$_tie (.L_LO(d[0]));
 sg13g2_fill_1 FILLER_0_4 ();
endmodule
