// loop_filter phase-error arithmetic and PI gains
`timescale 1ns / 1ps

module tb_loop_filter;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [27:0]        q = '0;
    logic               sign = 1'b0;
    logic signed [17:0] q_acc = '0;
    logic [15:0]        kc = 16'd1741;
    logic [1:0]         q_delay = 2'd0;
    logic [7:0]         kp = 8'd0;
    logic [7:0]         ki = 8'd0;
    logic               gear = 1'b0;
    logic               load = 1'b1;
    logic [7:0]         fine_init = 8'd100;
    logic [7:0]         fine;
    logic signed [11:0] e_out;

    always #5 clk = ~clk;

    loop_filter dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .q         (q),
        .sign      (sign),
        .q_acc     (q_acc),
        .kc        (kc),
        .q_delay   (q_delay),
        .kp        (kp),
        .ki        (ki),
        .gear      (gear),
        .load      (load),
        .fine_init (fine_init),
        .fine      (fine),
        .e_out     (e_out)
    );

    int failures = 0;

    function automatic logic [27:0] thermometer(input int count);
        logic [27:0] word;
        word = '0;
        for (int i = 0; i < count; i++)
            word[i] = 1'b1;
        return word;
    endfunction

    // Inputs go in on the falling edge and e_out shows them after the next rising edge
    task automatic apply(input int count, input bit phase_sign, input int accumulated);
        @(negedge clk);
        q     = thermometer(count);
        sign  = phase_sign;
        q_acc = 18'(accumulated);
        @(posedge clk);
        #1;
    endtask

    task automatic check_error(input string name, input int count, input bit phase_sign,
                               input int accumulated, input int expected);
        apply(count, phase_sign, accumulated);
        if (e_out !== 12'(expected)) begin
            $display("FAIL %s: e = %0d half-LSB, expected %0d", name, e_out, expected);
            failures++;
        end else begin
            $display("ok   %s: e = %0d half-LSB", name, e_out);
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

    int fine_total;

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Mid-rise quantiser
        check_error("count 0, sign 1", 0, 1'b1, 0, 1);
        check_error("count 0, sign 0", 0, 1'b0, 0, -1);
        check_error("count 3, sign 1", 3, 1'b1, 0, 7);
        check_error("count 3, sign 0", 3, 1'b0, 0, -7);
        check_error("count 28, sign 1", 28, 1'b1, 0, 57);

        // Cancellation at N = 7.5, kc = 1741/256
        // q_acc = 0.25 is 2 x 6.8008 x 0.25 = 3.40 half-LSB, rounded to 3
        check_error("q_acc +0.25, count 3, sign 1", 3, 1'b1, 16384, 4);
        check_error("q_acc +0.25, count 3, sign 0", 3, 1'b0, 16384, -10);
        check_error("q_acc -0.25, count 3, sign 1", 3, 1'b1, -16384, 10);
        check_error("q_acc -0.25, count 3, sign 0", 3, 1'b0, -16384, -4);
        // q_acc = 45875/65536 is 9.52 half-LSB, rounded to 10
        check_error("q_acc +0.70, count 0, sign 1", 0, 1'b1, 45875, -9);
        check_error("q_acc -0.70, count 0, sign 0", 0, 1'b0, -45875, 9);

        // q_acc delayed by two reference cycles
        q_delay = 2'd2;
        apply(3, 1'b1, 16384);
        apply(3, 1'b1, 0);
        check_error("q_delay 2, two cycles on", 3, 1'b1, 0, 4);
        check_error("q_delay 2, three cycles on", 3, 1'b1, 0, 7);
        q_delay = 2'd0;

        // Proportional path, one fine code per half-LSB at kp = 32
        kp = 8'd32;
        apply(3, 1'b1, 0);
        load = 1'b0;
        apply(3, 1'b1, 0);
        check_fine("kp 32, e = +7", 107);
        apply(3, 1'b0, 0);
        check_fine("kp 32, e = -7", 93);
        gear = 1'b1;
        apply(3, 1'b1, 0);
        check_fine("kp 32 geared, e = +7", 128);
        apply(28, 1'b1, 0);
        check_fine("clamped high", 255);
        apply(28, 1'b0, 0);
        check_fine("clamped low", 0);
        gear = 1'b0;

        // Integral path, ki = 128 is 1/16 code per half-LSB
        // kc = 1 and q_acc = 0.5 cancel count 0 to e = 0
        kp = 8'd0;
        ki = 8'd128;
        kc = 16'd256;
        load = 1'b1;
        apply(0, 1'b1, 32768);
        load = 1'b0;
        apply(3, 1'b1, 0);
        fine_total = 0;
        for (int i = 0; i < 32; i++) begin
            apply(0, 1'b1, 32768);
            fine_total += fine;
        end
        // 100 + 7/16 dithered, 3214 over 32 cycles
        if (fine_total != 3214) begin
            $display("FAIL ki 128, e = +7 once: fine sums to %0d over 32 cycles, expected 3214", fine_total);
            failures++;
        end else begin
            $display("ok   ki 128, e = +7 once: fine averages %f", fine_total / 32.0);
        end

        gear = 1'b1;
        apply(3, 1'b1, 0);
        apply(0, 1'b1, 32768);
        // 100 + 7/16 + 7
        fine_total = 0;
        for (int i = 0; i < 32; i++) begin
            apply(0, 1'b1, 32768);
            fine_total += fine;
        end
        if (fine_total != 3438) begin
            $display("FAIL ki 128 geared, e = +7 once: fine sums to %0d over 32 cycles, expected 3438", fine_total);
            failures++;
        end else begin
            $display("ok   ki 128 geared, e = +7 once: fine averages %f", fine_total / 32.0);
        end
        gear = 1'b0;

        if (failures != 0)
            $fatal(1, "FAIL tb_loop_filter: %0d failures", failures);
        $display("PASS tb_loop_filter");
        $finish;
    end

endmodule
