// tdc_cal against a behavioural TDC line with the front end's timing
`timescale 1ns / 1ps

module tb_tdc_cal;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        fall_rst_n;
    logic        start = 1'b0;
    logic        skip_coarse = 1'b0;
    logic        skip_walk = 1'b0;
    logic [1:0]  coarse_init = 2'd1;
    logic [27:0] q = '0;
    logic [27:0] line_word = '0;
    logic [20:0] line_groups;
    logic        sign_word = 1'b1;
    bit          sign = 1'b1;
    logic [5:0]  pvt_cap;
    logic [1:0]  tdc_coarse;
    logic        comp;
    logic        phase;
    logic        busy;
    logic        done;
    logic        cal_fail;

    real step_zero;
    real duty = 0.49;

    always begin
        clk = 1'b1;
        #(10.0 * duty);
        clk = 1'b0;
        #(10.0 * (1.0 - duty));
    end

    assign fall_rst_n = rst_n;

    // The logic's outputs reach the front end a clock-to-output delay after the edge
    localparam real LOGIC_NS = 0.3;

    logic [5:0] launch_code;
    logic [1:0] launch_coarse;
    logic       launch_comp;
    logic       launch_phase;

    tdc_groups taps (.word(line_word), .groups(line_groups));

    tdc_cal dut (
        .*,
        .pvt_cap    (launch_code),
        .tdc_coarse (launch_coarse),
        .comp       (launch_comp),
        .phase      (launch_phase)
    );

    assign #(LOGIC_NS) pvt_cap    = launch_code;
    assign #(LOGIC_NS) tdc_coarse = launch_coarse;
    assign #(LOGIC_NS) comp       = launch_comp;
    assign #(LOGIC_NS) phase      = launch_phase;

    // Word register of caddis_logic, counted in groups after the flops rather than before. The
    // sign alternates here, so the trim must undo the complement that a negative sign brings.
    always @(posedge clk) begin
        sign      <= !sign;
        line_word <= sign ? q : ~q;
        sign_word <= sign;
    end

    // Line model. A higher coarse code gives a shorter step, a higher PVT_CAP a longer one.
    function automatic real step_ns(input int code, input int coarse);
        real factor [4] = '{1.12, 1.0, 0.9, 0.82};
        return step_zero * factor[coarse] * (1.0 + 0.0013 * code);
    endfunction

    function automatic int line_count(input real interval, input int code, input int coarse);
        int count;
        count = $rtoi(interval / step_ns(code, coarse));
        return count > 28 ? 28 : count;
    endfunction

    // Thermometer code with a bubble at its edge, which popcount must ignore
    function automatic logic [27:0] thermometer(input int count);
        logic [27:0] word;
        word = '0;
        for (int i = 0; i < count; i++)
            word[i] = 1'b1;
        if (count >= 2 && count <= 27) begin
            word[count - 2] = 1'b0;
            word[count]     = 1'b1;
        end
        return word;
    endfunction

    // Front end in compensation mode. The high phase is measured on the reference as it comes and
    // the low phase on a copy delayed by LATE_NS, and phase selects between them by level, so a
    // change of phase inside a window cuts it short or lets it run on.
    localparam real EARLY_NS = 0.19;
    localparam real LATE_NS  = 3.86;
    localparam real SENSE_NS = 0.3;
    localparam real HOLD_NS  = 0.15;

    logic ref_early = 1'b0;
    logic ref_late  = 1'b0;

    always @(clk) begin
        ref_early <= #(EARLY_NS) clk;
        ref_late  <= #(LATE_NS) clk;
    end

    wire line_start = comp && (phase ? !ref_late : ref_early);
    wire line_stop  = comp && (phase ? ref_late : !ref_early);

    // Line as a count of steps, integrated while start is high with the code of the moment
    real ramp = 0.0;
    real ramp_ns = 0.0;
    real step_now = 1.0;
    real start_fall_ns = -1.0;
    bit  running = 1'b0;
    int  word_count;
    int  window_moves = 0;

    function automatic void advance();
        if (running)
            ramp += ($realtime - ramp_ns) / step_now;
        ramp_ns = $realtime;
    endfunction

    always @(posedge line_start) begin
        running  = 1'b1;
        ramp     = 0.0;
        ramp_ns  = $realtime;
        step_now = step_ns(pvt_cap, tdc_coarse);
    end

    always @(negedge line_start) begin
        advance();
        running       = 1'b0;
        start_fall_ns = $realtime;
    end

    always @(pvt_cap or tdc_coarse or phase) begin
        if (running)
            window_moves++;
        advance();
        step_now = step_ns(pvt_cap, tdc_coarse);
    end

    // The sense flops take the line on stop, which rises on the edge that ends start
    always @(posedge line_stop) begin
        advance();
        if (running || $realtime - start_fall_ns <= HOLD_NS)
            word_count = ramp >= 28.0 ? 28 : $rtoi(ramp);
        else
            word_count = 0;
        fork
            begin
                #(SENSE_NS);
                q = thermometer(word_count);
            end
        join_none
    end

    // Pace of the code and the coarse trim
    int cycle = 0;
    int code_changes;
    int short_holds;
    int last_code_cycle;
    int coarse_changes;
    int coarse_gap;
    int last_coarse_cycle;
    logic [5:0] last_code;
    logic [1:0] last_coarse;

    always @(posedge clk) begin
        #1;
        cycle++;
        if (pvt_cap != last_code) begin
            if (comp && cycle - last_code_cycle < 2)
                short_holds++;
            code_changes++;
            last_code_cycle = cycle;
            last_code = pvt_cap;
        end
        if (tdc_coarse != last_coarse) begin
            if (coarse_changes > 0 && (coarse_gap == 0 || cycle - last_coarse_cycle < coarse_gap))
                coarse_gap = cycle - last_coarse_cycle;
            coarse_changes++;
            last_coarse_cycle = cycle;
            last_coarse = tdc_coarse;
        end
    end

    int failures = 0;
    int cycles_taken;
    int code_at_comp_fall = -1;

    always @(negedge comp)
        code_at_comp_fall = pvt_cap;

    function automatic int sum_at(input int code, input int coarse);
        return line_count(10.0 * duty, code, coarse) + line_count(10.0 * (1.0 - duty), code, coarse);
    endfunction

    task automatic run(input string name, input real zero_ns, input real duty_cycle);
        step_zero = zero_ns;
        duty      = duty_cycle;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        #1;
        code_changes = 0;
        short_holds = 0;
        coarse_changes = 0;
        coarse_gap = 0;
        window_moves = 0;
        last_code = pvt_cap;
        last_coarse = tdc_coarse;
        last_code_cycle = cycle;
        last_coarse_cycle = cycle;
        cycles_taken = 0;
        while (!done && cycles_taken < 2000) begin
            @(negedge clk);
            cycles_taken++;
        end
        repeat (2) @(posedge clk);
        #1;
        $display("     %s: code %0d, coarse %0d, sum %0d, step %.1f ps, cal_fail %0d, %0d cycles",
                 name, pvt_cap, tdc_coarse, sum_at(pvt_cap, tdc_coarse),
                 1000.0 * step_ns(pvt_cap, tdc_coarse), cal_fail, cycles_taken);
        if (short_holds != 0) begin
            $display("FAIL %s: the code moved after fewer than two cycles %0d times", name, short_holds);
            failures++;
        end
        if (window_moves != 0) begin
            $display("FAIL %s: phase or a trim code moved inside a window %0d times", name, window_moves);
            failures++;
        end
        if (coarse_gap != 0 && coarse_gap < 68) begin
            $display("FAIL %s: coarse steps %0d cycles apart", name, coarse_gap);
            failures++;
        end
    endtask

    task automatic expect_value(input string name, input int actual, input int expected);
        if (actual != expected) begin
            $display("FAIL %s: %0d, expected %0d", name, actual, expected);
            failures++;
        end else begin
            $display("ok   %s: %0d", name, actual);
        end
    endtask

    // The code whose sum is 50, or the nearer of the two either side of 50
    function automatic int best_code(input int coarse);
        int best;
        int distance;
        int best_distance;
        best = 0;
        best_distance = 1000;
        for (int code = 0; code < 64; code++) begin
            distance = sum_at(code, coarse) > 50 ? sum_at(code, coarse) - 50 : 50 - sum_at(code, coarse);
            if (distance < best_distance) begin
                best_distance = distance;
                best = code;
            end
        end
        return best;
    endfunction

    int best;

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // Line near the target at coarse 1: no coarse step
        run("typical", 0.192, 0.49);
        expect_value("typical: coarse", tdc_coarse, 1);
        best = best_code(1);
        if (sum_at(pvt_cap, 1) != sum_at(best, 1)) begin
            $display("FAIL typical: held code %0d sums to %0d, best code %0d to %0d", pvt_cap,
                     sum_at(pvt_cap, 1), best, sum_at(best, 1));
            failures++;
        end
        expect_value("typical: cal_fail", cal_fail, 0);
        expect_value("typical: comp off after the trim", comp, 0);
        expect_value("typical: code as comp falls", code_at_comp_fall, pvt_cap);
        // One coarse measurement after its 64-cycle wait, then two cycles a code and the lag
        if (cycles_taken > 68 + 2 * (32 - best) + 8) begin
            $display("FAIL typical: %0d cycles for %0d codes", cycles_taken, 32 - best);
            failures++;
        end

        // The same line at the other duty cycle holds a code of the same sum
        run("typical, duty 0.51", 0.192, 0.51);
        expect_value("duty 0.51: coarse", tdc_coarse, 1);
        if (sum_at(pvt_cap, 1) < 49 || sum_at(pvt_cap, 1) > 51) begin
            $display("FAIL duty 0.51: sum %0d", sum_at(pvt_cap, 1));
            failures++;
        end

        // Slow line: two coarse steps up, each after a 64-cycle wait
        run("slow", 0.235, 0.49);
        expect_value("slow: coarse", tdc_coarse, 3);
        expect_value("slow: coarse steps", coarse_changes, 2);
        expect_value("slow: cal_fail", cal_fail, 0);
        if (sum_at(pvt_cap, 3) < 49 || sum_at(pvt_cap, 3) > 51) begin
            $display("FAIL slow: sum %0d at the held code", sum_at(pvt_cap, 3));
            failures++;
        end

        // Fast line: coarse 0 and the whole bank still leave the sum above 50
        run("fast beyond the bank", 0.140, 0.49);
        expect_value("fast: coarse", tdc_coarse, 0);
        expect_value("fast: end code", pvt_cap, 63);
        expect_value("fast: cal_fail", cal_fail, 1);

        // Slow line beyond coarse 3 and the bank's bottom
        run("slow beyond the bank", 0.300, 0.49);
        expect_value("too slow: coarse", tdc_coarse, 3);
        expect_value("too slow: end code", pvt_cap, 0);
        expect_value("too slow: cal_fail", cal_fail, 1);

        // Overridden coarse and code skip the whole trim
        skip_coarse = 1'b1;
        skip_walk = 1'b1;
        coarse_init = 2'd2;
        run("both overridden", 0.192, 0.49);
        expect_value("overridden: coarse", tdc_coarse, 2);
        expect_value("overridden: comp", comp, 0);
        if (cycles_taken > 2) begin
            $display("FAIL overridden: %0d cycles", cycles_taken);
            failures++;
        end

        if (failures != 0)
            $fatal(1, "FAIL tb_tdc_cal: %0d failures", failures);
        $display("PASS tb_tdc_cal");
        $finish;
    end

endmodule
