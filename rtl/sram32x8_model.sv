// Real-number model of the sram32x8 macro: its own sequencer driving a timed core.
`timescale 1ns/1fs

module sram32x8_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       we,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    output logic [7:0] dout
);

    // SEQUENCER TIMING
    // Every delay comes in as a plusarg in ns, so one compiled model serves every corner.
    real t_word_rise_ns, t_word_fall_ns;           // clk to clk_word
    real t_write_1_rise_ns, t_write_1_fall_ns;     // clk_word to clk_write_1
    real t_write_2_rise_ns, t_write_2_fall_ns;     // clk_write_1 to we_en, and3 and buffer included
    real t_late_1_rise_ns, t_late_1_fall_ns;
    real t_late_2_rise_ns, t_late_2_fall_ns;
    real t_late_3_rise_ns, t_late_3_fall_ns;
    real t_wl_en_rise_ns, t_wl_en_fall_ns;         // clk_word to wl_en, gates included
    real t_sense_rise_ns, t_sense_fall_ns;         // clk_word to sense_start, gates included
    real t_done_ns;                                // sae to the done flop, beyond t_wl_en_fall_ns

    logic [4:0] a;
    logic [7:0] d;
    logic       wl_en, pre_n, we_en, sense_start, sae, sae_done;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "sram32x8_model: plusarg +%s=<value> missing", name);
        return value;
    endfunction

    initial begin
        t_word_rise_ns    = required("t_word_rise_ns");
        t_word_fall_ns    = required("t_word_fall_ns");
        t_write_1_rise_ns = required("t_write_1_rise_ns");
        t_write_1_fall_ns = required("t_write_1_fall_ns");
        t_write_2_rise_ns = required("t_write_2_rise_ns");
        t_write_2_fall_ns = required("t_write_2_fall_ns");
        t_late_1_rise_ns  = required("t_late_1_rise_ns");
        t_late_1_fall_ns  = required("t_late_1_fall_ns");
        t_late_2_rise_ns  = required("t_late_2_rise_ns");
        t_late_2_fall_ns  = required("t_late_2_fall_ns");
        t_late_3_rise_ns  = required("t_late_3_rise_ns");
        t_late_3_fall_ns  = required("t_late_3_fall_ns");
        t_wl_en_rise_ns   = required("t_wl_en_rise_ns");
        t_wl_en_fall_ns   = required("t_wl_en_fall_ns");
        t_sense_rise_ns   = required("t_sense_rise_ns");
        t_sense_fall_ns   = required("t_sense_fall_ns");
        t_done_ns         = required("t_done_ns");

        control.word_delay.rise_ns    = t_word_rise_ns;
        control.word_delay.fall_ns    = t_word_fall_ns;
        control.write_delay_1.rise_ns = t_write_1_rise_ns;
        control.write_delay_1.fall_ns = t_write_1_fall_ns;
        control.write_delay_2.rise_ns = t_write_2_rise_ns;
        control.write_delay_2.fall_ns = t_write_2_fall_ns;
        control.late_delay_1.rise_ns  = t_late_1_rise_ns;
        control.late_delay_1.fall_ns  = t_late_1_fall_ns;
        control.late_delay_2.rise_ns  = t_late_2_rise_ns;
        control.late_delay_2.fall_ns  = t_late_2_fall_ns;
        control.late_delay_3.rise_ns  = t_late_3_rise_ns;
        control.late_delay_3.fall_ns  = t_late_3_fall_ns;
        control.wl_en_buffer.rise_ns  = t_wl_en_rise_ns;
        control.wl_en_buffer.fall_ns  = t_wl_en_fall_ns;
        control.sense_buffer.rise_ns  = t_sense_rise_ns;
        control.sense_buffer.fall_ns  = t_sense_fall_ns;
        control.we_en_buffer.rise_ns  = 0.0;
        control.we_en_buffer.fall_ns  = 0.0;
    end

    // The flip-flop that ends wl_en in a read is zero-delay RTL, so its clock-to-output time is put on sae.
    always @(sae) sae_done <= #(t_done_ns) sae;

    // SEQUENCER AND CORE
    sram_ctrl control (
        .clk, .rst_n, .en, .we, .addr, .din,
        .sae(sae_done), .a, .d, .wl_en, .pre_n, .we_en, .sense_start
    );

    sram32x8_core_model core (
        .rst_n, .a, .d, .wl_en, .pre_n, .we_en, .sense_start, .sae, .dout
    );

endmodule
