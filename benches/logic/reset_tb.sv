// Reset test of sram_ctrl: no output may be unknown once rst_n is asserted.
`timescale 1ns/10ps

module reset_tb #(
    parameter bit ASSERT_RESET = 1      // 0 only in the bench's own tests
);

    // PORTS
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en, we, sae;
    logic [4:0] addr;
    logic [7:0] din;
    logic [4:0] a;
    logic [7:0] d;
    logic       wl_en, pre_n, we_en, sense_start;

    sram_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .we(we), .addr(addr), .din(din), .sae(sae),
        .a(a), .d(d), .wl_en(wl_en), .pre_n(pre_n), .we_en(we_en), .sense_start(sense_start)
    );

    always #5 clk = ~clk;

    // UNKNOWN OUTPUTS
    wire [16:0] outputs = {a, d, wl_en, pre_n, we_en, sense_start};
    logic [16:0] seen;
    int unknowns = 0;

    function automatic void sample();
        for (int index = 0; index < $bits(outputs); index++)
            if ($isunknown(outputs[index])) seen[index] = 1'b1;
    endfunction

    // Both clock phases, away from the edges, for the given number of cycles
    task automatic check(input string phase, input int cycles);
        seen = '0;
        repeat (cycles) begin
            #1 sample();
            #3 sample();
            @(negedge clk);
            #1 sample();
            #3 sample();
            @(posedge clk);
        end
        unknowns += $countones(seen);
        $display("%-32s unknown output bits %b", phase, seen);
    endtask

    task automatic known_inputs();
        en = 1'b0;
        we = 1'b0;
        sae = 1'b0;
        addr = '0;
        din = '0;
    endtask

    task automatic unknown_inputs();
        en = 1'bx;
        we = 1'bx;
        sae = 1'bx;
        addr = 'x;
        din = 'x;
    endtask

    // SEQUENCE
    // The first checks start before the first clock edge, so that only the reset can set the registers.
    initial begin
        known_inputs();
        rst_n = !ASSERT_RESET;
        check("reset, inputs known", 3);

        @(negedge clk) rst_n = 1'b1;
        check("released, inputs idle", 3);

        @(negedge clk) begin
            unknown_inputs();
            rst_n = !ASSERT_RESET;
        end
        check("reset, inputs unknown", 3);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
