// Proportional-integral loop filter from the registered TDC word to the DCO fine code.
// The phase error is mid-rise in half-LSB units, e = sign x (2 count + 1), less the modulator's
// accumulated error scaled by kc = 51/N. Three register stages follow the registered word
// (cancelled error, gain products, integrator and fine code), so a word registered on edge k
// reaches fine on edge k + 3. The integrator and the fine word are kept in 1/4096 fine code, and
// the four fractional bits that reach the 8-bit code go through a first-order dither.
module loop_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [27:0]        q_word,
    input  logic               sign_word,
    input  logic signed [17:0] q_acc,
    input  logic [7:0]         kc,
    input  logic [1:0]         q_delay,
    input  logic [7:0]         kp,
    input  logic [7:0]         ki,
    input  logic               gear,
    input  logic               load,
    input  logic               hold,
    input  logic [7:0]         fine_init,
    input  logic [7:0]         band_step,
    input  logic               track_up,
    input  logic               track_down,
    output logic [7:0]         fine,
    output logic signed [11:0] error,
    output logic [7:0]         integrator_code
);

    // Modulator error aligned to the divider edge: q_delay = 1 for a divider that ends its
    // current output cycle with the ratio it loads, and 2 for one that applies it to the next
    // cycle. q_delay = 0 acts as 1, because q_acc itself changes on the falling edge and would
    // leave the product half a period.
    logic signed [17:0] q_history [3];
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [17:0] q_aligned;
    /* verilator lint_on UNUSEDSIGNAL */

    always_comb begin
        case (q_delay)
            2'd0,
            2'd1:    q_aligned = q_history[0];
            2'd2:    q_aligned = q_history[1];
            default: q_aligned = q_history[2];
        endcase
    end

    // Cancellation, registered beside the TDC word. kc comes rounded to 4.4 and q_acc is used
    // to 1/256 of a DCO period, which keeps the product to 8 x 10 bits and moves the cancelled
    // error by well under one half-LSB.
    logic signed [9:0]  q_short;
    logic signed [18:0] cancel_product;
    logic signed [7:0]  cancel;

    assign q_short        = q_aligned[17:8];
    // 12 fractional bits, doubled for half-LSB units, with the rounding term in the same sum
    assign cancel_product = $signed({1'b0, kc}) * q_short + 19'sd1024;

    // Stage 1: phase error in half-LSB, at most 57 + 41
    logic [4:0]        count;
    logic signed [7:0] magnitude;
    logic signed [7:0] raw_error;
    logic signed [7:0] error_short;

    popcount #(.WIDTH(28)) line_count (.bits(q_word), .count(count));

    // -(2 count + 1) is the complement of 2 count, so no negation is needed
    assign magnitude = $signed({2'd0, count, 1'b1});
    assign raw_error = sign_word ? magnitude : ~$signed({2'd0, count, 1'b0});
    assign error     = 12'(error_short);

    // Stage 2: gain products in 1/4096 code, both four times higher with the gear. The
    // proportional term is saturated to 22 bits, more than the whole fine range.
    localparam logic signed [24:0] PRODUCT_MAX = 25'sh1F_FFFF;
    localparam logic signed [24:0] PRODUCT_MIN = -25'sh1F_FFFF;

    logic signed [15:0] kp_product;
    logic signed [15:0] ki_product;
    logic signed [24:0] proportional_full;
    logic signed [21:0] proportional;
    logic signed [21:0] increment;

    assign kp_product = error_short * $signed({1'b0, kp});
    assign ki_product = error_short * $signed({1'b0, ki});

    assign proportional_full = gear ? 25'(kp_product) <<< 9 : 25'(kp_product) <<< 7;

    // When the gear drops, the proportional term falls to a quarter. The integrator takes half
    // of the last geared term on that edge, so the fine code jumps by a quarter of it where it
    // would jump by three quarters. A shift keeps an adder off the path.
    logic gear_last;

    function automatic logic signed [21:0] saturate(input logic signed [24:0] value);
        if (value > PRODUCT_MAX)
            return PRODUCT_MAX[21:0];
        if (value < PRODUCT_MIN)
            return PRODUCT_MIN[21:0];
        return value[21:0];
    endfunction

    // Stage 3: integrator and fine word, each clamped to 0 to 255 15/16 codes
    logic signed [22:0] integrator;
    logic signed [22:0] fine_sum;
    logic signed [22:0] integrator_sum;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [19:0]        fine_clamped;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [19:0]        integrator_next;
    logic [11:0]        fine_word;

    function automatic logic [19:0] clamp(input logic signed [22:0] value);
        if (value < 0)
            return 20'd0;
        if (value > 23'sh0F_FF00)
            return 20'hF_FF00;
        return value[19:0];
    endfunction

    // Carry-select sums, with the halves kept as named nets as in mash11
    logic signed [22:0] proportional_wide;
    logic signed [22:0] increment_wide;
    (* keep *) logic [12:0] fine_low;
    (* keep *) logic [10:0] fine_high;
    (* keep *) logic [10:0] fine_high_carry;
    (* keep *) logic [12:0] integrator_low;
    (* keep *) logic [10:0] integrator_high;
    (* keep *) logic [10:0] integrator_high_carry;

    assign proportional_wide     = 23'(proportional);
    assign increment_wide        = 23'(increment);
    assign fine_low              = {1'b0, integrator[11:0]} + {1'b0, proportional_wide[11:0]};
    assign fine_high             = integrator[22:12] + proportional_wide[22:12];
    assign fine_high_carry       = integrator[22:12] + proportional_wide[22:12] + 11'd1;
    assign fine_sum              = fine_low[12] ? {fine_high_carry, fine_low[11:0]}
                                                : {fine_high, fine_low[11:0]};
    assign integrator_low        = {1'b0, integrator[11:0]} + {1'b0, increment_wide[11:0]};
    assign integrator_high       = integrator[22:12] + increment_wide[22:12];
    assign integrator_high_carry = integrator[22:12] + increment_wide[22:12] + 11'd1;
    assign integrator_sum        = integrator_low[12] ? {integrator_high_carry, integrator_low[11:0]}
                                                      : {integrator_high, integrator_low[11:0]};
    assign fine_clamped    = clamp(fine_sum);
    assign integrator_next = clamp(integrator_sum);

    // 8.4 fine word, dropping the bits below 1/16 code
    assign fine_word = fine_clamped[19:8];

    // First-order dither of the top four fractional bits
    logic [3:0] dither_acc;
    logic [4:0] dither_sum;
    logic [8:0] fine_dithered;

    assign dither_sum    = {1'b0, dither_acc} + {1'b0, fine_word[3:0]};
    assign fine_dithered = {1'b0, fine_word[11:4]} + {8'd0, dither_sum[4]};

    // A band step moves the integrator and the fine code by the band step on the edge that
    // moves the band, and skips that cycle's integration
    logic signed [22:0] step_word;
    logic signed [9:0]  fine_stepped;

    assign step_word    = $signed({3'd0, band_step, 12'd0});
    assign fine_stepped = track_up ? $signed({2'b00, fine}) - $signed({2'b00, band_step})
                                   : $signed({2'b00, fine}) + $signed({2'b00, band_step});

    assign integrator_code = integrator[19:12];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q_history[0] <= '0;
            q_history[1] <= '0;
            q_history[2] <= '0;
            cancel       <= '0;
            error_short  <= '0;
            proportional <= '0;
            increment    <= '0;
            gear_last    <= 1'b0;
            integrator   <= 23'sd128 <<< 12;
            dither_acc   <= '0;
            fine         <= 8'd128;
        end else begin
            q_history[0] <= q_acc;
            q_history[1] <= q_history[0];
            q_history[2] <= q_history[1];
            cancel       <= 8'(cancel_product >>> 11);
            error_short  <= raw_error - cancel;
            proportional <= saturate(proportional_full);
            gear_last    <= gear;
            if (gear)
                increment <= 22'(ki_product) <<< 3;
            else if (gear_last)
                increment <= proportional >>> 1;
            else
                increment <= 22'(ki_product) <<< 1;

            if (load) begin
                integrator <= $signed({3'd0, fine_init, 12'd0});
                dither_acc <= '0;
                fine       <= fine_init;
            end else if (track_up || track_down) begin
                integrator <= $signed({3'd0, clamp(track_up ? integrator - step_word : integrator + step_word)});
                if (fine_stepped < 0)
                    fine <= 8'd0;
                else if (fine_stepped > 10'sd255)
                    fine <= 8'd255;
                else
                    fine <= fine_stepped[7:0];
            end else if (!hold) begin
                integrator <= $signed({3'd0, integrator_next});
                dither_acc <= dither_sum[3:0];
                fine       <= fine_dithered[8] ? 8'd255 : fine_dithered[7:0];
            end
        end
    end

endmodule
