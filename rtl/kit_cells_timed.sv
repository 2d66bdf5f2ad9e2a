// Kit delay cells and buffers of sram_ctrl for the real-number model, with delays set at run time.
`timescale 1ns/1fs

// Each cell takes its rise and fall delay from its rise_ns and fall_ns, which the model sets at time 0
// from the block simulations. The kit's own Verilog models have zero delay. The output starts from the
// input's value at time 0, so that the done flop in sram_ctrl sees clk_word low before the first edge.

`define TIMED_CELL(name) \
module name ( \
    output logic X, \
    input  logic A \
); \
    real rise_ns, fall_ns; \
    initial X <= A; \
    always @(A) X <= #(A === 1'b1 ? rise_ns : fall_ns) A; \
endmodule

`TIMED_CELL(sg13g2_dlygate4sd1_1)
`TIMED_CELL(sg13g2_dlygate4sd2_1)
`TIMED_CELL(sg13g2_dlygate4sd3_1)
`TIMED_CELL(sg13g2_buf_4)
`TIMED_CELL(sg13g2_buf_8)
