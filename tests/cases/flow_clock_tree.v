module sram_ctrl (clk, sae);
 input clk;
 input sae;
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_2 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \en_q$_DFF_PN0_ (.RESET_B(net1),
    .D(net2),
    .Q(en_q),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \we_q$_DFF_PN0_ (.RESET_B(net1),
    .D(net3),
    .Q(we_q),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dlygate4sd3_1 word_delay (.A(clknet_1_0__leaf_clk),
    .X(clk_word));
 sg13g2_dlygate4sd3_1 late_delay_1 (.A(clknet_1_1__leaf_clk),
    .X(clk_late_1));
 sg13g2_nand2_2 _6_ (.Y(_1_),
    .A(en_q),
    .B(clk_word));
endmodule
