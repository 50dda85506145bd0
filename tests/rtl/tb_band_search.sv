// band_search against a behavioural DCO and divider at ratio 8
`timescale 1ns / 1ps

module tb_band_search;

    logic        clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        hold = 1'b0;
    logic [19:0] n_word = 20'h78000;
    logic        skip_range = 1'b0;
    logic        skip_band = 1'b0;
    logic [2:0]  range_init = 3'd2;
    logic [3:0]  band_init = 4'd6;
    logic [7:0]  edge_gray;
    logic [2:0]  dco_range;
    logic [3:0]  band;
    logic        busy;
    logic        done;

    always #5 clk = ~clk;

    band_search dut (.*);
    edge_counter counter (.clk(div_clk), .rst_n(rst_n), .gray(edge_gray));

    // DCO model in GHz: each range code scales the ring, each band adds a step
    real base_ghz = 0.4;
    real range_gain = 0.25;
    real band_ghz = 0.028;

    function automatic real dco_ghz(input int range_code, input int band_code);
        return base_ghz * (1.0 + range_gain * range_code) + band_ghz * band_code;
    endfunction

    always begin
        if ((^{dco_range, band}) === 1'bx)
            #1;
        else
            #(4.0 / dco_ghz(dco_range, band));
        div_clk = ~div_clk;
    end

    int failures = 0;

    // The band the search should keep: nearest to 8 N at the range it found
    task automatic run(input string name, input real base, input logic [19:0] word, input bit interrupt,
                       input bit searched = 1'b1, input int expected_range = -1);
        real target_ghz;
        real error_ghz;
        real best_error;
        int  cycles;
        base_ghz = base;
        n_word   = word;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < 2000) begin
            @(negedge clk);
            cycles++;
            hold = interrupt && cycles >= 300 && cycles < 330;
        end

        target_ghz = word / 65536.0 * 0.1;
        error_ghz  = dco_ghz(dco_range, band) - target_ghz;
        best_error = 1.0;
        for (int b = 0; b < 16; b++)
            if ((dco_ghz(dco_range, b) - target_ghz) ** 2 < best_error ** 2)
                best_error = dco_ghz(dco_range, b) - target_ghz;
        $display("     %s: range %0d band %0d, %.4f GHz for %.4f, %0d cycles",
                 name, dco_range, band, dco_ghz(dco_range, band), target_ghz, cycles);

        // A count is worth 12.5 MHz and can be off by one, so the band kept may be that much
        // further from the target than the best band
        if (searched && (error_ghz < 0 ? -error_ghz : error_ghz) > (best_error < 0 ? -best_error : best_error) + 0.0125) begin
            $display("FAIL %s: %.4f GHz off where band %0d is only %.4f off", name, error_ghz, band, best_error);
            failures++;
        end
        if (expected_range >= 0 && dco_range != expected_range) begin
            $display("FAIL %s: range %0d kept, expected %0d", name, dco_range, expected_range);
            failures++;
        end
        // The range kept has its band-8 count nearer 8 N, so the band stays near the middle
        if (searched && (band < 4 || band > 12)) begin
            $display("FAIL %s: band %0d leaves little room to track", name, band);
            failures++;
        end
        if (cycles > (interrupt ? 10 * 74 + 46 : 9 * 74 + 16)) begin
            $display("FAIL %s: %0d cycles", name, cycles);
            failures++;
        end
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        run("typical, N = 7.5", 0.40, 20'h78000, 1'b0);
        run("slow, N = 7.5", 0.30, 20'h78000, 1'b0);
        run("fast, N = 5.0", 0.33, 20'h50000, 1'b0);
        run("slow, N = 8.0", 0.30, 20'h80000, 1'b0);
        run("fast, N = 8.0", 0.45, 20'h80000, 1'b0);
        run("target on a band edge", 0.40, 20'h7_5C29, 1'b0);
        run("interrupted trial", 0.40, 20'h78000, 1'b1);
        // Ranges 4, 2 and 1 count above 8 N at band 8, and range 1 is much the nearer
        run("every range above 8 N at band 8, N = 5.0", 0.2248, 20'h50000, 1'b0, 1'b1, 1);

        // Overridden range and band take no trial
        skip_range = 1'b1;
        skip_band  = 1'b1;
        run("both overridden", 0.40, 20'h78000, 1'b0, 1'b0);
        if (dco_range != 3'd2 || band != 4'd6) begin
            $display("FAIL overridden: range %0d band %0d", dco_range, band);
            failures++;
        end

        if (failures != 0)
            $fatal(1, "FAIL tb_band_search: %0d failures", failures);
        $display("PASS tb_band_search");
        $finish;
    end

endmodule
