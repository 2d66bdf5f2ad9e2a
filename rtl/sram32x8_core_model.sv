// Real-number core of the sram32x8 model: decode, array, sense path and output latches, driven by the sequencer.
`timescale 1ns/1fs

module sram32x8_core_model (
    input  logic       rst_n,
    input  logic [4:0] a,
    input  logic [7:0] d,
    input  logic       wl_en,
    input  logic       pre_n,
    input  logic       we_en,
    input  logic       sense_start,
    output logic       sae,
    output logic [7:0] dout
);

    localparam real SPLIT_READY_MV = 110.0;        // ss_cold design point of the sense amplifier

    // STAGE DELAYS AND SENSE PARAMETERS
    real t_clk_q_ns;                                  // registered address and data after clk
    real t_pre_gate_rise_ns, t_pre_gate_fall_ns;      // clk or clk_late to the controller's pre_n
    real t_precharge_rise_ns, t_precharge_fall_ns;    // precharge driver
    real t_wordline_rise_ns, t_wordline_fall_ns;      // wl_en to wordline 15
    real t_select_rise_ns, t_select_fall_ns;          // wl_en to the later of cs0 and cs0_n
    real t_wordline_stop_ns, t_select_stop_ns;        // sae to wordline 15 and to the later of cs0 and cs0_n
    real t_sae_rise_ns, t_sae_fall_ns;                // sense_start through the dummy NAND3 and delay chain
    real t_sae_lead_ns;                               // sae at the tail's level (0.25 V) before its 50% point
    real t_dout_rise_ns, t_dout_fall_ns;              // sae to dout
    real i_read_ua;                                   // cell read current, bitline at vdd
    real c_dl_ff;                                     // bitline and data line that the cell discharges

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "sram32x8_core_model: plusarg +%s=<value> missing", name);
        return value;
    endfunction

    initial begin
        t_clk_q_ns          = required("t_clk_q_ns");
        t_pre_gate_rise_ns  = required("t_pre_gate_rise_ns");
        t_pre_gate_fall_ns  = required("t_pre_gate_fall_ns");
        t_precharge_rise_ns = required("t_precharge_rise_ns");
        t_precharge_fall_ns = required("t_precharge_fall_ns");
        t_wordline_rise_ns  = required("t_wordline_rise_ns");
        t_wordline_fall_ns  = required("t_wordline_fall_ns");
        t_select_rise_ns    = required("t_select_rise_ns");
        t_select_fall_ns    = required("t_select_fall_ns");
        t_wordline_stop_ns  = required("t_wordline_stop_ns");
        t_select_stop_ns    = required("t_select_stop_ns");
        t_sae_rise_ns       = required("t_sae_rise_ns");
        t_sae_fall_ns       = required("t_sae_fall_ns");
        t_sae_lead_ns       = required("t_sae_lead_ns");
        t_dout_rise_ns      = required("t_dout_rise_ns");
        t_dout_fall_ns      = required("t_dout_fall_ns");
        i_read_ua           = required("i_read_ua");
        c_dl_ff             = required("c_dl_ff");
        if (i_read_ua <= 0.0 || c_dl_ff <= 0.0)
            $fatal(1, "sram32x8_core_model: i_read_ua and c_dl_ff must be positive");
    end

    // ORDER OF EVENTS
    // Each interval of the architecture's table is taken at its later event. An interval whose later event
    // comes first is held pending and closed, negative, when the other event arrives.
    localparam int PRECHARGE_OFF = 0, ADDRESS_SETTLED = 1, WRITE_DATA_SETTLED = 2, PRECHARGE_ON = 3,
                   SPLIT_READY = 4;
    int  order_violations = 0;
    real smallest_ns [5] = '{1.0e9, 1.0e9, 1.0e9, 1.0e9, 1.0e9};

    function automatic string interval_name(input int interval);
        case (interval)
            PRECHARGE_OFF:      return "precharge_off";
            ADDRESS_SETTLED:    return "address_settled";
            WRITE_DATA_SETTLED: return "write_data_settled";
            PRECHARGE_ON:       return "precharge_on";
            default:            return "split_ready";
        endcase
    endfunction

    function automatic void check(input int interval, input real value_ns);
        if (value_ns < smallest_ns[interval]) smallest_ns[interval] = value_ns;
        if (value_ns <= 0.0) begin
            order_violations++;
            $display("sram32x8_model: %s interval %0.3f ns at %0.3f ns", interval_name(interval), value_ns,
                     $realtime);
        end
    endfunction

    // TIMED NETS
    logic [4:0] address;                           // predecoder and column select inputs
    logic [7:0] data;                              // write driver inputs
    logic       precharge_n, wordline, select;

    always @(a) address <= #(t_clk_q_ns) a;
    always @(d) data <= #(t_clk_q_ns) d;
    always @(pre_n)
        precharge_n <= #(pre_n === 1'b1 ? t_pre_gate_rise_ns + t_precharge_rise_ns
                                        : t_pre_gate_fall_ns + t_precharge_fall_ns) pre_n;
    always @(wl_en) wordline <= #(wl_en === 1'b1 ? t_wordline_rise_ns : t_wordline_fall_ns) wl_en;
    always @(wl_en) select <= #(wl_en === 1'b1 ? t_select_rise_ns : t_select_fall_ns) wl_en;
    always @(sense_start) sae <= #(sense_start === 1'b1 ? t_sae_rise_ns : t_sae_fall_ns) sense_start;

    // The delay chain's stop_n falls with sae and ends a read's wordline and select in the predecoder and the
    // column select, before wl_en falls through the done register.
    always @(posedge sae) begin
        wordline <= #(t_wordline_stop_ns) 1'b0;
        select <= #(t_select_stop_ns) 1'b0;
    end

    // ARRAY
    // The decoder follows the address, so the word is taken when wl_en rises.
    logic [7:0] memory [0:31];
    logic [4:0] word;

    always @(posedge wl_en) word = address;

    always @(we_en or wordline or select or data)
        if (we_en === 1'b1 && wordline === 1'b1 && select === 1'b1) memory[word] = data;

    // SENSE AND OUTPUT
    // The cell discharges the bitline and data line from the later of wordline and select until the sense
    // tail starts to conduct, t_sae_lead_ns before sae's 50% point, as the transistor benches take the split:
    // split_mv = i_read_ua * t_on_ns / c_dl_ff * 1000, since 1 uA over 1 ns into 1 fF is 1 V.
    real t_wordline_up, t_wordline_down, t_select_up, t_select_down;
    real t_on_ns, split_mv;

    always @(posedge wordline) t_wordline_up = $realtime;
    always @(negedge wordline) t_wordline_down = $realtime;
    always @(posedge select) t_select_up = $realtime;
    always @(negedge select) t_select_down = $realtime;

    always @(posedge sae) begin : sense
        logic [7:0] value;
        t_on_ns = (wordline === 1'b1 && select === 1'b1)
                  ? $realtime - t_sae_lead_ns - (t_wordline_up > t_select_up ? t_wordline_up : t_select_up) : 0.0;
        if (t_on_ns < 0.0) t_on_ns = 0.0;
        split_mv = i_read_ua * t_on_ns / c_dl_ff * 1000.0;
        check(SPLIT_READY, t_on_ns - SPLIT_READY_MV / 1000.0 * c_dl_ff / i_read_ua);
        value = split_mv < SPLIT_READY_MV ? 8'bx : memory[word];
        if (rst_n === 1'b1)
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if (value[bit_index] !== dout[bit_index])
                    dout[bit_index] <= #(value[bit_index] === 1'b1 ? t_dout_rise_ns : t_dout_fall_ns) value[bit_index];
    end

    // rst_n is level-sensitive, as in the latch, so a reset held from time 0 clears dout too.
    initial forever begin
        wait (rst_n === 1'b0);
        dout <= '0;
        wait (rst_n === 1'b1);
    end

    // INTERVAL CHECKS
    real t_precharge_up, t_precharge_down, t_address_change, t_data_change, t_wl_en_up, t_we_up, t_open;
    logic open_pending, close_pending, select_pending;

    initial begin
        t_precharge_up = 0.0;
        t_precharge_down = 0.0;
        t_address_change = 0.0;
        t_data_change = 0.0;
        t_wl_en_up = 0.0;
        t_we_up = 0.0;
        t_wordline_up = 0.0;
        t_wordline_down = 0.0;
        t_select_up = 0.0;
        t_select_down = 0.0;
        {open_pending, close_pending, select_pending} = '0;
    end

    // precharge off: precharge_n rises before the first of wordline and select
    always @(posedge wordline or posedge select)
        if (!(wordline === 1'b1 && select === 1'b1)) begin
            t_open = $realtime;
            if (precharge_n === 1'b1) check(PRECHARGE_OFF, t_open - t_precharge_up);
            else open_pending = 1'b1;
        end

    always @(posedge precharge_n) begin
        t_precharge_up = $realtime;
        if (open_pending) check(PRECHARGE_OFF, t_open - t_precharge_up);
        open_pending = 1'b0;
    end

    // precharge on: the last of wordline and select falls before precharge_n
    always @(negedge precharge_n) begin
        t_precharge_down = $realtime;
        if (wordline === 1'b1 || select === 1'b1) close_pending = 1'b1;
        else if (rst_n === 1'b1)
            check(PRECHARGE_ON, t_precharge_down - (t_wordline_down > t_select_down ? t_wordline_down : t_select_down));
    end

    always @(negedge wordline or negedge select)
        if (wordline !== 1'b1 && select !== 1'b1) begin
            if (close_pending) check(PRECHARGE_ON, t_precharge_down - $realtime);
            if (open_pending) check(PRECHARGE_OFF, t_open - $realtime);
            {close_pending, open_pending} = '0;
        end

    // address settled: the predecoder inputs settle before wl_en rises
    always @(address[4:1]) begin
        t_address_change = $realtime;
        if (wl_en === 1'b1 && rst_n === 1'b1) check(ADDRESS_SETTLED, t_wl_en_up - t_address_change);
    end

    always @(posedge wl_en) begin
        t_wl_en_up = $realtime;
        check(ADDRESS_SETTLED, t_wl_en_up - t_address_change);
    end

    // write data settled: data and select settle before we_en rises
    always @(data) begin
        t_data_change = $realtime;
        if (we_en === 1'b1 && rst_n === 1'b1) check(WRITE_DATA_SETTLED, t_we_up - t_data_change);
    end

    always @(posedge we_en) begin
        t_we_up = $realtime;
        if (select === 1'b1)
            check(WRITE_DATA_SETTLED, t_we_up - (t_data_change > t_select_up ? t_data_change : t_select_up));
        else select_pending = 1'b1;
    end

    always @(posedge select) begin
        if (select_pending) check(WRITE_DATA_SETTLED, t_we_up - $realtime);
        select_pending = 1'b0;
    end

    always @(negedge we_en) select_pending = 1'b0;

    final begin
        $display("model_order_violations = %0d", order_violations);
        foreach (smallest_ns[interval])
            if (smallest_ns[interval] < 1.0e9) $display("model_%s_ns = %0.4f", interval_name(interval), smallest_ns[interval]);
    end

endmodule
