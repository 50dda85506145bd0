// loop_filter phase-error arithmetic, pipeline latency, PI gains and band steps
`timescale 1ns / 1ps

module tb_loop_filter;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [27:0]        line_word = '1;
    logic [20:0]        line_groups;
    logic               sign_word = 1'b0;
    logic signed [17:0] q_acc = '0;
    logic [7:0]         kc = 8'd109;
    logic [1:0]         q_delay = 2'd1;
    logic [7:0]         kp = 8'd0;
    logic [7:0]         ki = 8'd0;
    logic               gear = 1'b0;
    logic               load = 1'b1;
    logic               hold = 1'b0;
    logic [7:0]         fine_init = 8'd100;
    logic [7:0]         band_step = 8'd10;
    logic               request_up = 1'b0;
    logic               request_down = 1'b0;
    logic [7:0]         fine;
    logic signed [11:0] error;
    logic [7:0]         integrator_code;

    always #5 clk = ~clk;

    tdc_groups taps (.word(line_word), .groups(line_groups));

    loop_filter dut (.*);

    int failures = 0;

    function automatic logic [27:0] thermometer(input int count);
        logic [27:0] word;
        word = '0;
        for (int i = 0; i < count; i++)
            word[i] = 1'b1;
        return word;
    endfunction

    // The word changes just after a rising edge, as the registered word does, and q_acc with it
    task automatic apply(input int count, input bit phase_sign, input int accumulated);
        @(posedge clk);
        #1;
        line_word = phase_sign ? thermometer(count) : ~thermometer(count);
        sign_word = phase_sign;
        q_acc     = 18'(accumulated);
    endtask

    // With q_delay = 1 the error of a word and its q_acc shows three rising edges later
    task automatic check_error(input string name, input int count, input bit phase_sign,
                               input int accumulated, input int expected);
        apply(count, phase_sign, accumulated);
        repeat (3) @(posedge clk);
        #1;
        if (error !== 12'(expected)) begin
            $display("FAIL %s: e = %0d half-LSB, expected %0d", name, error, expected);
            failures++;
        end else begin
            $display("ok   %s: e = %0d half-LSB", name, error);
        end
    endtask

    task automatic check_fine(input string name, input int expected);
        if (fine !== 8'(expected)) begin
            $display("FAIL %s: fine = %0d, expected %0d", name, fine, expected);
            failures++;
        end else begin
            $display("ok   %s: fine = %0d", name, fine);
        end
    endtask

    task automatic settle(input int cycles);
        repeat (cycles) @(posedge clk);
        #1;
    endtask

    int fine_total;

    task automatic sum_fine(input int cycles);
        fine_total = 0;
        for (int i = 0; i < cycles; i++) begin
            @(posedge clk);
            #1;
            fine_total += fine;
        end
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Mid-rise quantiser
        check_error("count 0, sign 1", 0, 1'b1, 0, 1);
        check_error("count 0, sign 0", 0, 1'b0, 0, -1);
        check_error("count 3, sign 1", 3, 1'b1, 0, 7);
        check_error("count 3, sign 0", 3, 1'b0, 0, -7);
        check_error("count 28, sign 1", 28, 1'b1, 0, 57);

        // Cancellation at N = 7.5, kc = 1741/256 rounded to 109/16 = 6.8125
        // q_acc = 0.25 is 2 x 6.8125 x 0.25 = 3.41 half-LSB, rounded to 3
        check_error("q_acc +0.25, count 3, sign 1", 3, 1'b1, 16384, 4);
        check_error("q_acc +0.25, count 3, sign 0", 3, 1'b0, 16384, -10);
        check_error("q_acc -0.25, count 3, sign 1", 3, 1'b1, -16384, 10);
        check_error("q_acc -0.25, count 3, sign 0", 3, 1'b0, -16384, -4);
        // q_acc = 45875/65536 is used as 179/256, so 2 x 6.8125 x 0.699 = 9.53 half-LSB, rounded
        // to 10
        check_error("q_acc +0.70, count 0, sign 1", 0, 1'b1, 45875, -9);
        check_error("q_acc -0.70, count 0, sign 0", 0, 1'b0, -45875, 9);

        // Latency: a word registered on one edge reaches fine on the third edge after it.
        // kc = 1 and q_acc = 0.5 cancel one half-LSB, so count 3 gives e = +6 or -8.
        kp = 8'd32;
        load = 1'b0;
        apply(0, 1'b1, 32768);
        kc = 8'd16;
        // A new kc reaches the error three edges after it is written
        settle(6);
        check_fine("kp 32, e = 0", 100);
        apply(3, 1'b1, 32768);
        settle(1);
        check_fine("one edge after the word", 100);
        settle(1);
        check_fine("two edges after the word", 100);
        settle(1);
        check_fine("three edges after the word, kp 32, e = +6", 106);
        apply(3, 1'b0, 32768);
        settle(3);
        check_fine("kp 32, e = -8", 92);
        gear = 1'b1;
        apply(3, 1'b1, 32768);
        settle(3);
        check_fine("kp 32 geared, e = +6", 112);
        kp = 8'd64;
        apply(28, 1'b1, 0);
        settle(3);
        check_fine("clamped high", 255);
        apply(28, 1'b0, 0);
        settle(3);
        check_fine("clamped low", 0);
        gear = 1'b0;

        // When the gear drops, the integrator takes half of the last geared proportional term.
        // kp 32 geared at e = -8 is -16 codes, so the integrator moves from 100 to 92 and fine
        // settles at 92 - 8, where it stood with the gear.
        kp = 8'd32;
        ki = 8'd0;
        load = 1'b1;
        apply(0, 1'b1, 32768);
        settle(4);
        load = 1'b0;
        gear = 1'b1;
        apply(3, 1'b0, 32768);
        settle(4);
        check_fine("kp 32 geared, e = -8", 84);
        gear = 1'b0;
        settle(4);
        check_fine("gear released, e = -8", 84);
        if (integrator_code != 8'd92) begin
            $display("FAIL gear released: integrator %0d, expected 92", integrator_code);
            failures++;
        end else begin
            $display("ok   gear released: integrator takes half of -16 codes");
        end

        // The integrator stops at the top of the bank without winding up. ki = 255 geared at
        // e = +57 is 28.4 codes a cycle. The next word gives e = -7 for two cycles, until the
        // cancellation of q_acc = 0.5 arrives, which is -3.49 codes a cycle, so the integrator
        // must read 256 - 2 x 3.49 = 249 codes if it leaves the top on the first edge.
        kp = 8'd0;
        ki = 8'd255;
        gear = 1'b1;
        apply(28, 1'b1, 0);
        settle(30);
        if (integrator_code != 8'd255 || fine != 8'd255) begin
            $display("FAIL top: integrator %0d, fine %0d, expected 255", integrator_code, fine);
            failures++;
        end else begin
            $display("ok   integrator and fine held at 255");
        end
        apply(3, 1'b0, 32768);
        settle(4);
        if (integrator_code != 8'd249) begin
            $display("FAIL leaving the top: integrator %0d, expected 249",
                     integrator_code);
            failures++;
        end else begin
            $display("ok   integrator leaves the top at once");
        end
        gear = 1'b0;

        // Integral path, ki = 128 is 1/16 code per half-LSB
        // kc = 1 and q_acc = 0.5 cancel count 0 to e = 0
        kp = 8'd0;
        ki = 8'd128;
        load = 1'b1;
        apply(0, 1'b1, 32768);
        settle(4);
        load = 1'b0;
        apply(3, 1'b1, 32768);
        apply(0, 1'b1, 32768);
        settle(4);
        // 100 + 6/16 dithered, 3212 over 32 cycles
        sum_fine(32);
        if (fine_total != 3212) begin
            $display("FAIL ki 128, e = +6 once: fine sums to %0d over 32 cycles, expected 3212", fine_total);
            failures++;
        end else begin
            $display("ok   ki 128, e = +6 once: fine averages %f", fine_total / 32.0);
        end

        // The gear raises ki four times: 100 + 6/16 + 24/16
        gear = 1'b1;
        apply(3, 1'b1, 32768);
        apply(0, 1'b1, 32768);
        settle(4);
        gear = 1'b0;
        sum_fine(32);
        if (fine_total != 3260) begin
            $display("FAIL ki 128 geared, e = +6 once: fine sums to %0d over 32 cycles, expected 3260", fine_total);
            failures++;
        end else begin
            $display("ok   ki 128 geared, e = +6 once: fine averages %f", fine_total / 32.0);
        end

        // Hold keeps the code through an error
        hold = 1'b1;
        apply(20, 1'b1, 0);
        settle(6);
        if (integrator_code != 8'd101) begin
            $display("FAIL hold: integrator moved to %0d", integrator_code);
            failures++;
        end else begin
            $display("ok   hold keeps the integrator at 101");
        end
        apply(0, 1'b1, 32768);
        settle(4);
        hold = 1'b0;

        // A band step moves fine and the integrator together, on the edge after the one that
        // takes the band tracker's request, as the band itself moves
        ki = 8'd0;
        settle(2);
        @(negedge clk);
        request_up = 1'b1;
        @(posedge clk);
        #1;
        request_up = 1'b0;
        if (integrator_code != 8'd101) begin
            $display("FAIL band step up: integrator moved to %0d on the request's edge", integrator_code);
            failures++;
        end
        @(posedge clk);
        #1;
        if (integrator_code != 8'd91 || fine > 8'd92 || fine < 8'd91) begin
            $display("FAIL band step up: integrator %0d, fine %0d, expected 91", integrator_code, fine);
            failures++;
        end else begin
            $display("ok   band step up by 10 codes on the edge");
        end
        @(negedge clk);
        request_down = 1'b1;
        @(posedge clk);
        #1;
        request_down = 1'b0;
        @(posedge clk);
        #1;
        if (integrator_code != 8'd101) begin
            $display("FAIL band step down: integrator %0d, expected 101", integrator_code);
            failures++;
        end else begin
            $display("ok   band step down by 10 codes on the edge");
        end

        if (failures != 0)
            $fatal(1, "FAIL tb_loop_filter: %0d failures", failures);
        $display("PASS tb_loop_filter");
        $finish;
    end

endmodule
