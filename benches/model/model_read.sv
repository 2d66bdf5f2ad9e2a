// Read of address 30 on the real-number model, in the whole-macro read bench's timing.
`timescale 1ns/1fs

module model_read;

    localparam real PERIOD_NS = 10.0;
    localparam real FIRST_EDGE_NS = 10.0;

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    logic [7:0] dout;

    sram32x8_model dut (.*);

    // Inputs change at the falling edge before their cycle, as in the transistor benches.
    task automatic access(input logic write, input logic [4:0] address, input logic [7:0] data);
        en = 1'b1;
        we = write;
        addr = address;
        if (write) din = data;
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
    endtask

    real        t_edge, t_last;
    int         moved;
    logic [7:0] previous;

    initial begin
        #3.0 rst_n = 1'b1;
        #(FIRST_EDGE_NS - 3.0 - PERIOD_NS / 2);
        access(1'b1, 5'd31, 8'h5A);
        access(1'b0, 5'd31, 8'h00);
        access(1'b1, 5'd30, 8'hA5);
        fork
            access(1'b0, 5'd30, 8'h00);
            begin
                // The read of 0xA5 after 0x5A moves every bit, and the access ends with the last of them.
                previous = dout;
                @(posedge clk) t_edge = $realtime;
                moved = 0;
                while (moved < 8 && $realtime < t_edge + PERIOD_NS / 2) begin
                    @(dout or clk);
                    if ($isunknown(dout)) break;
                    moved = $countones(dout ^ previous);
                    t_last = $realtime;
                end
            end
        join
        if (dout === 8'hA5 && moved == 8) begin
            $display("access_ns = %0.4f", t_last - t_edge);
            $display("split_mv = %0.2f", dut.core.split_mv);
            $display("t_on_ns = %0.4f", dut.core.t_on_ns);
        end else
            $display("error: the read of address 30 gave %h, not a5", dout);
        $finish;
    end

endmodule
