// Stand-in for sram_ctrl whose we_en is never driven.
module sram_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       we,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic       sae,
    output logic [4:0] a,
    output logic [7:0] d,
    output logic       wl_en,
    output logic       pre_n,
    output wire        we_en,
    output logic       sense_start
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a <= '0;
            d <= '0;
        end else begin
            a <= addr;
            d <= din;
        end
    end

    assign wl_en = 1'b0;
    assign pre_n = 1'b0;
    assign sense_start = 1'b0;

endmodule
