// caddis_logic reset values, start-up order, registers, loss of reference and preset start
`timescale 1ns / 1ps

module tb_caddis_logic;

    logic        clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [27:0] q = '0;
    logic        sign = 1'b0;
    logic        bypass = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;

    logic        en_bias;
    logic        en_ldo;
    logic        fast_start;
    logic        en_dco;
    logic        comp;
    logic        phase;
    logic [5:0]  pvt_cap;
    logic [1:0]  tdc_coarse;
    logic [2:0]  dco_range;
    logic [3:0]  band;
    logic [7:0]  fine;
    logic [3:0]  ratio;
    logic        cal_fail;
    logic        lock;
    logic        lol;
    logic        lor;
    logic        sel;
    logic        force_ref;

    // The reference can be stopped
    bit reference_on = 1'b1;

    always begin
        #5;
        if (reference_on)
            clk = ~clk;
        else
            clk = 1'b0;
    end

    // N = 8.0 keeps the modulator's error at zero, so the line model's count is the whole error
    caddis_logic #(
        .N_WORD   ('h80000),
        .BAND_OVR (5),
        .FINE_OVR (90),
        .PVT_OVR  (20)
    ) dut (.*);

    // A second copy built for a preset start
    logic [54:0] preset_outputs;

    caddis_logic #(
        .N_WORD      ('h80000),
        .PRESET      (1),
        .GEAR_CYCLES (37),
        .RANGE_OVR   (3),
        .BAND_OVR    (5),
        .FINE_OVR    (90),
        .PVT_OVR     (20),
        .COARSE_OVR  (2)
    ) preset_dut (
        .clk        (clk),
        .div_clk    (div_clk),
        .rst_n      (rst_n),
        .q          (q),
        .sign       (sign),
        .bypass     (bypass),
        .reg_addr   (reg_addr),
        .reg_wdata  (16'd0),
        .reg_write  (1'b0),
        .reg_rdata  (preset_outputs[54:39]),
        .en_bias    (preset_outputs[38]),
        .en_ldo     (preset_outputs[37]),
        .fast_start (preset_outputs[36]),
        .en_dco     (preset_outputs[35]),
        .comp       (preset_outputs[34]),
        .phase      (preset_outputs[33]),
        .pvt_cap    (preset_outputs[32:27]),
        .tdc_coarse (preset_outputs[26:25]),
        .dco_range  (preset_outputs[24:22]),
        .band       (preset_outputs[21:18]),
        .fine       (preset_outputs[17:10]),
        .ratio      (preset_outputs[9:6]),
        .cal_fail   (preset_outputs[5]),
        .lock       (preset_outputs[4]),
        .lol        (preset_outputs[3]),
        .lor        (preset_outputs[2]),
        .sel        (preset_outputs[1]),
        .force_ref  (preset_outputs[0])
    );

    logic [133:0] outputs;
    assign outputs = {en_bias, en_ldo, fast_start, en_dco, comp, phase, pvt_cap, tdc_coarse, dco_range,
                      band, fine, ratio, cal_fail, lock, lol, lor, sel, force_ref, reg_rdata, preset_outputs};

    int failures = 0;

    task automatic expect_value(input string name, input int actual, input int expected);
        if (actual != expected) begin
            $display("FAIL %s: %0d, expected %0d", name, actual, expected);
            failures++;
        end else begin
            $display("ok   %s: %0d", name, actual);
        end
    endtask

    task automatic expect_range(input string name, input int actual, input int low, input int high);
        if (actual < low || actual > high) begin
            $display("FAIL %s: %0d, expected %0d to %0d", name, actual, low, high);
            failures++;
        end else begin
            $display("ok   %s: %0d", name, actual);
        end
    endtask

    // DCO model, 0.8 GHz at range 3, band 9 and fine 128. The divider runs only with en_dco.
    real dco_ghz;
    bit  dco_dead = 1'b0;

    always_comb
        dco_ghz = 0.476 + 0.06 * dco_range + 0.016 * band + 0.0006 * (int'(fine) - 128);

    always begin
        if (en_dco && !dco_dead && ratio != 0) begin
            #(ratio / dco_ghz / 2.0);
            div_clk = ~div_clk;
        end else begin
            #1;
        end
    end

    // Line model: the sum is 52 below PVT_CAP 35 and 50 from there, or 40 for a line that
    // cannot be trimmed. In normal mode the error is one count with a sign that alternates.
    bit line_broken = 1'b0;

    always @(posedge clk) begin
        #2;
        if (comp && line_broken)
            q <= 28'h000_FFFF;
        else if (comp)
            q <= pvt_cap < 6'd35 ? 28'h3FF_FFFF : 28'h1FF_FFFF;
        else
            q <= 28'h000_0001;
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
    int bias_cycle, ldo_cycle, fast_end_cycle, dco_cycle, cal_cycle, cal_done_cycle, search_cycle;
    int acquire_cycle, lock_cycle, gear_cycles_seen, fast_seen;

    always @(posedge clk) begin
        #1;
        cycle++;
        if (en_bias && bias_cycle < 0) bias_cycle = cycle;
        if (en_ldo && ldo_cycle < 0) ldo_cycle = cycle;
        if (ldo_cycle >= 0 && !fast_start && fast_end_cycle < 0) fast_end_cycle = cycle;
        if (en_dco && dco_cycle < 0) dco_cycle = cycle;
        if (comp && cal_cycle < 0) cal_cycle = cycle;
        if (cal_cycle >= 0 && !comp && cal_done_cycle < 0) cal_done_cycle = cycle;
        if (dut.search_busy && search_cycle < 0) search_cycle = cycle;
        if (!dut.filter_load && acquire_cycle < 0) acquire_cycle = cycle;
        if (lock && lock_cycle < 0) lock_cycle = cycle;
        if (dut.gear) gear_cycles_seen++;
        if (fast_start) fast_seen++;
    end

    task automatic clear_marks();
        bias_cycle = -1; ldo_cycle = -1; fast_end_cycle = -1; dco_cycle = -1;
        cal_cycle = -1; cal_done_cycle = -1; search_cycle = -1; acquire_cycle = -1; lock_cycle = -1;
        gear_cycles_seen = 0; fast_seen = 0;
        cycle = 0;
    endtask

    task automatic reset_and_check(input string name, input bit preset_expected);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        if ($isunknown(outputs)) begin
            unknown_in_reset++;
            $display("FAIL %s: unknown output in reset, %b", name, outputs);
            failures++;
        end
        expect_value({name, ": en_bias in reset"}, en_bias, preset_expected);
        expect_value({name, ": ratio in reset"}, ratio, 8);
        expect_value({name, ": fine in reset"}, fine, preset_expected ? 90 : 128);
        expect_value({name, ": lock in reset"}, lock, 0);
        repeat (3) @(negedge clk);
        clear_marks();
        rst_n = 1'b1;
    endtask

    task automatic write_register(input int address, input int value);
        @(negedge clk);
        reg_addr  = 5'(address);
        reg_wdata = 16'(value);
        reg_write = 1'b1;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input int address, output int value);
        @(negedge clk);
        reg_addr = 5'(address);
        #1;
        value = reg_rdata;
    endtask

    int value;
    int lor_time;
    int stop_time;

    initial begin
        // Reset before the first clock edge, so a register without a reset value stays unknown
        #0.5;
        rst_n = 1'b0;
        #0.5;
        watching = 1'b1;
        if ($isunknown(outputs)) begin
            unknown_in_reset++;
            $display("FAIL power-up: unknown output in reset, %b", outputs);
            failures++;
        end
        repeat (3) @(negedge clk);

        // Cold start to lock
        clear_marks();
        rst_n = 1'b1;
        wait (lock || cycle > 3000);
        repeat (5) @(negedge clk);

        // Two edges of the reference's reset synchroniser come before the first step
        expect_value("cold: en_bias cycle", bias_cycle, 3);
        expect_value("cold: en_ldo after en_bias", ldo_cycle - bias_cycle, 130);
        expect_value("cold: fast_start length", fast_end_cycle - ldo_cycle, 100);
        expect_value("cold: en_dco as fast_start ends", dco_cycle, fast_end_cycle);
        expect_value("cold: calibration starts after en_dco", cal_cycle, dco_cycle + 1);
        expect_value("cold: pvt_cap", pvt_cap, 35);
        expect_value("cold: tdc_coarse", tdc_coarse, 1);
        expect_value("cold: cal_fail", cal_fail, 0);
        expect_value("cold: search after the regulator's wait", search_cycle, ldo_cycle + 262);
        expect_value("cold: dco_range", dco_range, 3);
        expect_range("cold: band", band, 8, 10);
        expect_value("cold: gear cycles, with the two measuring steps'", gear_cycles_seen, 200 + 2 * 100);
        expect_value("cold: lock after the gear, two measuring steps and twice 64 cycles", lock_cycle - acquire_cycle,
                     200 + 2 * 100 + 2 * 64 + 7);
        expect_value("cold: sel on the DCO in lock", sel, 1);
        expect_value("cold: force_ref", force_ref, 0);
        expect_value("cold: lor", lor, 0);

        // Registers: readback of a reset value, a write, and the status word
        read_register(5'h02, value);
        expect_value("registers: KP reset value", value, 17);
        write_register(5'h02, 16'd31);
        read_register(5'h02, value);
        expect_value("registers: KP written", value, 31);
        read_register(5'h10, value);
        expect_value("registers: status lock and first lock", value & 16'h001F, 16'h0011);
        read_register(5'h12, value);
        expect_value("registers: trims", value, 16'h0123);

        // Loss of reference in lock: flagged within 6 periods, lock drops, codes held
        value = band;
        @(posedge clk);
        #3;
        stop_time = $time;
        reference_on = 1'b0;
        wait (lor || $time > stop_time + 200);
        lor_time = $time;
        #0.1;
        expect_range("lor: ns after the last edge", lor_time - stop_time, 1, 60);
        expect_value("lor: lock drops", lock, 0);
        #400;
        expect_value("lor: band held", band, value);
        reference_on = 1'b1;
        wait (!lor || $time > lor_time + 1000);
        clear_marks();
        wait (lock || cycle > 2000);
        expect_range("relock: cycles after the reference returns", cycle, 200 + 64, 200 + 64 + 40);
        expect_value("relock: lol", lol, 0);

        // A bypass returns sel to the reference
        bypass = 1'b1;
        repeat (2) @(negedge clk);
        expect_value("bypass: sel", sel, 0);
        bypass = 1'b0;
        repeat (2) @(negedge clk);
        expect_value("bypass released: sel", sel, 1);

        // A write of N in lock returns sel to the reference, and only then does a new band
        // search start. Lock comes back from it without a loss-of-lock flag.
        clear_marks();
        write_register(5'h00, 16'd7);
        value = cycle;
        wait (!sel || cycle > value + 10);
        expect_range("new N: cycles from the write to sel low", cycle - value, 0, 3);
        value = cycle;
        wait (search_cycle >= 0 || cycle > value + 50);
        expect_range("new N: cycles from sel low to the search", search_cycle - value, 5, 9);
        expect_value("new N: sel low in the search", sel, 0);
        lock_cycle = -1;
        wait (lock || cycle > value + 3000);
        expect_value("new N: lock again", lock, 1);
        expect_value("new N: no loss-of-lock flag", lol, 0);
        expect_value("new N: ratio 7 in lock", ratio, 7);
        repeat (5) @(negedge clk);
        expect_value("new N: sel on the DCO after the new lock", sel, 1);

        // A line that cannot be trimmed stops the sequence on the reference
        line_broken = 1'b1;
        reset_and_check("cal_fail", 1'b0);
        wait (cal_fail || cycle > 2000);
        repeat (3) @(negedge clk);
        expect_value("cal_fail: flag", cal_fail, 1);
        expect_value("cal_fail: pvt_cap at the end", pvt_cap, 0);
        expect_value("cal_fail: en_dco off", en_dco, 0);
        expect_value("cal_fail: force_ref", force_ref, 1);
        expect_value("cal_fail: sel", sel, 0);
        repeat (500) @(negedge clk);
        expect_value("cal_fail: no search", search_cycle, -1);
        line_broken = 1'b0;

        // Preset copy: every enable and code from reset, then acquisition without calibration
        reset_and_check("preset", 1'b0);
        expect_value("preset: enables in reset", preset_outputs[38:35] , 4'b1101);
        expect_value("preset: pvt_cap", preset_outputs[32:27], 20);
        expect_value("preset: tdc_coarse", preset_outputs[26:25], 2);
        expect_value("preset: dco_range", preset_outputs[24:22], 3);
        expect_value("preset: band", preset_outputs[21:18], 5);
        expect_value("preset: fine", preset_outputs[17:10], 90);
        expect_value("preset: sel", preset_outputs[1], 1);
        expect_value("preset: force_ref", preset_outputs[0], 0);
        repeat (20) @(negedge clk);
        expect_value("preset: comp stays low", preset_outputs[34], 0);
        expect_value("preset: acquisition started", preset_dut.filter_load, 0);
        expect_value("preset: gear on during its 37 cycles", preset_dut.gear, 1);
        repeat (30) @(negedge clk);
        expect_value("preset: gear off", preset_dut.gear, 0);

        if (failures == 0)
            expect_value("cycles with an unknown output", unknown_cycles, 0);
        $display("reset_unknowns = %0d", unknown_cycles + unknown_in_reset);

        if (failures != 0)
            $fatal(1, "FAIL tb_caddis_logic: %0d failures", failures);
        $display("PASS tb_caddis_logic");
        $finish;
    end

endmodule
