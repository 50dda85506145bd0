// caddis_logic reset values, start-up order and preset start
`timescale 1ns / 1ps

module tb_caddis_logic;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [27:0] q = '0;
    logic        sign = 1'b0;
    logic        bypass = 1'b0;

    logic [19:0] n_word = 20'h78000;
    logic [7:0]  kp = 8'd30;
    logic [7:0]  ki = 8'd48;
    logic [15:0] kc = 16'd1741;
    logic [1:0]  q_delay = 2'd1;
    logic [9:0]  gear_cycles = 10'd200;
    logic [9:0]  hold_cycles = 10'd0;
    logic        preset = 1'b0;
    logic [3:0]  band_ovr = 4'd5;
    logic [7:0]  fine_ovr = 8'd90;
    logic [5:0]  pvt_ovr = 6'd20;

    logic        en_bias;
    logic        en_ldo;
    logic        fast_start;
    logic        en_dco;
    logic        comp;
    logic        phase;
    logic [5:0]  pvt_cap;
    logic [3:0]  band;
    logic [7:0]  fine;
    logic [3:0]  ratio;
    logic        cal_fail;
    logic        lock;
    logic        sel;
    logic        force_ref;

    always #5 clk = ~clk;

    caddis_logic dut (.*);

    logic [39:0] outputs;
    assign outputs = {en_bias, en_ldo, fast_start, en_dco, comp, phase, pvt_cap, band, fine,
                      ratio, cal_fail, lock, sel, force_ref};

    int failures = 0;

    task automatic expect_value(input string name, input int actual, input int expected);
        if (actual != expected) begin
            $display("FAIL %s: %0d, expected %0d", name, actual, expected);
            failures++;
        end else begin
            $display("ok   %s: %0d", name, actual);
        end
    endtask

    // Line model: 26 + 26 below code 35, 25 + 25 from there, and a small error in normal mode
    always @(negedge clk) begin
        if (comp)
            q <= pvt_cap < 6'd35 ? 28'h3FF_FFFF : 28'h1FF_FFFF;
        else
            q <= 28'h000_0003;
        sign <= ~sign;
    end

    // No unknown output once reset has been asserted
    int  unknown_cycles = 0;
    int  unknown_in_reset = 0;
    bit  watching = 1'b0;

    always @(negedge clk)
        if (watching && $isunknown(outputs))
            unknown_cycles++;

    // Rising-edge cycle numbers of each step
    int cycle = 0;
    int bias_cycle, ldo_cycle, fast_end_cycle, dco_cycle, cal_cycle, cal_done_cycle;
    int acquire_cycle, gear_cycles_seen, fast_seen;

    always @(posedge clk) begin
        #1;
        cycle++;
        if (en_bias && bias_cycle < 0) bias_cycle = cycle;
        if (en_ldo && ldo_cycle < 0) ldo_cycle = cycle;
        if (ldo_cycle >= 0 && !fast_start && fast_end_cycle < 0) fast_end_cycle = cycle;
        if (en_dco && dco_cycle < 0) dco_cycle = cycle;
        if (comp && cal_cycle < 0) cal_cycle = cycle;
        if (dut.cal_done && cal_done_cycle < 0) cal_done_cycle = cycle;
        if (dut.acquire && acquire_cycle < 0) acquire_cycle = cycle;
        if (dut.gear) gear_cycles_seen++;
        if (fast_start) fast_seen++;
    end

    task automatic reset_and_check(input string name);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        if ($isunknown(outputs)) begin
            unknown_in_reset++;
            $display("FAIL %s: unknown output in reset, %b", name, outputs);
            failures++;
        end
        expect_value({name, ": en_bias in reset"}, en_bias, preset);
        expect_value({name, ": ratio in reset"}, ratio, 8);
        expect_value({name, ": fine in reset"}, fine, preset ? fine_ovr : 8'd128);
        repeat (3) @(negedge clk);

        bias_cycle = -1; ldo_cycle = -1; fast_end_cycle = -1; dco_cycle = -1;
        cal_cycle = -1; cal_done_cycle = -1; acquire_cycle = -1; gear_cycles_seen = 0; fast_seen = 0;
        cycle = 0;
        rst_n = 1'b1;
    endtask

    initial begin
        // Start from cold
        reset_and_check("cold");
        repeat (700) @(negedge clk);

        expect_value("cold: en_bias cycle", bias_cycle, 1);
        expect_value("cold: en_ldo after en_bias", ldo_cycle - bias_cycle, 130);
        expect_value("cold: fast_start length", fast_end_cycle - ldo_cycle, 100);
        expect_value("cold: calibration start with en_dco", cal_cycle, dco_cycle + 1);
        expect_value("cold: calibration length", cal_done_cycle - cal_cycle, 12);
        expect_value("cold: pvt_cap", pvt_cap, 35);
        expect_value("cold: cal_fail", cal_fail, 0);
        expect_value("cold: en_dco after en_ldo", dco_cycle - ldo_cycle, 260);
        expect_value("cold: acquisition after calibration", acquire_cycle, cal_done_cycle + 1);
        expect_value("cold: sel stays on the reference without lock", sel, 0);
        expect_value("cold: gear cycles", gear_cycles_seen, 200);
        expect_value("cold: band", band, 5);
        expect_value("cold: comp after calibration", comp, 0);
        expect_value("cold: lock", lock, 0);

        // Preset codes, every enable at once
        preset = 1'b1;
        gear_cycles = 10'd37;
        reset_and_check("preset");
        @(negedge clk);
        expect_value("preset: enables after one edge", {en_bias, en_ldo, en_dco}, 3'b111);
        expect_value("preset: pvt_cap", pvt_cap, 20);
        expect_value("preset: band", band, 5);
        expect_value("preset: fine starts at fine_ovr", fine, 90);
        repeat (100) @(negedge clk);
        expect_value("preset: acquisition cycle", acquire_cycle, 1);
        expect_value("preset: no fast_start without a hold", fast_seen, 0);
        expect_value("preset: gear cycles", gear_cycles_seen, 37);
        expect_value("preset: calibration never starts", cal_cycle, -1);
        expect_value("preset: sel on the DCO", sel, 1);
        bypass = 1'b1;
        repeat (2) @(negedge clk);
        expect_value("preset: bypass returns sel to the reference", sel, 0);
        bypass = 1'b0;

        // a hold keeps the preset fine code until acquisition
        hold_cycles = 10'd20;
        reset_and_check("hold");
        repeat (15) @(negedge clk);
        expect_value("hold: fine held at fine_ovr", fine, fine_ovr);
        expect_value("hold: no fast_start during the hold", fast_start, 0);
        expect_value("hold: no acquisition yet", acquire_cycle, -1);
        repeat (20) @(negedge clk);
        expect_value("hold: acquisition cycle", acquire_cycle, 22);
        expect_value("hold: fast_start off after the hold", fast_start, 0);
        hold_cycles = 10'd0;

        // gear_cycles = 0 turns the gear off
        gear_cycles = 10'd0;
        reset_and_check("no gear");
        repeat (50) @(negedge clk);
        expect_value("no gear: gear cycles", gear_cycles_seen, 0);

        expect_value("cycles with an unknown output", unknown_cycles, 0);
        $display("reset_unknowns = %0d", unknown_cycles + unknown_in_reset);

        if (failures != 0)
            $fatal(1, "FAIL tb_caddis_logic: %0d failures", failures);
        $display("PASS tb_caddis_logic");
        $finish;
    end

endmodule
