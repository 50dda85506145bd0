// Known answers of the behavioural analog model
`timescale 1ns / 1fs

module tb_analog_model;

    logic        clk = 1'b0;
    logic        en_bias = 1'b0, en_ldo = 1'b0, fast_start = 1'b0, en_dco = 1'b0;
    logic        comp = 1'b0, phase = 1'b0;
    logic [5:0]  pvt_cap = 6'd32;
    logic [1:0]  tdc_coarse = 2'd1;
    logic [2:0]  dco_range = 3'd4;
    logic [3:0]  band = 4'd8;
    logic [7:0]  fine = 8'd128;
    logic [3:0]  ratio = 4'd8;
    logic [27:0] q;
    logic        sign;
    logic        div_clk;

    real duty = 0.5;

    always begin
        clk = 1'b1;
        #(10.0 * duty);
        clk = 1'b0;
        #(10.0 * (1.0 - duty));
    end

    analog_model model (.*);

    int failures = 0;

    task automatic expect_near(input string name, input real actual, input real expected, input real tolerance);
        if (actual < expected - tolerance || actual > expected + tolerance) begin
            $display("FAIL %s: %f, expected %f within %f", name, actual, expected, tolerance);
            failures++;
        end else begin
            $display("ok   %s: %f", name, actual);
        end
    endtask

    function automatic int ones(input logic [27:0] word);
        int count = 0;
        for (int i = 0; i < 28; i++)
            count += word[i];
        return count;
    endfunction

    task automatic measure_ghz(output real ghz);
        real start_ns, start_phase;
        start_ns = $realtime;
        start_phase = model.dco_phase(start_ns);
        #1000.0;
        ghz = (model.dco_phase($realtime) - start_phase) / ($realtime - start_ns);
    endtask

    real ghz, first_ns, second_ns;
    int  high_count, low_count, wrong_pairs;

    // Every pairing must give the count of its interval and the sign of its order
    always @(model.pairings) begin
        real length;
        #3.0;
        length = model.interval_ns < 0.0 ? -model.interval_ns : model.interval_ns;
        if (model.pairings > 2 && !comp
                && (ones(q) != (length / 0.198 >= 28.0 ? 28 : $rtoi(length / 0.198))
                    || sign != (model.interval_ns > 0.0)))
            wrong_pairs++;
    end

    initial begin
        // Start-up: no oscillation before the regulator
        en_bias = 1'b1;
        #1000.0;
        en_ldo = 1'b1;
        fast_start = 1'b1;
        #1000.0;
        fast_start = 1'b0;
        #2000.0;
        expect_near("bias settled", model.bias_level, 1.0, 0.001);
        expect_near("vreg settled", model.vreg_level, 1.0, 0.01);

        // Tuning law: range 4, band 8, fine 128 at f_base 0.33 GHz
        en_dco = 1'b1;
        #100.0;
        measure_ghz(ghz);
        expect_near("DCO at range 4 band 8 fine 128, GHz", ghz, 0.33 * (1.0 + 4.0 * 1.8 / 7.0) * (1.27 ** (8.0 / 15.0)), 0.002);
        fine = 8'd228;
        #20.0;
        measure_ghz(ghz);
        expect_near("DCO 100 fine codes up, GHz", ghz, 0.7604 * (1.0 + 100.0 * 0.5 / 750.0), 0.002);
        fine = 8'd128;
        band = 4'd9;
        #20.0;
        measure_ghz(ghz);
        expect_near("DCO one band up, GHz", ghz, 0.7604 * (1.27 ** (1.0 / 15.0)), 0.002);

        // Divider period at ratio 5 and at 9
        ratio = 4'd5;
        @(posedge div_clk);
        @(posedge div_clk);
        first_ns = $realtime;
        @(posedge div_clk);
        expect_near("divider period at ratio 5, ns", $realtime - first_ns, 5.0 / 0.7727, 0.02);
        ratio = 4'd9;
        @(posedge div_clk);
        @(posedge div_clk);
        first_ns = $realtime;
        @(posedge div_clk);
        expect_near("divider period at ratio 9, ns", $realtime - first_ns, 9.0 / 0.7727, 0.03);

        // Compensation: 198 ps gives 25 taps in each half, 204 ps gives 24
        comp = 1'b1;
        phase = 1'b0;
        repeat (3) @(posedge clk);
        #1.0;
        high_count = ones(q);
        phase = 1'b1;
        repeat (2) @(posedge clk);
        #3.0;
        low_count = ones(q);
        expect_near("high phase taps at 198 ps", high_count, 25, 0);
        expect_near("low phase taps at 198 ps", low_count, 25, 0);

        model.tdc_scale = 1.03;
        phase = 1'b0;
        repeat (3) @(posedge clk);
        #1.0;
        expect_near("high phase taps at 204 ps", ones(q), 24, 0);

        // 51% duty: 5.1 ns high, 4.9 ns low at 198 ps
        model.tdc_scale = 1.0;
        duty = 0.51;
        repeat (3) @(posedge clk);
        #1.0;
        expect_near("high phase taps at 51% duty", ones(q), 25, 0);
        phase = 1'b1;
        repeat (2) @(posedge clk);
        #3.0;
        expect_near("low phase taps at 51% duty", ones(q), 24, 0);
        duty = 0.5;

        // A coarse step settles in about 80 ns, so two cycles later the step is still off
        phase = 1'b0;
        tdc_coarse = 2'd2;
        #20.0;
        expect_near("step 20 ns after a coarse step, ps", model.step_ps(), 198.0 * 1.2 / (1.2 + 0.2 * 0.22), 3.0);
        #600.0;
        expect_near("step settled after a coarse step, ps", model.step_ps(), 198.0 * 1.2 / 1.4, 0.5);
        tdc_coarse = 2'd1;

        // Normal mode pairing over a few hundred cycles of an unlocked DCO
        comp = 1'b0;
        ratio = 4'd8;
        wrong_pairs = 0;
        #600.0;
        wrong_pairs = 0;
        #3000.0;
        expect_near("PFD pairings with a wrong count or sign", wrong_pairs, 0, 0);
        expect_near("PFD pairings seen", model.pairings > 100, 1, 0);

        if (failures != 0)
            $display("FAIL tb_analog_model: %0d failures", failures);
        else
            $display("PASS tb_analog_model");
        $finish;
    end

endmodule
