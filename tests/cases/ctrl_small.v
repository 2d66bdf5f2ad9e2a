module sram_ctrl(clk, d);
  input clk;
  output [1:0] d;
  wire _00_;
  sg13g2_inv_1 _01_ (
    .A(clk),
    .Y(_00_)
  );
  sg13g2_buf_4 \buffer[1] (
    .A(_00_),
    .X(d[1])
  );
  sg13g2_tielo _02_ (
    .L_LO(d[0])
  );
endmodule
