// Self-checking bench: caddis_logic closing its loops around the behavioural analog model
`timescale 1ns / 1fs

`ifndef N_WORD
`define N_WORD 20'h78000
`endif

module tb_logic_bench;

    localparam real REFERENCE_NS        = 10.0;
    localparam real REFERENCE_GHZ       = 0.1;
    localparam real LOCK_LIMIT_US       = 20.0;
    localparam real RELOCK_LIMIT_US     = 10.0;
    localparam int  LOR_LIMIT_PERIODS   = 8;
    localparam real STEP_MIN_PS         = 188.0;
    localparam real STEP_MAX_PS         = 206.0;
    localparam real FREQUENCY_LIMIT_PPM = 500.0;
    localparam real WINDOW_NS           = 2000.0;
    localparam real EXCURSION_LIMIT_PCT = 0.5;
    localparam real EXCURSION_NS        = 3000.0;
    localparam real RETURN_WATCH_NS     = 1000.0;

    // Case settings
    string case_name = "unnamed";
    string stop_when = "none";
    string reset_when = "none";
    real   run_us = 30.0;
    real   duty = 0.5;
    real   stop_ns = 1000.0;
    real   reset_ns = 200.0;
    real   drift_pct = 0.0;
    real   drift_us = 0.0;
    real   bypass_ns = 0.0;
    real   outage_drift_pct = 0.0;
    real   outage_step_ns = 0.0;
    real   acquire_drift_pct = 0.0;
    real   write_n = 0.0;
    int    stop_after = 10;
    int    reset_after = 10;
    int    expect_cal_fail = 0;
    int    band_edge = 0;
    int    gear_release = 0;
    int    seed = 1;
    int    outages = 1;
    int    search_range = -1;
    int    search_band = -1;

    real n_target;
    int  seed_state;

    function automatic real random_fraction();
        return real'($unsigned($random(seed_state)) % 1000) / 1000.0;
    endfunction

    // Ports
    logic        clk = 1'b0;
    logic        rst_n;
    logic        bypass = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;

    logic        div_clk;
    logic [27:0] q;
    logic        sign;
    logic [15:0] reg_rdata;
    logic        en_bias, en_ldo, fast_start, en_dco, comp, phase;
    logic [5:0]  pvt_cap;
    logic [1:0]  tdc_coarse;
    logic [2:0]  dco_range;
    logic [3:0]  band;
    logic [7:0]  fine;
    logic [3:0]  ratio;
    logic        cal_fail, lock, lol, lor, sel, force_ref;

    // Cancellation gain 51/N with 8 fractional bits, as software would program it with N
    localparam int KC_WORD = (51 * 256 * 65536 + `N_WORD / 2) / `N_WORD;

    caddis_logic #(.N_WORD(`N_WORD), .KC(KC_WORD), .PRESET(0)) dut (.*);

    analog_model model (
        .clk        (clk),
        .en_bias    (en_bias),
        .en_ldo     (en_ldo),
        .fast_start (fast_start),
        .en_dco     (en_dco),
        .comp       (comp),
        .phase      (phase),
        .pvt_cap    (pvt_cap),
        .tdc_coarse (tdc_coarse),
        .dco_range  (dco_range),
        .band       (band),
        .fine       (fine),
        .ratio      (ratio),
        .q          (q),
        .sign       (sign),
        .div_clk    (div_clk)
    );

    // Reference that can stop after a whole period and return at any phase
    bit  reference_on = 1'b1;
    real last_reference_ns = 0.0;

    always begin
        if (reference_on) begin
            clk = 1'b1;
            last_reference_ns = $realtime;
            #(REFERENCE_NS * duty);
            clk = 1'b0;
            #(REFERENCE_NS * (1.0 - duty));
        end else begin
            wait (reference_on);
        end
    end

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Checks
    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (passed) begin
            $display("check %s: ok (%s)", name, detail);
        end else begin
            failures++;
            $display("check %s: FAIL (%s)", name, detail);
        end
    endtask

    // Supply and lock events
    real supply_good_ns = -1.0;
    real first_lock_ns = -1.0;
    int  lock_drops = 0;
    int  lol_rises = 0;
    int  lor_rises = 0;
    real lor_rise_ns = -1.0;
    bit  sel_seen = 1'b0;

    always @(posedge lock)
        if (rst_n && first_lock_ns < 0.0)
            first_lock_ns = $realtime;

    always @(negedge lock)
        if (rst_n && first_lock_ns >= 0.0)
            lock_drops++;

    always @(posedge lol)
        if (rst_n && first_lock_ns >= 0.0)
            lol_rises++;

    always @(posedge lor)
        if (rst_n) begin
            lor_rises++;
            if (lor_rise_ns < 0.0)
                lor_rise_ns = $realtime;
        end

    real first_sel_ns = -1.0;
    bit  sel_rose_in_bypass = 1'b0;

    always @(posedge sel)
        if (rst_n) begin
            sel_seen = 1'b1;
            if (first_sel_ns < 0.0)
                first_sel_ns = $realtime;
            if (bypass)
                sel_rose_in_bypass = 1'b1;
        end

    // Bias level when the regulator starts
    real bias_at_regulator = -1.0;

    always @(posedge en_ldo)
        if (rst_n && bias_at_regulator < 0.0)
            bias_at_regulator = model.bias_level;

    // Ratio on every rising edge, where the divider may load it
    int ratio_out_of_range = 0;
    int ratio_off_integer = 0;
    int unknown_outputs = 0;
    bit retuning = 1'b0;

    always @(posedge clk)
        if (rst_n) begin
            if ($isunknown({ratio, band, fine, dco_range, pvt_cap, tdc_coarse, en_dco, lock, lor, sel}))
                unknown_outputs++;
            else if (ratio < 4 || ratio > 9)
                ratio_out_of_range++;
            else if (lock && !retuning && n_target == $floor(n_target) && ratio != $rtoi(n_target))
                ratio_off_integer++;
        end

    // Fine code across the gear's release, sampled mid-cycle. The fine code set on an edge holds
    // the integrator and the proportional term of the product registered on the edge before, so
    // with a bumpless release it moves by the change of that term at its plain gain and by one
    // integral increment on each edge after the release. The dither of both codes adds less
    // than two codes.
    int  releases = 0;
    int  release_excess = 0;
    int  release_cycles = 0;
    int  fine_last = 0;
    real plain_history [2];
    real increment_history [2];

    always @(negedge clk)
        if (rst_n) begin
            real allowed;
            if (release_cycles > 0 && release_cycles < 3 && !dut.filter.stepping) begin
                allowed = magnitude(plain_history[0] - plain_history[1]) + magnitude(increment_history[1]) + 2.0;
                if (magnitude(real'(fine) - real'(fine_last)) > allowed)
                    release_excess++;
            end
            release_cycles = release_cycles > 0 ? release_cycles - 1 : 0;
            if (dut.filter.releasing) begin
                releases++;
                release_cycles = 3;
            end
            fine_last = fine;
            plain_history[1] = plain_history[0];
            increment_history[1] = increment_history[0];
            plain_history[0] = real'($signed(dut.filter.proportional_plain)) / 4096.0;
            increment_history[0] = real'($signed(dut.filter.integrator_operand)) / 4096.0;
        end

    // Codes after cal_fail
    real cal_fail_ns = -1.0;
    int  codes_after_fail = 0;

    always @(posedge cal_fail)
        if (rst_n && cal_fail_ns < 0.0)
            cal_fail_ns = $realtime;

    always @(dco_range or band or fine)
        if (rst_n && cal_fail_ns >= 0.0)
            codes_after_fail++;

    // Band tracking steps during the drift
    bit drifting = 1'b0;
    int band_up = 0;
    int band_down = 0;
    logic [3:0] band_last = 4'd0;

    always @(band) begin
        if (drifting) begin
            if (band > band_last) band_up++;
            if (band < band_last) band_down++;
        end
        band_last = band;
    end

    // Phase error seen by the PFD
    real worst_interval_ns = 0.0;
    bit  watch_interval = 1'b0;

    always @(model.pairings)
        if (watch_interval && magnitude(model.interval_ns) > worst_interval_ns)
            worst_interval_ns = magnitude(model.interval_ns);

    // Codes as the search ends, and the DCO moved as acquisition starts
    int range_searched = -1;
    int band_searched = -1;
    bit acquire_drift_done = 1'b0;

    always @(posedge dut.search_done)
        if (rst_n && range_searched < 0) begin
            range_searched = dco_range;
            band_searched = band;
        end

    always @(negedge dut.filter_load)
        if (rst_n && acquire_drift_pct != 0.0 && !acquire_drift_done) begin
            model.drift = 1.0 - acquire_drift_pct / 100.0;
            acquire_drift_done = 1'b1;
        end

    // Output frequency over each reference period just after the first lock
    real excursion_pct = 0.0;
    real excursion_at_ns = 0.0;
    real excursion_phase = -1.0;
    real excursion_edge_ns = 0.0;

    always @(posedge clk) begin
        real phase_now;
        real offset_pct;
        phase_now = model.dco_phase($realtime);
        if (first_lock_ns >= 0.0 && $realtime <= first_lock_ns + EXCURSION_NS && excursion_phase >= 0.0
            && $realtime > excursion_edge_ns) begin
            offset_pct = magnitude((phase_now - excursion_phase) / ($realtime - excursion_edge_ns)
                                   / (n_target * REFERENCE_GHZ) - 1.0) * 100.0;
            if (offset_pct > excursion_pct) begin
                excursion_pct = offset_pct;
                excursion_at_ns = $realtime - first_lock_ns;
            end
        end
        excursion_phase = phase_now;
        excursion_edge_ns = $realtime;
    end

    // Frequency over a window, from the DCO's phase at two reference edges
    task automatic measure_frequency(output real error_ppm, output real worst_ns);
        real start_ns;
        real start_phase;

        @(posedge clk);
        start_ns    = $realtime;
        start_phase = model.dco_phase(start_ns);
        worst_interval_ns = 0.0;
        watch_interval = 1'b1;
        #(WINDOW_NS);
        @(posedge clk);
        watch_interval = 1'b0;
        error_ppm = ((model.dco_phase($realtime) - start_phase) / ($realtime - start_ns)
                     / (n_target * REFERENCE_GHZ) - 1.0) * 1.0e6;
        worst_ns = worst_interval_ns;
    endtask

    // Reference outage
    real outage_start_ns = -1.0;
    real outage_end_ns = -1.0;
    real outage_ns = 0.0;
    bit  outage_before_lock = 1'b0;

    // Lock rising while the reference is away or in the checks after its return, where no
    // relock can come yet because the gear alone lasts 2 us
    bit  watch_pulses = 1'b0;
    int  lock_pulses = 0;
    real first_pulse_ns = -1.0;

    always @(posedge lock)
        if (rst_n && watch_pulses) begin
            lock_pulses++;
            if (first_pulse_ns < 0.0)
                first_pulse_ns = $realtime - outage_start_ns;
        end

    // Codes held while the reference is away
    logic [22:0] held_codes;
    int          held_changes = 0;
    bit          holding = 1'b0;

    string first_change = "none";

    always @(dco_range or band or fine or pvt_cap or tdc_coarse)
        if (holding && {dco_range, band, fine, pvt_cap, tdc_coarse} != held_codes) begin
            if (held_changes == 0)
                first_change = $sformatf("range %0d band %0d fine %0d pvt_cap %0d coarse %0d to %0d %0d %0d %0d %0d at %.1f ns",
                                         held_codes[22:20], held_codes[19:16], held_codes[15:8],
                                         held_codes[7:2], held_codes[1:0], dco_range, band, fine, pvt_cap,
                                         tdc_coarse, $realtime - outage_start_ns);
            held_changes++;
        end

    // Stop after a falling edge, return at a seeded phase
    task automatic stop_reference(input real length_ns);
        @(negedge clk);
        reference_on = 1'b0;
        watch_pulses = 1'b1;
        outage_start_ns = last_reference_ns;
        outage_before_lock = first_lock_ns < 0.0;
        lor_rise_ns = -1.0;
        held_codes = {dco_range, band, fine, pvt_cap, tdc_coarse};
        holding = 1'b1;
        // A supply or temperature move during the holdover shifts the DCO halfway through it
        #(length_ns / 2.0);
        if (outage_drift_pct != 0.0)
            model.drift = 1.0 - outage_drift_pct / 100.0;
        #(length_ns / 2.0 + REFERENCE_NS * random_fraction());
        holding = 1'b0;
        reference_on = 1'b1;
        #0.001;
        outage_end_ns = last_reference_ns;
        outage_ns = outage_end_ns - outage_start_ns - REFERENCE_NS;
        fork
            begin
                #(RETURN_WATCH_NS);
                watch_pulses = 1'b0;
            end
        join_none
    endtask

    // Register port, driven between rising edges
    task automatic write_register(input int address, input int value);
        @(negedge clk);
        reg_addr  = 5'(address);
        reg_wdata = 16'(value);
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    // A new N, with the cancellation gain software writes beside it
    real write_ns = -1.0;
    real write_sel_low_ns = -1.0;
    real write_code_ns = -1.0;
    real write_lock_ns = -1.0;
    real write_sel_high_ns = -1.0;
    int  write_drops = 0;
    real write_error_ppm = 0.0, write_worst_ns = 0.0;
    bit  write_measured = 1'b0;
    int  write_range = 0, write_band = 0;

    always @(negedge sel)
        if (write_ns >= 0.0 && write_sel_low_ns < 0.0)
            write_sel_low_ns = $realtime;

    always @(dco_range or band)
        if (write_ns >= 0.0 && write_code_ns < 0.0)
            write_code_ns = $realtime;

    always @(posedge sel)
        if (write_ns >= 0.0 && write_sel_high_ns < 0.0)
            write_sel_high_ns = $realtime;

    task automatic change_n();
        int word;
        int kc;
        word = $rtoi(write_n * 65536.0 + 0.5);
        kc = (51 * 256 * 65536 + word / 2) / word;
        #(REFERENCE_NS * random_fraction());
        lol_rises = 0;
        retuning = 1'b1;
        write_ns = $realtime;
        write_register(5'h00, word >> 16);
        write_register(5'h01, word & 16'hFFFF);
        write_register(5'h04, kc);
        n_target = write_n;

        // The new lock is the start of the first stretch of 2 us with lock high
        while (write_lock_ns < 0.0) begin
            real candidate_ns;
            bit  broken;
            wait (lock);
            candidate_ns = $realtime;
            broken = 1'b0;
            fork
                begin
                    wait (!lock);
                    broken = 1'b1;
                end
                #(2000.0);
            join_any
            disable fork;
            if (!broken)
                write_lock_ns = candidate_ns;
        end
        retuning = 1'b0;
        write_range = dco_range;
        write_band = band;
        write_drops = lock_drops;
        #1000.0;
        measure_frequency(write_error_ppm, write_worst_ns);
        write_measured = 1'b1;
    endtask

    // Scenario
    bit  trigger_seen = 1'b0;
    int  outages_done = 0;
    real lock_error_ppm = 0.0, lock_worst_ns = 0.0;
    bit  lock_measured = 1'b0;
    real relock_ns = -1.0;
    int  relock_band = 0;
    int  relock_drops = 0;
    real relock_error_ppm = 0.0, relock_worst_ns = 0.0;
    bit  relock_measured = 1'b0;
    real drift_error_ppm = 0.0, drift_worst_ns = 0.0;
    bit  drift_measured = 1'b0;
    real bypass_off_ns = -1.0;
    real bypass_on_ns = -1.0;
    bit  bypass_held = 1'b0;
    bit  bypass_measured = 1'b0;
    real step_at_lock_ps = 0.0;
    int  lock_range = 0, lock_band = 0;
    real run_end_ns;

    task automatic after_lock();
        wait (first_lock_ns >= 0.0);
        step_at_lock_ps = model.settled_step_ps(pvt_cap, tdc_coarse);
        lock_range = dco_range;
        lock_band = band;
        #1000.0;
        measure_frequency(lock_error_ppm, lock_worst_ns);
        lock_measured = 1'b1;

        if (stop_when == "locked") begin
            real worst_relock_ns;
            worst_relock_ns = 0.0;

            // Each outage of a sweep is longer by outage_step_ns than the one before
            for (int i = 0; i < outages; i++) begin
                stop_reference(stop_ns + i * outage_step_ns);
                trigger_seen = 1'b1;
                outages_done = i + 1;

                // Relock is the start of the first stretch of 2 us with lock high and lor low
                relock_ns = -1.0;
                while (relock_ns < 0.0) begin
                    real candidate_ns;
                    bit  broken;
                    wait (lock && !lor);
                    candidate_ns = $realtime;
                    broken = 1'b0;
                    fork
                        begin
                            wait (!lock || lor);
                            broken = 1'b1;
                        end
                        #(2000.0);
                    join_any
                    disable fork;
                    if (!broken)
                        relock_ns = candidate_ns - outage_end_ns;
                end
                if (relock_ns > worst_relock_ns)
                    worst_relock_ns = relock_ns;
            end
            relock_ns = worst_relock_ns;
            relock_band = band;
            relock_drops = lock_drops;
            #1000.0;
            measure_frequency(relock_error_ppm, relock_worst_ns);
            relock_measured = 1'b1;
        end

        // Bypass raised between reference edges, held, and released
        if (bypass_ns > 0.0) begin
            real raised_ns;
            #(REFERENCE_NS * random_fraction());
            bypass = 1'b1;
            raised_ns = $realtime;
            fork
                begin
                    wait (!sel);
                    bypass_off_ns = $realtime - raised_ns;
                end
                #(bypass_ns);
            join_any
            disable fork;
            if (bypass_off_ns >= 0.0) begin
                #(raised_ns + bypass_ns - $realtime);
                bypass_held = !sel_rose_in_bypass;
            end
            bypass = 1'b0;
            raised_ns = $realtime;
            fork
                begin
                    wait (sel);
                    bypass_on_ns = $realtime - raised_ns;
                end
                #(1000.0);
            join_any
            disable fork;
            bypass_measured = 1'b1;
        end

        if (write_n != 0.0)
            change_n();

        if (drift_pct != 0.0) begin
            real drift_start_ns;
            drift_start_ns = $realtime;
            drifting = 1'b1;
            while ($realtime < drift_start_ns + drift_us * 1000.0) begin
                #10.0;
                model.drift = 1.0 - drift_pct / 100.0 * ($realtime - drift_start_ns) / (drift_us * 1000.0);
            end
            model.drift = 1.0 - drift_pct / 100.0;
            #1000.0;
            drifting = 1'b0;
            measure_frequency(drift_error_ppm, drift_worst_ns);
            drift_measured = 1'b1;
        end
    endtask

    task automatic before_lock();
        // A short gear releases while the loop still moves, where a step would show
        if (gear_release != 0) begin
            repeat (8) @(posedge clk);
            write_register(7, gear_release);
        end
        if (stop_when == "cal") begin
            wait (comp);
            repeat (stop_after) @(posedge clk);
            trigger_seen = comp;
            stop_reference(stop_ns);
        end else if (stop_when == "range_trial") begin
            // Every range trial runs at band 8 from range 4, so the first range code other than
            // 4 after calibration starts the second range trial
            wait (comp);
            wait (!comp);
            fork
                begin
                    wait (dco_range != 3'd4);
                    trigger_seen = 1'b1;
                end
                #(10000.0);
            join_any
            disable fork;
            if (trigger_seen) begin
                repeat (stop_after) @(posedge clk);
                trigger_seen = first_lock_ns < 0.0 && dut.search_busy;
                stop_reference(stop_ns);
            end
        end else if (stop_when == "band_trial") begin
            // The first band code other than 8 after calibration is a band trial, since the range
            // trials all run at band 8
            wait (comp);
            wait (!comp);
            fork
                begin
                    wait (band != 4'd8);
                    trigger_seen = 1'b1;
                end
                #(10000.0);
            join_any
            disable fork;
            if (trigger_seen) begin
                repeat (stop_after) @(posedge clk);
                trigger_seen = first_lock_ns < 0.0;
                stop_reference(stop_ns);
            end
        end

        if (reset_when == "cal") begin
            wait (comp);
            repeat (reset_after) @(posedge clk);
            trigger_seen = comp;
            @(negedge clk);
            rst_n = 1'b0;
            #(reset_ns);
            check("reset_holds_outputs", !en_bias && !en_ldo && !en_dco && !lock && !sel && !comp,
                  $sformatf("en_bias %b en_ldo %b en_dco %b lock %b sel %b comp %b in reset",
                            en_bias, en_ldo, en_dco, lock, sel, comp));
            rst_n = 1'b1;
            supply_good_ns = $realtime;
            bias_at_regulator = -1.0;
            first_lock_ns = -1.0;
            first_sel_ns = -1.0;
            sel_seen = 1'b0;
            lock_drops = 0;
        end
    endtask

    // Checks after the run
    task automatic judge();
        real   deadline_us;
        real   lock_us;
        string detail;

        if (expect_cal_fail != 0) begin
            check("cal_fail_raised", cal_fail === 1'b1, $sformatf("cal_fail %b", cal_fail));
            check("no_lock", first_lock_ns < 0.0, "lock never asserted");
            check("reference_at_output", !sel_seen && sel === 1'b0, $sformatf("sel seen high %0d", sel_seen));
            check("sequence_stops", codes_after_fail == 0,
                  $sformatf("%0d code changes after cal_fail", codes_after_fail));
            return;
        end

        deadline_us = LOCK_LIMIT_US + (outage_before_lock ? outage_ns / 1000.0 : 0.0);
        lock_us = first_lock_ns < 0.0 ? -1.0 : (first_lock_ns - supply_good_ns) / 1000.0;
        if (first_lock_ns < 0.0)
            detail = $sformatf("no lock, limit %.2f us", deadline_us);
        else
            detail = $sformatf("lock %.2f us after supply_good, limit %.2f us", lock_us, deadline_us);
        check("lock_time", first_lock_ns >= 0.0 && lock_us <= deadline_us, detail);
        check("regulator_after_bias", bias_at_regulator >= 0.95,
              $sformatf("bias at %.3f of its final level when en_ldo rose", bias_at_regulator));
        check("cal_fail_low", cal_fail === 1'b0, $sformatf("cal_fail %b", cal_fail));
        if (first_lock_ns < 0.0)
            step_at_lock_ps = model.settled_step_ps(pvt_cap, tdc_coarse);
        detail = $sformatf("%.1f ps at pvt_cap %0d tdc_coarse %0d", step_at_lock_ps, pvt_cap, tdc_coarse);
        if (first_lock_ns < 0.0)
            detail = {detail, ", at the end with no lock"};
        check("tdc_step", step_at_lock_ps >= STEP_MIN_PS && step_at_lock_ps <= STEP_MAX_PS, detail);
        check("frequency_at_lock", lock_measured && magnitude(lock_error_ppm) <= FREQUENCY_LIMIT_PPM,
              $sformatf("%.0f ppm, worst PFD interval %.2f ns, range %0d band %0d",
                        lock_error_ppm, lock_worst_ns, lock_range, lock_band));
        check("sel_on_dco", sel_seen && first_sel_ns >= first_lock_ns && first_lock_ns >= 0.0,
              $sformatf("sel first high %.2f us after supply_good", (first_sel_ns - supply_good_ns) / 1000.0));
        check("ratio_range", ratio_out_of_range == 0 && model.ratio_low == 0 && model.ratio_high == 0,
              $sformatf("%0d cycles outside 4 to 9", ratio_out_of_range));
        check("outputs_known", unknown_outputs == 0, $sformatf("%0d cycles", unknown_outputs));
        if (search_range >= 0 || search_band >= 0)
            check("search_result", (search_range < 0 || range_searched == search_range)
                                   && (search_band < 0 || band_searched == search_band),
                  $sformatf("range %0d band %0d at the end of the search, expected range %0d band %0d",
                            range_searched, band_searched, search_range, search_band));
        check("frequency_excursion", first_lock_ns >= 0.0 && excursion_pct <= EXCURSION_LIMIT_PCT,
              $sformatf("%.3f%% at %.0f ns after lock, limit %.1f%%", excursion_pct, excursion_at_ns,
                        EXCURSION_LIMIT_PCT));
        if (n_target == $floor(n_target))
            check("integer_ratio", ratio_off_integer == 0,
                  $sformatf("%0d cycles in lock at a ratio other than %0d", ratio_off_integer, $rtoi(n_target)));

        if (write_n != 0.0) begin
            real write_lock_us;
            write_lock_us = write_lock_ns < 0.0 ? -1.0 : (write_lock_ns - write_ns) / 1000.0;
            if (write_sel_low_ns < 0.0)
                detail = "sel stayed high";
            else if (write_code_ns < 0.0)
                detail = "no range or band change";
            else
                detail = $sformatf("sel low %.1f ns before the first range or band change",
                                   write_code_ns - write_sel_low_ns);
            check("reference_before_search", write_sel_low_ns >= 0.0 && write_code_ns >= 0.0
                  && write_code_ns - write_sel_low_ns >= 2.0 * REFERENCE_NS, detail);
            if (write_lock_ns < 0.0)
                detail = $sformatf("no lock, limit %.2f us", LOCK_LIMIT_US);
            else
                detail = $sformatf("lock %.2f us after the write, range %0d band %0d, limit %.2f us",
                                   write_lock_us, write_range, write_band, LOCK_LIMIT_US);
            check("lock_after_write", write_lock_ns >= 0.0 && write_lock_us <= LOCK_LIMIT_US, detail);
            check("sel_after_new_lock", write_lock_ns >= 0.0 && write_sel_high_ns >= write_lock_ns,
                  $sformatf("sel back on the DCO %.2f us after the write",
                            write_sel_high_ns < 0.0 ? -1.0 : (write_sel_high_ns - write_ns) / 1000.0));
            check("frequency_after_write", write_measured && magnitude(write_error_ppm) <= FREQUENCY_LIMIT_PPM,
                  $sformatf("%.0f ppm at N %.5f, worst PFD interval %.2f ns", write_error_ppm, n_target,
                            write_worst_ns));
            check("lock_held_after_write", write_measured && lock_drops == write_drops && lol_rises == 0
                  && lock === 1'b1,
                  $sformatf("%0d lock drops after the new lock, %0d loss-of-lock flags after the write",
                            lock_drops - write_drops, lol_rises));
            check("no_lor", lor_rises == 0, $sformatf("%0d flags", lor_rises));
        end else if (stop_when == "none") begin
            check("lock_held", lock_drops == 0 && lol_rises == 0,
                  $sformatf("%0d lock drops, %0d loss-of-lock flags", lock_drops, lol_rises));
            check("no_lor", lor_rises == 0, $sformatf("%0d flags", lor_rises));
        end else begin
            real flag_periods;
            flag_periods = lor_rise_ns < 0.0 ? -1.0 : (lor_rise_ns - outage_start_ns) / REFERENCE_NS;
            check("outage_reached", trigger_seen && outage_end_ns > 0.0
                                    && (stop_when != "locked" || outages_done == outages),
                  $sformatf("reference stopped during %s, %0d of %0d outages", stop_when,
                            stop_when == "locked" ? outages_done : 1, stop_when == "locked" ? outages : 1));
            check("lor_flag", lor_rise_ns >= 0.0 && lor_rise_ns < outage_end_ns
                              && flag_periods <= LOR_LIMIT_PERIODS,
                  $sformatf("%.2f periods after the last edge", flag_periods));
            check("lor_cleared", lor === 1'b0, $sformatf("lor %b at the end", lor));
        end

        if (stop_when == "locked") begin
            if (lock_pulses == 0)
                detail = $sformatf("no lock rise from any stop to 1 us after its return, outages %0d", outages_done);
            else
                detail = $sformatf("%0d lock rises from a stop to 1 us after its return, outages %0d, the first %.1f ns after its last edge",
                                   lock_pulses, outages_done, first_pulse_ns);
            check("no_lock_pulse", lock_pulses == 0, detail);
            check("codes_held", held_changes == 0, $sformatf("%0d changes while the reference was away, first %s", held_changes, first_change));
            if (relock_ns < 0.0)
                detail = "no relock";
            else
                detail = $sformatf("%.2f us after the return", relock_ns / 1000.0);
            check("relock_time", relock_ns >= 0.0 && relock_ns <= RELOCK_LIMIT_US * 1000.0, detail);
            check("lock_held_after_relock", relock_measured && lock_drops == relock_drops && lock === 1'b1,
                  $sformatf("%0d lock drops after the relock", lock_drops - relock_drops));
            if (outage_drift_pct != 0.0)
                check("band_stepped_outside_lock",
                      relock_ns >= 0.0 && (outage_drift_pct > 0.0 ? relock_band > lock_band : relock_band < lock_band),
                      $sformatf("band %0d at the first lock, %0d at the relock", lock_band, relock_band));
            check("frequency_at_relock", relock_measured && magnitude(relock_error_ppm) <= FREQUENCY_LIMIT_PPM,
                  $sformatf("%.0f ppm, worst PFD interval %.2f ns", relock_error_ppm, relock_worst_ns));
        end

        if (drift_pct != 0.0) begin
            int toward;
            int away;
            toward = drift_pct > 0.0 ? band_up : band_down;
            away   = drift_pct > 0.0 ? band_down : band_up;
            check("band_tracking", toward >= 2 && away == 0,
                  $sformatf("%0d band steps with the drift, %0d against it", toward, away));
            check("frequency_after_drift", drift_measured && magnitude(drift_error_ppm) <= FREQUENCY_LIMIT_PPM,
                  $sformatf("%.0f ppm, worst PFD interval %.2f ns", drift_error_ppm, drift_worst_ns));
        end

        if (bypass_ns > 0.0) begin
            if (bypass_off_ns < 0.0)
                detail = "sel stayed high";
            else if (!bypass_held)
                detail = "sel rose again while bypass was high";
            else
                detail = $sformatf("sel low %.1f ns after bypass rose", bypass_off_ns);
            check("bypass_selects_reference", bypass_measured && bypass_off_ns >= 0.0 && bypass_held, detail);
            if (bypass_on_ns < 0.0)
                detail = "sel still low 1 us after bypass fell";
            else
                detail = $sformatf("sel high %.1f ns after bypass fell", bypass_on_ns);
            check("bypass_release", bypass_measured && bypass_on_ns >= 0.0, detail);
        end

        if (reset_when != "none")
            check("reset_in_calibration", trigger_seen, "supply_good dropped with comp high");

        // The target must sit halfway between two band centres of the range that was kept
        if (gear_release != 0)
            check("gear_release_bumpless", releases > 0 && release_excess == 0,
                  $sformatf("%0d releases, %0d fine steps beyond the proportional change", releases,
                            release_excess));

        if (band_edge != 0) begin
            real below, above, target;
            int  edge_band;
            target = n_target * REFERENCE_GHZ;
            edge_band = -1;
            for (int b = 0; b < 15; b++)
                if (model.tuning_ghz(lock_range, b, 128) <= target && model.tuning_ghz(lock_range, b + 1, 128) > target)
                    edge_band = b;
            if (edge_band >= 0) begin
                below = model.tuning_ghz(lock_range, edge_band, 128);
                above = model.tuning_ghz(lock_range, edge_band + 1, 128);
            end
            check("target_on_band_edge",
                  edge_band >= 0 && magnitude(target - (below + above) / 2.0) <= 0.1 * (above - below)
                  && (lock_band == edge_band || lock_band == edge_band + 1),
                  $sformatf("range %0d, bands %0d and %0d, band %0d kept", lock_range, edge_band,
                            edge_band + 1, lock_band));
        end
    endtask

    initial begin
        void'($value$plusargs("case=%s", case_name));
        void'($value$plusargs("stop_when=%s", stop_when));
        void'($value$plusargs("reset_when=%s", reset_when));
        void'($value$plusargs("run_us=%f", run_us));
        void'($value$plusargs("duty=%f", duty));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("reset_ns=%f", reset_ns));
        void'($value$plusargs("drift_pct=%f", drift_pct));
        void'($value$plusargs("drift_us=%f", drift_us));
        void'($value$plusargs("bypass_ns=%f", bypass_ns));
        void'($value$plusargs("outage_drift_pct=%f", outage_drift_pct));
        void'($value$plusargs("write_n=%f", write_n));
        void'($value$plusargs("stop_after=%d", stop_after));
        void'($value$plusargs("reset_after=%d", reset_after));
        void'($value$plusargs("expect_cal_fail=%d", expect_cal_fail));
        void'($value$plusargs("band_edge=%d", band_edge));
        void'($value$plusargs("gear_release=%d", gear_release));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("outages=%d", outages));
        void'($value$plusargs("outage_step_ns=%f", outage_step_ns));
        void'($value$plusargs("acquire_drift_pct=%f", acquire_drift_pct));
        void'($value$plusargs("search_range=%d", search_range));
        void'($value$plusargs("search_band=%d", search_band));
        seed_state = seed;
        n_target = real'(`N_WORD) / 65536.0;

        // supply_good falls from unknown so that every asynchronous reset sees an edge
        #1.0;
        rst_n = 1'b0;
        $display("case %s: N %.5f, f_base %.3f GHz, band span %.2f, tdc_scale %.2f, seed %0d",
                 case_name, n_target, model.f_base_ghz, model.band_span, model.tdc_scale, seed);

        #(100.0 + 10.0 * random_fraction());
        rst_n = 1'b1;
        supply_good_ns = $realtime;
        run_end_ns = $realtime + run_us * 1000.0;

        fork
            before_lock();
            after_lock();
        join_none

        #(run_end_ns - $realtime);
        judge();
        $display("case %s: checks %0d, failures %0d", case_name, checks, failures);
        $finish;
    end

endmodule
