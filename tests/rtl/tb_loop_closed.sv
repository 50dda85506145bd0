// caddis_logic in preset mode locking a behavioural DCO, divider and TDC
`timescale 1ns / 1ps

module tb_loop_closed;

    localparam real REFERENCE_NS = 10.0;
    localparam real STEP_NS      = REFERENCE_NS / 51.0;
    localparam real FINE_MHZ     = 0.5;
    localparam int  CYCLES       = 3000;
    localparam int  SETTLED      = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [27:0] q = '0;
    logic        sign = 1'b0;
    logic [15:0] kc = 16'd1741;
    logic [1:0]  q_delay = 2'd1;

    logic        en_bias, en_ldo, fast_start, en_dco, comp, phase, cal_fail, lock;
    logic [5:0]  pvt_cap;
    logic [3:0]  band;
    logic [7:0]  fine;
    logic [3:0]  ratio;

    always #5 clk = ~clk;

    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;

    // The divider output is not needed here: band search does not run in a preset start
    /* verilator lint_off PINCONNECTEMPTY */
    caddis_logic #(
        .PRESET   (1),
        .RANGE_OVR(4),
        .BAND_OVR (8),
        .FINE_OVR (128),
        .PVT_OVR  (32)
    ) dut (
        .clk        (clk),
        .div_clk    (1'b0),
        .rst_n      (rst_n),
        .q          (q),
        .sign       (sign),
        .bypass     (1'b0),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .reg_rdata  (),
        .en_bias    (en_bias),
        .en_ldo     (en_ldo),
        .fast_start (fast_start),
        .en_dco     (en_dco),
        .comp       (comp),
        .phase      (phase),
        .pvt_cap    (pvt_cap),
        .tdc_coarse (),
        .dco_range  (),
        .band       (band),
        .fine       (fine),
        .ratio      (ratio),
        .cal_fail   (cal_fail),
        .lock       (lock),
        .lol        (),
        .lor        (),
        .sel        (),
        .force_ref  ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // kc and q_delay go in through the register port once the reset synchroniser has released
    task automatic configure();
        repeat (3) @(negedge clk);
        reg_addr  = 5'h04;
        reg_wdata = kc;
        reg_write = 1'b1;
        @(negedge clk);
        reg_addr  = 5'h06;
        reg_wdata = {13'd0, q_delay, 1'b1};
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    // Ratio launched on the falling edge after each rising edge
    int ratio_history [0:CYCLES + 4];
    int edge_index = 0;

    always @(negedge clk)
        if (rst_n) begin
            #1;
            ratio_history[edge_index] = ratio;
        end

    // DCO frequency in GHz, 140 fine codes below 0.75 GHz at code 128
    function automatic real dco_ghz(input int code);
        return 0.744 + FINE_MHZ * 1.0e-3 * (code - 128);
    endfunction

    // Per-run statistics over the settled cycles
    real fine_sum, fine_square_sum, error_square_sum;
    int  samples;

    task automatic run_loop(input bit next_cycle, output real fine_mean, output real fine_rms,
                            output real error_rms);
        real phase_now;
        real target;
        real frequency;
        real previous_frequency;
        real division_ns;
        real interval;
        int  count;

        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #2;
        rst_n = 1'b1;
        edge_index = 0;
        fork
            configure();
        join_none

        // DCO phase in cycles at the rising edge, divider edge j due at phase target
        phase_now          = 0.0;
        target             = 0.3;
        previous_frequency = dco_ghz(128);
        fine_sum           = 0.0;
        fine_square_sum    = 0.0;
        error_square_sum   = 0.0;
        samples            = 0;

        for (int j = 1; j <= CYCLES; j++) begin
            @(posedge clk);
            #1;
            edge_index = j;
            phase_now  = phase_now + previous_frequency * REFERENCE_NS;
            frequency  = dco_ghz(fine);

            // Ratio for the interval ending on divider edge j
            if (next_cycle)
                target = target + (j >= 3 ? ratio_history[j - 2] : 7.5);
            else
                target = target + (j >= 2 ? ratio_history[j - 1] : 7.5);

            if (target >= phase_now)
                division_ns = (target - phase_now) / frequency;
            else
                division_ns = -(phase_now - target) / previous_frequency;
            previous_frequency = frequency;

            // TDC output settles a few ns after the edge
            #2;
            interval = division_ns < 0.0 ? -division_ns : division_ns;
            count    = $rtoi(interval / STEP_NS);
            if (count > 28)
                count = 28;
            q    = count == 0 ? '0 : 28'((64'd1 << count) - 1);
            sign = division_ns > 0.0;

            if (j > SETTLED) begin
                fine_sum         += real'(fine);
                fine_square_sum  += real'(fine) * real'(fine);
                error_square_sum += real'(dut.filter.error) * real'(dut.filter.error);
                samples++;
            end
        end

        fine_mean = fine_sum / samples;
        fine_rms  = $sqrt(fine_square_sum / samples - fine_mean * fine_mean);
        error_rms = $sqrt(error_square_sum / samples);
    endtask

    int failures = 0;
    real mean_aligned, rms_aligned, error_aligned;
    real mean_off, rms_off, error_off;
    real mean_late, rms_late, error_late;
    real mean_next, rms_next, error_next;

    initial begin
        // Divider that ends the current output cycle with the ratio it loads
        q_delay = 2'd1;
        kc = 16'd1741;
        run_loop(1'b0, mean_aligned, rms_aligned, error_aligned);
        kc = 16'd0;
        run_loop(1'b0, mean_off, rms_off, error_off);
        kc = 16'd1741;
        q_delay = 2'd2;
        run_loop(1'b0, mean_late, rms_late, error_late);

        // Divider that uses the loaded ratio one output cycle later
        q_delay = 2'd2;
        run_loop(1'b1, mean_next, rms_next, error_next);

        $display("     aligned:         fine %f rms %f, e rms %f half-LSB", mean_aligned, rms_aligned, error_aligned);
        $display("     no cancellation: fine %f rms %f, e rms %f half-LSB", mean_off, rms_off, error_off);
        $display("     q_delay 2:       fine %f rms %f, e rms %f half-LSB", mean_late, rms_late, error_late);
        $display("     later divider:   fine %f rms %f, e rms %f half-LSB", mean_next, rms_next, error_next);

        // 0.75 GHz needs code 140
        if (mean_aligned < 139.0 || mean_aligned > 141.0) begin
            $display("FAIL locked fine code %f, expected 140 within 1", mean_aligned);
            failures++;
        end
        if (error_aligned > 2.5 || error_next > 2.5) begin
            $display("FAIL phase error %f and %f half-LSB rms with aligned cancellation", error_aligned, error_next);
            failures++;
        end
        if (error_off < 2.0 * error_aligned || error_late < 2.0 * error_aligned) begin
            $display("FAIL cancellation off or misaligned is not clearly worse");
            failures++;
        end

        if (failures != 0)
            $fatal(1, "FAIL tb_loop_closed: %0d failures", failures);
        $display("PASS tb_loop_closed");
        $finish;
    end

endmodule
