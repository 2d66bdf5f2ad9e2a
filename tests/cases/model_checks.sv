// Short checks of the real-number model: storage, output hold, reset and a split too small to sense, and the times
// at which a write's wordline ends after wl_en and a read's wordline and select end after sae.
`timescale 1ns/1fs

module model_checks;

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    logic [7:0] dout;
    real        sae_up, wordline_down, select_down, wl_en_down;

    sram32x8_model dut (.*);

    always @(posedge dut.core.sae) sae_up = $realtime;
    always @(negedge dut.core.wordline) wordline_down = $realtime;
    always @(negedge dut.core.select) select_down = $realtime;
    always @(negedge dut.wl_en) wl_en_down = $realtime;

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
        // A write's wl_en and wordline fall after clk does, so they are read 2 ns on, beside the next cycle.
        fork
            begin
                #2 $display("write_wordline_after_wl_en_ns = %0.4f", wordline_down - wl_en_down);
                $display("write_wl_en_fall_ns = %0.4f", wl_en_down);
            end
        join_none
        cycle(1, 1, 5'd3, 8'h3C);
        cycle(1, 0, 5'd30, 8'h00);
        expect_dout("read_30", 8'hA5);
        $display("read_wordline_after_sae_ns = %0.4f", wordline_down - sae_up);
        $display("read_select_after_sae_ns = %0.4f", select_down - sae_up);
        $display("read_wl_en_after_wordline_ns = %0.4f", wl_en_down - wordline_down);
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
