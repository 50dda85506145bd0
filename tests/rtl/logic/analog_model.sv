// Behavioural DCO, divider, PFD/TDC, bias and regulator for the logic bench
`timescale 1ns / 1fs

module analog_model (
    input  logic        clk,
    input  logic        en_bias,
    input  logic        en_ldo,
    input  logic        fast_start,
    input  logic        en_dco,
    input  logic        comp,
    input  logic        phase,
    input  logic [5:0]  pvt_cap,
    input  logic [1:0]  tdc_coarse,
    input  logic [2:0]  dco_range,
    input  logic [3:0]  band,
    input  logic [7:0]  fine,
    input  logic [3:0]  ratio,
    output logic [27:0] q,
    output logic        sign,
    output logic        div_clk
);

    // DCO tuning law. A higher range, band or fine code is faster, and a higher pvt_cap or a
    // lower tdc_coarse gives a longer TDC step, as the cells are wired.
    localparam real RANGE_STEP  = 1.8 / 7.0;
    localparam real FINE_STEP   = 0.5 / 750.0;

    // TDC cell: 198 ps at coarse 1 and PVT_CAP 32 when tdc_scale is 1
    localparam real CAP_STEP    = 0.009;
    localparam real COARSE_STEP = 0.2;
    localparam real TDC_UNIT_PS = 198.0 * (1.0 + COARSE_STEP) / (1.0 + 32.0 * CAP_STEP);

    // Settling, in ns. The regulator's reference filter sits near 10 kHz, so without fast_start
    // vreg takes tens of microseconds to come up.
    localparam real UPDATE_NS         = 5.0;
    localparam real BIAS_TAU_NS       = 200.0;
    localparam real FAST_REF_TAU_NS   = 100.0;
    localparam real SLOW_REF_TAU_NS   = 16000.0;
    localparam real VREG_TAU_NS       = 200.0;
    localparam real TDC_BIAS_TAU_NS   = 80.0;
    localparam real FRONT_DELAY_NS    = 2.0;
    localparam real SENSE_DELAY_NS    = 0.3;
    localparam real EARLY_NS          = 0.19;
    localparam real LOGIC_NS          = 0.3;
    localparam real HOLD_NS           = 0.15;

    real f_base_ghz = 0.33;
    real band_span  = 1.27;
    real tdc_scale  = 1.0;
    real drift      = 1.0;
    real late_ns    = 3.86;

    // Bias, regulator and TDC starving current
    real bias_level   = 0.0;
    real vref_level   = 0.0;
    real vreg_level   = 0.0;
    real tdc_current  = 0.0;

    function automatic real approach(input real level, input real target, input real tau_ns);
        return level + (target - level) * (1.0 - $exp(-UPDATE_NS / tau_ns));
    endfunction

    always begin
        #(UPDATE_NS);
        bias_level  = approach(bias_level, en_bias ? 1.0 : 0.0, BIAS_TAU_NS);
        vref_level  = approach(vref_level, en_ldo ? bias_level : 0.0,
                               fast_start ? FAST_REF_TAU_NS : SLOW_REF_TAU_NS);
        vreg_level  = approach(vreg_level, en_ldo ? vref_level : 0.0, VREG_TAU_NS);
        tdc_current = approach(tdc_current, bias_level * (1.0 + COARSE_STEP * tdc_coarse),
                               TDC_BIAS_TAU_NS);
    end

    // Frequency and step at given codes, settled
    function automatic real tuning_ghz(input int range_code, input int band_code, input int fine_code);
        return f_base_ghz * (1.0 + RANGE_STEP * range_code) * (band_span ** (band_code / 15.0))
               * (1.0 + FINE_STEP * (fine_code - 128));
    endfunction

    function automatic real settled_step_ps(input int cap_code, input int coarse_code);
        return TDC_UNIT_PS * tdc_scale * (1.0 + CAP_STEP * cap_code) / (1.0 + COARSE_STEP * coarse_code);
    endfunction

    function automatic real step_ps();
        if (tdc_current < 0.05)
            return 0.0;
        return TDC_UNIT_PS * tdc_scale * (1.0 + CAP_STEP * pvt_cap) / tdc_current;
    endfunction

    // DCO with its phase kept as whole cycles plus the time since the last rising edge
    logic dco = 1'b0;
    real  frequency_ghz = 0.0;
    real  last_rise_ns = 0.0;
    int   dco_cycles = 0;
    real  period_ns;

    function automatic real dco_phase(input real at_ns);
        if (frequency_ghz == 0.0)
            return real'(dco_cycles);
        return real'(dco_cycles) + (at_ns - last_rise_ns) * frequency_ghz;
    endfunction

    initial begin
        void'($value$plusargs("f_base_ghz=%f", f_base_ghz));
        void'($value$plusargs("tdc_scale=%f", tdc_scale));
        void'($value$plusargs("band_span=%f", band_span));
        void'($value$plusargs("late_ns=%f", late_ns));
    end

    always begin
        if (en_dco && vreg_level > 0.2 && bias_level > 0.2) begin
            frequency_ghz = tuning_ghz(dco_range, band, fine) * vreg_level * bias_level * drift;
            period_ns     = 1.0 / frequency_ghz;
            last_rise_ns  = $realtime;
            dco_cycles++;
            dco = 1'b1;
            #(period_ns / 2.0);
            dco = 1'b0;
            #(period_ns / 2.0);
        end else begin
            frequency_ghz = 0.0;
            dco = 1'b0;
            #1.0;
        end
    end

    // Divider: loads its ratio at each output edge and counts that many DCO cycles to the next,
    // with an output one DCO cycle wide
    int   divider_count = 1;
    int   ratio_low = 0;
    int   ratio_high = 0;
    logic div_out = 1'b0;

    always @(posedge dco) begin
        if (divider_count <= 1) begin
            if (ratio < 4) ratio_low++;
            if (ratio > 9) ratio_high++;
            divider_count = ratio < 2 ? 2 : ratio;
            div_out = 1'b1;
        end else begin
            divider_count--;
            div_out = 1'b0;
        end
    end

    assign #(0.1) div_clk = div_out;

    // PFD pairing and TDC word
    real ref_rise_ns = 0.0;
    real div_rise_ns = 0.0;
    bit  ref_pending = 1'b0;
    bit  div_pending = 1'b0;
    real interval_ns = 0.0;
    int  pairings = 0;

    initial begin
        q    = '0;
        sign = 1'b0;
    end

    task automatic publish(input real length_ns, input bit reference_first, input real stop_ns);
        int  count;
        real step;

        step = step_ps();
        if (step == 0.0)
            count = 0;
        else if (length_ns * 1000.0 / step >= 28.0)
            count = 28;
        else
            count = $rtoi(length_ns * 1000.0 / step);

        #(stop_ns + FRONT_DELAY_NS + SENSE_DELAY_NS - $realtime);
        q    = count == 0 ? 28'd0 : 28'((64'd1 << count) - 1);
        sign = reference_first;
    endtask

    // The PFD pairs edges at once, and the front end takes a new mode a buffer delay after the
    // edge, once the logic's outputs have settled
    bit mode_comp = 1'b0;

    always @(posedge clk) begin
        real now;
        now = $realtime;
        if (!mode_comp) begin
            if (div_pending) begin
                div_pending = 1'b0;
                interval_ns = div_rise_ns - now;
                pairings++;
                fork publish(now - div_rise_ns, 1'b0, now); join_none
            end else if (!ref_pending) begin
                ref_pending = 1'b1;
                ref_rise_ns = now;
            end
        end

        #(FRONT_DELAY_NS);
        if (comp != mode_comp) begin
            ref_pending = 1'b0;
            div_pending = 1'b0;
            mode_comp   = comp;
        end
    end

    // Compensation mode. The front end measures the high phase on the reference as it comes
    // and the low phase on its own copy delayed by late_ns, and phase selects between them by
    // level, so a change of phase inside a window cuts it short or lets it run on. The line is
    // integrated while start is high with the step of the moment.
    logic ref_early = 1'b0;
    logic ref_late  = 1'b0;

    always @(clk) begin
        ref_early <= #(EARLY_NS) clk;
        ref_late  <= #(late_ns) clk;
    end

    // The logic's controls arrive a clock-to-output delay after its edge
    logic       comp_in;
    logic       phase_in;
    logic [5:0] code_in;
    logic [1:0] coarse_in;

    assign #(LOGIC_NS) comp_in   = comp;
    assign #(LOGIC_NS) phase_in  = phase;
    assign #(LOGIC_NS) code_in   = pvt_cap;
    assign #(LOGIC_NS) coarse_in = tdc_coarse;

    wire line_start = comp_in && (phase_in ? !ref_late : ref_early);
    wire line_stop  = comp_in && (phase_in ? ref_late : !ref_early);

    real line_steps    = 0.0;
    real line_ns       = 0.0;
    real line_step_ps  = 0.0;
    real start_fall_ns = -1.0;
    bit  line_running  = 1'b0;
    int  line_count;

    function automatic real line_step();
        if (tdc_current < 0.05)
            return 0.0;
        return TDC_UNIT_PS * tdc_scale * (1.0 + CAP_STEP * code_in) / tdc_current;
    endfunction

    function automatic void advance_line();
        if (line_running && line_step_ps > 0.0)
            line_steps += ($realtime - line_ns) * 1000.0 / line_step_ps;
        line_ns = $realtime;
    endfunction

    always @(posedge line_start) begin
        line_running = 1'b1;
        line_steps   = 0.0;
        line_ns      = $realtime;
        line_step_ps = line_step();
    end

    always @(negedge line_start) begin
        advance_line();
        line_running  = 1'b0;
        start_fall_ns = $realtime;
    end

    always @(code_in or coarse_in or tdc_current) begin
        advance_line();
        line_step_ps = line_step();
    end

    // The sense flops take the line on stop, which rises on the edge that ends start
    always @(posedge line_stop) begin
        advance_line();
        if (line_running || $realtime - start_fall_ns <= HOLD_NS)
            line_count = line_steps >= 28.0 ? 28 : $rtoi(line_steps);
        else
            line_count = 0;
        fork
            begin
                #(SENSE_DELAY_NS);
                q    = line_count == 0 ? 28'd0 : 28'((64'd1 << line_count) - 1);
                sign = 1'b1;
            end
        join_none
    end

    always @(posedge div_clk) begin
        real now;
        now = $realtime;
        if (!mode_comp) begin
            if (ref_pending) begin
                ref_pending = 1'b0;
                interval_ns = now - ref_rise_ns;
                pairings++;
                fork publish(now - ref_rise_ns, 1'b1, now); join_none
            end else if (!div_pending) begin
                div_pending = 1'b1;
                div_rise_ns = now;
            end
        end
    end

endmodule
