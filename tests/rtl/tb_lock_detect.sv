// lock_detect windows, counts and masks
`timescale 1ns / 1ps

module tb_lock_detect;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               enable = 1'b0;
    logic               hold_loss = 1'b0;
    logic signed [11:0] error = '0;
    logic [7:0]         fine = 8'd128;
    logic [3:0]         lock_window = 4'd2;
    logic [3:0]         loss_window = 4'd8;
    logic               lock;
    logic               loss;

    always #5 clk = ~clk;

    lock_detect dut (.*);

    int failures = 0;
    int lock_cycles;

    task automatic expect_value(input string name, input int actual, input int expected);
        if (actual != expected) begin
            $display("FAIL %s: %0d, expected %0d", name, actual, expected);
            failures++;
        end else begin
            $display("ok   %s: %0d", name, actual);
        end
    endtask

    // Errors are in half-LSB, so the 2 LSB window is |e| <= 4 and the 8 LSB window |e| <= 16
    task automatic feed(input int value, input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            error = 12'(value);
        end
    endtask

    task automatic count_to_lock(input int value, input int limit);
        lock_cycles = 0;
        while (!lock && lock_cycles < limit) begin
            @(negedge clk);
            error = 12'(lock_cycles % 2 == 0 ? value : -value);
            lock_cycles++;
        end
    endtask

    task automatic restart();
        @(negedge clk);
        enable = 1'b0;
        @(negedge clk);
        enable = 1'b1;
    endtask

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        enable = 1'b1;

        // Lock on the 64th cycle inside the window, from either sign
        feed(100, 1);
        count_to_lock(4, 200);
        expect_value("lock after |e| = 2 LSB", lock_cycles, 65);

        // One cycle outside restarts the count
        restart();
        feed(2, 40);
        feed(-5, 1);
        count_to_lock(2, 200);
        expect_value("lock count restarts after |e| = 2.5 LSB", lock_cycles, 65);

        // Three of eight outside the loss window holds lock, four loses it
        feed(17, 1);
        feed(0, 2);
        feed(-17, 1);
        feed(0, 2);
        feed(17, 1);
        feed(0, 1);
        repeat (2) @(negedge clk);
        expect_value("three of eight at 8.5 LSB keep lock", lock, 1);
        feed(16, 8);
        expect_value("|e| = 8 LSB keeps lock", lock, 1);
        feed(-17, 4);
        @(posedge clk);
        #1;
        expect_value("four of eight at 8.5 LSB lose lock", lock, 0);
        expect_value("loss pulse", loss, 1);
        @(posedge clk);
        #1;
        expect_value("loss is one cycle", loss, 0);

        // A fine code at either end loses lock, unless masked
        feed(0, 1);
        count_to_lock(1, 200);
        hold_loss = 1'b1;
        fine = 8'd255;
        feed(40, 10);
        expect_value("masked: lock held at fine 255 and large errors", lock, 1);
        hold_loss = 1'b0;
        feed(0, 2);
        expect_value("fine 255 loses lock", lock, 0);
        fine = 8'd128;
        count_to_lock(1, 200);
        fine = 8'd0;
        feed(0, 2);
        expect_value("fine 0 loses lock", lock, 0);
        fine = 8'd128;

        // A wider lock window from its register
        lock_window = 4'd4;
        restart();
        feed(100, 1);
        count_to_lock(8, 200);
        expect_value("lock with |e| = 4 LSB in a 4 LSB window", lock_cycles, 65);

        if (failures != 0)
            $fatal(1, "FAIL tb_lock_detect: %0d failures", failures);
        $display("PASS tb_lock_detect");
        $finish;
    end

endmodule
