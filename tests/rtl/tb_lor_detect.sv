// lor_detect at the divider rates that band search and lock give
`timescale 1ns / 1ps

module tb_lor_detect;

    logic clk = 1'b0;
    logic div_clk = 1'b0;
    logic div_half = 1'b0;
    logic rst_n = 1'b0;
    logic ref_rst_n;
    logic half_rst_n;
    logic lor;
    logic ack = 1'b0;
    logic lor_meta = 1'b0;
    bit   acknowledging = 1'b1;

    // The reference domain acknowledges through two flops, when allowed
    always @(posedge clk) begin
        lor_meta <= lor;
        ack      <= lor_meta && acknowledging;
    end

    bit  reference_on = 1'b1;
    real div_half_period = 5.0;

    always begin
        #5;
        clk = reference_on ? ~clk : 1'b0;
    end

    always begin
        #(div_half_period);
        div_clk = ~div_clk;
    end

    always @(posedge div_clk or negedge rst_n)
        if (!rst_n)
            div_half <= 1'b0;
        else
            div_half <= ~div_half;

    reset_sync ref_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    reset_sync half_reset (.clk(div_half), .rst_n(rst_n), .rst_n_sync(half_rst_n));

    lor_detect dut (
        .clk          (clk),
        .rst_n        (ref_rst_n),
        .sample_clk   (div_half),
        .sample_rst_n (half_rst_n),
        .ack          (ack),
        .lor          (lor)
    );

    int failures = 0;
    int false_flags = 0;
    bit watching = 1'b0;

    always @(posedge lor)
        if (watching)
            false_flags++;

    task automatic run(input string name, input real div_mhz, input int limit_ns);
        real last_edge;
        real flagged;
        div_half_period = 500.0 / div_mhz;
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;

        // Normal running raises no flag, from the resets' release on
        false_flags = 0;
        watching = 1'b1;
        #5000;
        watching = 1'b0;
        if (false_flags != 0) begin
            $display("FAIL %s: lor rose %0d times with the reference running", name, false_flags);
            failures++;
        end

        // Stop the reference just after a rising edge
        @(posedge clk);
        last_edge = $realtime;
        #1;
        reference_on = 1'b0;
        wait (lor || $realtime > last_edge + 1000.0);
        flagged = $realtime - last_edge;
        if (!lor || flagged > limit_ns) begin
            $display("FAIL %s: lor %0d after %.1f ns, limit %0d ns", name, lor, flagged, limit_ns);
            failures++;
        end else begin
            $display("ok   %s: lor %.1f ns after the last reference edge", name, flagged);
        end

        // lor holds until the reference domain acknowledges it, and then falls
        #300;
        acknowledging = 1'b0;
        reference_on = 1'b1;
        #200;
        if (!lor) begin
            $display("FAIL %s: lor fell without an acknowledgement", name);
            failures++;
        end
        acknowledging = 1'b1;
        #200;
        if (lor) begin
            $display("FAIL %s: lor still high 200 ns after the reference returned", name);
            failures++;
        end
    endtask

    initial begin
        // In lock the divider runs at 100 MHz, so lor comes within 6 reference periods. Band
        // search trials run it from 52 MHz up, where three sample periods are the bound.
        run("divider at 100 MHz, in lock", 100.0, 60);
        run("divider at 125 MHz", 125.0, 48);
        run("divider at 62.5 MHz", 62.5, 96);
        run("divider at 52 MHz", 52.0, 116);
        run("divider at 200 MHz", 200.0, 30);

        if (failures != 0)
            $fatal(1, "FAIL tb_lor_detect: %0d failures", failures);
        $display("PASS tb_lor_detect");
        $finish;
    end

endmodule
