// Input registers and access timing of the sram32x8 macro.
module sram_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       we,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic       sae,          // sense enable, sets done once the read's wordline has ended
    output logic [4:0] a,
    output logic [7:0] d,
    output logic       wl_en,
    output logic       pre_n,
    output logic       we_en,
    output logic       sense_start
);

    // INPUT REGISTERS
    logic en_q, we_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_q <= 1'b0;
            we_q <= 1'b0;
            a    <= '0;
            d    <= '0;
        end else begin
            en_q <= en;
            we_q <= we;
            a    <= addr;
            d    <= din;
        end
    end

    // DELAYED CLOCKS
    // Kit delay cells, kept through synthesis. clk_word lets the registered address settle in the
    // predecoder before wl_en, clk_write holds we_en back until the column select has opened but
    // no later than the wordline, since the selected cell discharges its own bitline until the write
    // driver pulls, and clk_late keeps the precharge off until the last wordline of a write has fallen.
    // word_delay must outlast the registers' clock-to-Q, since en_q and we_q meet clk_word in the
    // strobe gates, and sg13g2_dlygate4sd2_1 lost that race by 0.07 ns at the slow corner.
    logic clk_word, clk_write_1, clk_write, clk_late_1, clk_late_2, clk_late;

    (* keep *) sg13g2_dlygate4sd3_1 word_delay   (.X(clk_word),   .A(clk));
    (* keep *) sg13g2_dlygate4sd2_1 write_delay_1 (.X(clk_write_1), .A(clk_word));
    (* keep *) sg13g2_dlygate4sd2_1 write_delay_2 (.X(clk_write),   .A(clk_write_1));
    (* keep *) sg13g2_dlygate4sd3_1 late_delay_1 (.X(clk_late_1), .A(clk));
    (* keep *) sg13g2_dlygate4sd3_1 late_delay_2 (.X(clk_late_2), .A(clk_late_1));
    (* keep *) sg13g2_dlygate4sd3_1 late_delay_3 (.X(clk_late),   .A(clk_late_2));

    // READ DONE
    // Set by sae, cleared while clk_word is low. The delay chain's stop_n ends a read's wordline and column
    // select in the predecoder and col_select as sae rises; done only holds wl_en low for the rest of the cycle.
    logic done;

    always_ff @(posedge sae or negedge clk_word) begin
        if (!clk_word) done <= 1'b0;
        else           done <= 1'b1;
    end

    // ACCESS STROBES
    logic wl_en_raw, sense_raw, we_en_raw;

    assign wl_en_raw   = clk_word & en_q & ~done;
    assign sense_raw   = clk_word & en_q & ~we_q;
    assign we_en_raw   = clk_write & en_q & we_q;
    assign pre_n       = en_q & (clk | clk_late);

    // wl_en and sense_start get equal buffers, so the dummy NAND3 starts the sense delay with the wordline.
    (* keep *) sg13g2_buf_4 wl_en_buffer    (.X(wl_en),       .A(wl_en_raw));
    (* keep *) sg13g2_buf_4 sense_buffer    (.X(sense_start), .A(sense_raw));

    // we_en drives eight write drivers and their wiring, about 125 fF, with a 0.1 ns edge.
    (* keep *) sg13g2_buf_8 we_en_buffer    (.X(we_en),       .A(we_en_raw));

endmodule
