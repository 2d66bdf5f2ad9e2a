// Self-checking March C- test of the real-number model with 0x55 and 0xAA backgrounds.
`timescale 1ns/1fs

module march;

    localparam real PERIOD_NS = 10.0;

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, we = 1'b0;
    logic [4:0] addr = '0;
    logic [7:0] din = '0;
    logic [7:0] dout;

    sram32x8_model dut (.*);

    localparam int NONE = -1;

    logic [7:0] backgrounds [2] = '{8'h55, 8'hAA};
    int         wrong_reads = 0, moved_outputs = 0, reads = 0;
    logic [7:0] last_read = '0;

    // One access a cycle. Inputs change at the falling edge, and dout is checked just before the next rising edge.
    task automatic access(input logic write, input logic [4:0] address, input logic [7:0] data);
        en = 1'b1;
        we = write;
        addr = address;
        din = write ? data : '0;
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2 - 0.2);
        if (!write) begin
            reads++;
            if (dout !== data) begin
                wrong_reads++;
                $display("march: read of address %0d gave %h, expected %h at %0.1f ns", address, dout, data, $realtime);
            end
            last_read = data;
        end else if (dout !== last_read) begin
            moved_outputs++;
            $display("march: dout moved to %h during a write at %0.1f ns", dout, $realtime);
        end
        #0.2 clk = 1'b0;
    endtask

    // A March element: in address order up or down, read the value expected (0 or 1, else NONE), then write one.
    task automatic element(input logic up, input int read_value, input int write_value, input logic [7:0] zero);
        for (int step = 0; step < 32; step++) begin
            logic [4:0] address;
            address = up ? step[4:0] : 5'(31 - step);
            if (read_value != NONE) access(1'b0, address, read_value == 1 ? ~zero : zero);
            if (write_value != NONE) access(1'b1, address, write_value == 1 ? ~zero : zero);
        end
    endtask

    initial begin
        #3.0 rst_n = 1'b1;
        #2.0;
        foreach (backgrounds[index]) begin
            logic [7:0] zero;
            zero = backgrounds[index];
            element(1'b1, NONE, 0, zero);       // up (w0)
            element(1'b1, 0, 1, zero);          // up (r0, w1)
            element(1'b1, 1, 0, zero);          // up (r1, w0)
            element(1'b0, 0, 1, zero);          // down (r0, w1)
            element(1'b0, 1, 0, zero);          // down (r1, w0)
            element(1'b1, 0, NONE, zero);       // up (r0)
        end
        $display("reads = %0d", reads);
        $display("wrong_reads = %0d", wrong_reads);
        $display("moved_outputs = %0d", moved_outputs);
        $display("order_violations = %0d", dut.core.order_violations);
        $display("failures = %0d", wrong_reads + moved_outputs + dut.core.order_violations);
        $finish;
    end

endmodule
