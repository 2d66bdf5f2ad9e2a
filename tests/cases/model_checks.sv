// Short checks of the real-number model: storage, output hold, reset and a split too small to sense.
`timescale 1ns/1fs

module model_checks;

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    logic [7:0] dout;

    sram32x8_model dut (.*);

    task automatic cycle(input logic enable, input logic write, input logic [4:0] address, input logic [7:0] data);
        en = enable;
        we = write;
        addr = address;
        din = data;
        #5 clk = 1'b1;
        #5 clk = 1'b0;
    endtask

    task automatic expect_dout(input string name, input logic [7:0] wanted);
        if (dout === wanted) $display("check %s pass", name);
        else $display("check %s fail: dout %h, expected %h", name, dout, wanted);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #2 expect_dout("reset", 8'h00);
        rst_n = 1'b1;
        #2;
        cycle(1, 1, 5'd30, 8'hA5);
        cycle(1, 1, 5'd3, 8'h3C);
        cycle(1, 0, 5'd30, 8'h00);
        expect_dout("read_30", 8'hA5);
        cycle(1, 0, 5'd3, 8'h00);
        expect_dout("read_3", 8'h3C);
        cycle(1, 1, 5'd30, 8'h0F);
        expect_dout("hold_write", 8'h3C);
        cycle(0, 0, 5'd30, 8'h00);
        expect_dout("hold_idle", 8'h3C);
        cycle(1, 0, 5'd30, 8'h00);
        expect_dout("read_rewritten", 8'h0F);
        #1 rst_n = 1'b0;
        #1 expect_dout("reset_after_read", 8'h00);
        $display("model_split_mv = %0.2f", dut.core.split_mv);
        $display("model_violations = %0d", dut.core.order_violations);
        $finish;
    end

endmodule
