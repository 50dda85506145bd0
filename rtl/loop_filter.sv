// Proportional-integral loop filter from the TDC reading to the DCO fine code.
// The phase error is mid-rise in half-LSB units, e = sign x (2 count + 1), less the modulator's
// accumulated error scaled by kc = 51/N. The integrator and the fine word are kept in units of
// 1/4096 fine code, and the fine word's four fractional bits reach the 8-bit code through a
// first-order dither.
module loop_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [27:0]        q,
    input  logic               sign,
    input  logic signed [17:0] q_acc,
    input  logic [15:0]        kc,
    input  logic [1:0]         q_delay,
    input  logic [7:0]         kp,
    input  logic [7:0]         ki,
    input  logic               gear,
    input  logic               load,
    input  logic [7:0]         fine_init,
    output logic [7:0]         fine,
    output logic signed [11:0] e_out
);

    // 255 and 15/16 codes
    localparam logic signed [31:0] FINE_MAX = 32'sh000F_FF00;

    // Modulator error aligned to the divider edge. The behavioural loop needs q_delay = 1 for a
    // divider that ends its current output cycle with the ratio it loads, and 2 for one that
    // applies it to the next cycle.
    logic signed [17:0] q_history [3];
    logic signed [17:0] q_aligned;

    always_comb begin
        case (q_delay)
            2'd0:    q_aligned = q_acc;
            2'd1:    q_aligned = q_history[0];
            2'd2:    q_aligned = q_history[1];
            default: q_aligned = q_history[2];
        endcase
    end

    // Phase error in half-LSB
    logic [4:0]         count;
    logic signed [11:0] magnitude;
    logic signed [11:0] raw_error;
    logic signed [34:0] cancel_product;
    logic signed [11:0] cancel;
    logic signed [11:0] error;

    popcount #(.WIDTH(28)) line_count (.bits(q), .count(count));

    assign magnitude = $signed({6'd0, count, 1'b1});
    assign raw_error = sign ? magnitude : -magnitude;

    // kc has 8 and q_acc 16 fractional bits, and half-LSB units double the product
    assign cancel_product = $signed({1'b0, kc}) * q_aligned;
    assign cancel         = 12'((cancel_product + 35'sd4194304) >>> 23);
    assign error          = raw_error - cancel;

    // PI in 1/4096 code
    logic [9:0]         kp_geared;
    logic [11:0]        ki_geared;
    logic signed [31:0] integrator;
    logic signed [31:0] proportional;
    logic signed [31:0] increment;
    logic signed [31:0] fine_sum;
    logic signed [31:0] integrator_sum;
    logic [11:0]        fine_word;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [31:0] fine_clamped;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [31:0] integrator_next;

    assign kp_geared = gear ? {kp, 2'b00} : {2'b00, kp};
    assign ki_geared = gear ? {ki, 4'b0000} : {4'b0000, ki};

    assign proportional   = 32'(error) * $signed({22'd0, kp_geared}) * 32'sd128;
    assign increment      = 32'(error) * $signed({20'd0, ki_geared}) * 32'sd2;
    assign fine_sum       = integrator + proportional;
    assign integrator_sum = integrator + increment;

    always_comb begin
        if (fine_sum < 0)
            fine_clamped = '0;
        else if (fine_sum > FINE_MAX)
            fine_clamped = FINE_MAX;
        else
            fine_clamped = fine_sum;

        if (integrator_sum < 0)
            integrator_next = '0;
        else if (integrator_sum > FINE_MAX)
            integrator_next = FINE_MAX;
        else
            integrator_next = integrator_sum;
    end

    // 8.4 fine word, dropping the bits below 1/16 code
    assign fine_word = fine_clamped[19:8];

    // First-order dither of the top four fractional bits
    logic [3:0] dither_acc;
    logic [4:0] dither_sum;
    logic [8:0] fine_dithered;

    assign dither_sum    = {1'b0, dither_acc} + {1'b0, fine_word[3:0]};
    assign fine_dithered = {1'b0, fine_word[11:4]} + {8'd0, dither_sum[4]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_history[0] <= '0;
            q_history[1] <= '0;
            q_history[2] <= '0;
            integrator   <= 32'sd128 <<< 12;
            dither_acc   <= '0;
            fine         <= 8'd128;
            e_out        <= '0;
        end else begin
            q_history[0] <= q_acc;
            q_history[1] <= q_history[0];
            q_history[2] <= q_history[1];
            e_out        <= error;

            if (load) begin
                integrator <= 32'($unsigned(fine_init)) <<< 12;
                dither_acc <= '0;
                fine       <= fine_init;
            end else begin
                integrator <= integrator_next;
                dither_acc <= dither_sum[3:0];
                fine       <= fine_dithered[8] ? 8'd255 : fine_dithered[7:0];
            end
        end
    end

endmodule
