// mash11 ratio statistics and accumulated error
`timescale 1ns / 1ps

module tb_mash11;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [19:0]        n_word = 20'h80000;
    logic               fixed = 1'b0;
    logic [3:0]         ratio;
    logic signed [17:0] q_acc;

    always #5 clk = ~clk;

    mash11 dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .n_word (n_word),
        .fixed  (fixed),
        .ratio  (ratio),
        .q_acc  (q_acc)
    );

    int failures = 0;
    int history [$];

    // Ratio must only move on the falling edge
    logic [3:0] ratio_before_rise;
    int         rising_edge_moves = 0;

    always @(posedge clk) begin
        ratio_before_rise = ratio;
        #1;
        if (ratio !== ratio_before_rise)
            rising_edge_moves++;
    end

    task automatic run_case(input string name, input logic [19:0] word, input int cycles,
                            input real mean_tolerance, input int min_ratio, input int max_ratio,
                            input bit check_period);
        longint  sum_ratio;
        longint  running;
        int      low;
        int      high;
        int      q_mismatches;
        int      q_peak;
        int      dither_bit;
        longint  previous_input;
        int      shortest_period;
        bit      same;
        real     mean;
        real     target;

        rst_n = 1'b0;
        n_word = word;
        repeat (2) @(negedge clk);
        #1;
        rst_n = 1'b1;

        sum_ratio       = 0;
        running         = 0;
        low             = 99;
        high            = -1;
        q_mismatches    = 0;
        q_peak          = 0;
        previous_input  = 0;
        history.delete();

        for (int i = 0; i < cycles; i++) begin
            // The dither bit that the coming falling edge adds
            @(posedge clk);
            #2;
            dither_bit = dut.dither;
            @(negedge clk);
            #1;
            sum_ratio += ratio;
            if (int'(ratio) < low)
                low = ratio;
            if (int'(ratio) > high)
                high = ratio;
            history.push_back(ratio);

            // Running sum of (ratio - N) in 1/65536 DCO periods, where the ratio follows the
            // dithered N of the edge before
            running         += longint'(ratio) * 65536 - longint'(word[19:16]) * 65536 - previous_input;
            previous_input   = longint'(word[15:0]) + dither_bit;
            if (longint'(q_acc) != running)
                q_mismatches++;
            if (q_acc > q_peak)
                q_peak = q_acc;
            if (-q_acc > q_peak)
                q_peak = -q_acc;
        end

        target = real'(word) / 65536.0;
        mean   = real'(sum_ratio) / cycles;

        // Shortest repeat period of the last 2048 ratios, 0 for none up to 64
        shortest_period = 0;
        if (check_period) begin
            for (int period = 1; period <= 64 && shortest_period == 0; period++) begin
                same = 1'b1;
                for (int i = history.size() - 2048; i < history.size() - period; i++)
                    if (history[i] != history[i + period])
                        same = 1'b0;
                if (same)
                    shortest_period = period;
            end
        end

        if (mean < target - mean_tolerance || mean > target + mean_tolerance
                || low < min_ratio || high > max_ratio || q_mismatches != 0
                || q_peak >= 2 * 65536 || shortest_period != 0) begin
            $display("FAIL %s: mean %f (target %f), ratios %0d to %0d, %0d q_acc mismatches, peak |q_acc| %0d, period %0d",
                     name, mean, target, low, high, q_mismatches, q_peak, shortest_period);
            failures++;
        end else begin
            $display("ok   %s: mean %f, ratios %0d to %0d, peak |q_acc| %f",
                     name, mean, low, high, q_peak / 65536.0);
        end
    endtask

    initial begin
        // N = 8.0 runs undithered at ratio 8
        run_case("N = 8.0", 20'h80000, 4096, 0.0, 8, 8, 1'b0);
        // 0.01 is 655.36 LSB of the fraction
        run_case("N = 7.5", 20'h78000, 4096, 0.01, 4, 9, 1'b1);
        run_case("N = 5.0", 20'h50000, 4096, 0.0, 4, 9, 1'b0);
        run_case("N = 7.99", 20'h7FD71, 4096, 0.01, 4, 9, 1'b1);
        run_case("N = 5.001", 20'h50042, 4096, 0.01, 4, 9, 1'b1);

        // Band search holds the ratio at 8 whatever N is
        n_word = 20'h50042;
        fixed  = 1'b1;
        repeat (3) @(posedge clk);
        for (int i = 0; i < 64; i++) begin
            @(posedge clk);
            if (ratio != 4'd8) begin
                $display("FAIL fixed: ratio %0d", ratio);
                failures++;
                break;
            end
        end
        fixed = 1'b0;

        // An integer N written after a fraction runs at its own ratio once the search has held
        // the modulator at 8
        n_word = 20'h78000;
        repeat (64) @(posedge clk);
        n_word = 20'h50000;
        fixed  = 1'b1;
        repeat (8) @(posedge clk);
        fixed = 1'b0;
        repeat (3) @(posedge clk);
        for (int i = 0; i < 256; i++) begin
            @(posedge clk);
            if (ratio != 4'd5) begin
                $display("FAIL N = 5.0 after 7.5 and a search: ratio %0d", ratio);
                failures++;
                break;
            end
        end

        if (rising_edge_moves != 0) begin
            $display("FAIL ratio moved on %0d rising edges", rising_edge_moves);
            failures++;
        end

        if (failures != 0)
            $fatal(1, "FAIL tb_mash11: %0d failures", failures);
        $display("PASS tb_mash11");
        $finish;
    end

endmodule
