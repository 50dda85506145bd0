// tdc_cal against a behavioural TDC line
`timescale 1ns / 1ps

module tb_tdc_cal;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [27:0] q = '0;
    logic [5:0]  pvt_cap;
    logic        comp;
    logic        phase;
    logic        done;
    logic        cal_fail;

    always #5 clk = ~clk;

    tdc_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .q        (q),
        .pvt_cap  (pvt_cap),
        .comp     (comp),
        .phase    (phase),
        .done     (done),
        .cal_fail (cal_fail)
    );

    // Line model
    real step_center;
    real step_slope;
    real high_time;
    real low_time;
    int  seed = 7;

    function automatic real step_ps(input int code);
        return step_center + step_slope * (code - 32);
    endfunction

    function automatic int line_count(input real interval, input int code);
        int count;
        count = $rtoi(interval / step_ps(code));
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

    // State after the last two rising edges
    logic       comp_1 = 1'b0, phase_1 = 1'b0, comp_2 = 1'b0, phase_2 = 1'b0;
    logic [5:0] code_1 = 6'd32, code_2 = 6'd32;
    int         garbage_reads;

    always @(posedge clk) begin
        #1;
        comp_2  = comp_1;
        phase_2 = phase_1;
        code_2  = code_1;
        comp_1  = comp;
        phase_1 = phase;
        code_1  = pvt_cap;
    end

    // The sample of the next rising edge is valid only under the front end's timing rules
    always @(negedge clk) begin
        if (comp_1 && !phase_1 && code_1 == code_2)
            q = thermometer(line_count(high_time, code_1));
        else if (comp_1 && phase_1 && comp_2 && phase_2 && code_1 == code_2)
            q = thermometer(line_count(low_time, code_1));
        else
            q = 28'($random(seed));
    end

    int failures = 0;

    task automatic run_case(input string name, input real center, input real slope,
                            input real high, input real low, input int expected_code,
                            input bit expected_fail, input int expected_steps);
        int cycles;
        int last_change;
        int changes;
        int bad_spacing;
        logic [5:0] previous;

        step_center = center;
        step_slope  = slope;
        high_time   = high;
        low_time    = low;

        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        cycles      = 0;
        last_change = 0;
        changes     = 0;
        bad_spacing = 0;
        previous    = pvt_cap;
        while (!done && cycles < 400) begin
            @(negedge clk);
            cycles++;
            if (pvt_cap != previous && !done) begin
                if (cycles - last_change != 3)
                    bad_spacing++;
                last_change = cycles;
                changes++;
                previous = pvt_cap;
            end
        end

        if (!done || pvt_cap !== 6'(expected_code) || cal_fail !== expected_fail
                || cycles != 3 * expected_steps || bad_spacing != 0 || comp !== 1'b0) begin
            $display("FAIL %s: code %0d fail %0b after %0d cycles (expected %0d %0b after %0d), %0d steps off the 3-cycle spacing",
                     name, pvt_cap, cal_fail, cycles, expected_code, expected_fail,
                     3 * expected_steps, bad_spacing);
            failures++;
        end else begin
            $display("ok   %s: code %0d fail %0b after %0d cycles", name, pvt_cap, cal_fail, cycles);
        end

        repeat (3) @(negedge clk);
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        if (pvt_cap !== 6'd32 || comp !== 1'b0 || done !== 1'b0) begin
            $display("FAIL reset state: code %0d comp %b done %b", pvt_cap, comp, done);
            failures++;
        end

        // Count sums from code 32 on
        // 50% duty, step 183 ps + 2 ps/code: 54 54 52 52 52 50 from code 32 up
        run_case("upward to an exact 50", 183.0, 2.0, 5000.0, 5000.0, 37, 1'b0, 6);
        // 50% duty, step 202 ps + 1 ps/code: 48 48 50 from code 32 down
        run_case("downward to an exact 50", 202.0, 1.0, 5000.0, 5000.0, 30, 1'b0, 3);
        // 49% duty, 8.5 ps/code: 56 56 55 52 49, 49 is nearer
        run_case("across 50, later code nearer", 163.0, 8.5, 4900.0, 5100.0, 36, 1'b0, 5);
        // 49% duty, 8.5 ps/code: 56 56 55 53 51 47, 51 is nearer
        run_case("across 50, earlier code nearer", 162.0, 8.5, 4900.0, 5100.0, 36, 1'b0, 6);
        // 50% duty, 8.5 ps/code: 56 54 52 48, a tie keeps the later code
        run_case("across 50 on a tie", 175.0, 8.5, 5000.0, 5000.0, 35, 1'b0, 4);
        // 51% duty mirrors the 49% case
        run_case("across 50 at 51% duty", 163.0, 8.5, 5100.0, 4900.0, 36, 1'b0, 5);
        run_case("step never long enough", 150.0, 0.5, 4900.0, 5100.0, 63, 1'b1, 31);
        run_case("step always too long", 300.0, 0.5, 4900.0, 5100.0, 0, 1'b1, 32);

        if (failures != 0)
            $fatal(1, "FAIL tb_tdc_cal: %0d failures", failures);
        $display("PASS tb_tdc_cal");
        $finish;
    end

endmodule
