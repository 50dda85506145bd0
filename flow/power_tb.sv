// Routed caddis_logic replayed on the logic inputs of a model run, dumped over a window
`timescale 1ps / 1ps

module power_tb;

    reg         clk = 1'b0;
    reg         div_clk = 1'b0;
    reg         rst_n = 1'b0;
    reg         bypass = 1'b0;
    reg         sign = 1'b0;
    reg  [27:0] q = 28'd0;
    reg  [4:0]  reg_addr = 5'd0;
    reg  [15:0] reg_wdata = 16'd0;
    reg         reg_write = 1'b0;

    wire [15:0] reg_rdata;
    wire        en_bias;
    wire        en_ldo;
    wire        fast_start;
    wire        en_dco;
    wire        comp;
    wire        phase;
    wire [5:0]  pvt_cap;
    wire [1:0]  tdc_coarse;
    wire [2:0]  dco_range;
    wire [3:0]  band;
    wire [7:0]  fine;
    wire [3:0]  ratio;
    wire        cal_fail;
    wire        lock;
    wire        lol;
    wire        lor;
    wire        sel;
    wire        force_ref;

    caddis_logic dut (
        .clk        (clk),
        .div_clk    (div_clk),
        .rst_n      (rst_n),
        .q          (q),
        .sign       (sign),
        .bypass     (bypass),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .reg_rdata  (reg_rdata),
        .en_bias    (en_bias),
        .en_ldo     (en_ldo),
        .fast_start (fast_start),
        .en_dco     (en_dco),
        .comp       (comp),
        .phase      (phase),
        .pvt_cap    (pvt_cap),
        .tdc_coarse (tdc_coarse),
        .dco_range  (dco_range),
        .band       (band),
        .fine       (fine),
        .ratio      (ratio),
        .cal_fail   (cal_fail),
        .lock       (lock),
        .lol        (lol),
        .lor        (lor),
        .sel        (sel),
        .force_ref  (force_ref)
    );

    function automatic level(input integer value);
        level = value == 2 ? 1'bx : value[0];
    endfunction

    // Stimulus, one 'time_ps index value' line an event
    reg [1023:0] stimulus_path;
    reg [1023:0] dump_path;
    reg [63:0]   event_time;
    integer      file;
    integer      index;
    integer      value;
    reg [63:0]   start;
    reg [63:0]   stop;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("dump=%s", dump_path)
                || !$value$plusargs("start=%d", start) || !$value$plusargs("stop=%d", stop)) begin
            $display("FAIL power_tb: +stimulus, +dump, +start and +stop are needed");
            $finish_and_return(1);
        end
        file = $fopen(stimulus_path, "r");
        if (file == 0) begin
            $display("FAIL power_tb: cannot open the stimulus");
            $finish_and_return(1);
        end
        while ($fscanf(file, "%d %d %d\n", event_time, index, value) == 3) begin
            if (event_time > $time)
                #(event_time - $time);
            case (index)
                0:       clk = level(value);
                1:       div_clk = level(value);
                2:       rst_n = level(value);
                3:       bypass = level(value);
                4:       sign = level(value);
                33:      reg_addr = value;
                34:      reg_wdata = value;
                35:      reg_write = level(value);
                default: q[index - 5] = level(value);
            endcase
        end
    end

    // Switching over the window only
    initial begin
        #(start);
        $dumpfile(dump_path);
        $dumpvars(0, dut);
        #(stop - start);
        $dumpflush;
        $display("PASS power_tb");
        $finish;
    end

    // Fine code in mid-cycle and the first lock, for the comparison with the model run
    always @(posedge clk) begin
        #5000;
        $display("sample %0d %0d %0d", $time, fine, lock);
    end

    always @(posedge lock)
        $display("lock %0d", $time);

endmodule
