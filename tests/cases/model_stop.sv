// The model's read ends its wordline and select at sae, a write at wl_en: a write to address 30, then its read,
// with the times of the core's sae, wordline, select and the controller's wl_en printed for each access.
`timescale 1ns/1fs

module model_stop;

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

    task automatic cycle(input logic write, input logic [7:0] data);
        en = 1'b1;
        we = write;
        addr = 5'd30;
        din = data;
        #5 clk = 1'b1;
        #5 clk = 1'b0;
    endtask

    initial begin
        #3 rst_n = 1'b1;
        #2;
        cycle(1, 8'hA5);
        $display("write_wordline_after_wl_en_ns = %0.4f", wordline_down - wl_en_down);
        cycle(0, 8'h00);
        $display("read_wordline_after_sae_ns = %0.4f", wordline_down - sae_up);
        $display("read_select_after_sae_ns = %0.4f", select_down - sae_up);
        $display("read_wl_en_after_wordline_ns = %0.4f", wl_en_down - wordline_down);
        $finish;
    end

endmodule
