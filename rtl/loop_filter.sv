// Proportional-integral loop filter from the registered TDC word to the DCO fine code.
// The phase error is mid-rise in half-LSB units, e = sign x (2 count + 1), less the modulator's
// accumulated error scaled by kc = 51/N. Three register stages follow the registered word
// (cancelled error, gain products, integrator and fine code), so a word registered on edge k
// reaches fine on edge k + 3. The integrator and the fine word are kept in 1/4096 fine code, and
// the four fractional bits that reach the 8-bit code go through a first-order dither. The word
// arrives as the counts of its groups of four taps, complemented when its sign is negative. The
// acquisition gear doubles kp and quadruples ki, and on the edge where it drops the integrator
// takes the half of the proportional term that goes away, so the fine code carries on without a
// step.
module loop_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [20:0]        line_groups,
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
    input  logic               request_up,
    input  logic               request_down,
    output logic [7:0]         fine,
    output logic signed [11:0] error,
    output logic [7:0]         integrator_code
);

    // Modulator error aligned to the divider edge: q_delay = 1 for a divider that ends its
    // current output cycle with the ratio it loads, and 2 for one that applies it to the next
    // cycle. q_delay = 0 acts as 1, because q_acc itself changes on the falling edge and would
    // leave the product half a period. The tap is chosen a stage early, and its partial products
    // for the cancellation are registered, so the product's sum starts from registers.
    logic signed [17:0] q_history [2];
    logic signed [17:0] q_tap;

    always_comb begin
        case (q_delay)
            2'd0,
            2'd1:    q_tap = q_acc;
            2'd2:    q_tap = q_history[0];
            default: q_tap = q_history[1];
        endcase
    end

    // The gains are copied into the filter's own flops, one cycle behind the register file. Those
    // reset to zero, while the register file's reset values make some of its flops set-type
    // flops, which are slower to drive the multipliers.
    logic [7:0] kp_copy;
    logic [7:0] ki_copy;

    // Cancellation, registered beside the TDC word. kc comes rounded to 4.4 and q_acc is used
    // to 1/256 of a DCO period, which keeps the product to 8 x 10 bits and moves the cancelled
    // error by well under one half-LSB. kc changes only when it is written, so it is held as the
    // five radix-4 Booth digits of {0, kc} (negate, double, single), and the product is five
    // partial products of q rather than eight. The partial products are formed from the tap
    // and registered (booth_rows). The digits' negations and the rounding term (12 fractional
    // bits, doubled for half-LSB units) are summed once into booth_offset.
    logic [14:0]        booth_digit;
    logic [14:0]        booth_next;
    logic [18:0]        booth_offset;
    logic [18:0]        booth_offset_next;
    logic signed [9:0]  q_short;
    logic [54:0]        booth_rows;
    logic [54:0]        booth_rows_next;
    logic [18:0]        cancel_product;
    logic signed [7:0]  cancel;

    always_comb begin
        logic [10:0] bits;
        bits = {2'b0, kc, 1'b0};
        booth_offset_next = 19'd1024;
        for (int i = 0; i < 5; i++) begin
            case (bits[2 * i +: 3])
                3'b001, 3'b010: booth_next[3 * i +: 3] = 3'b001;
                3'b011:         booth_next[3 * i +: 3] = 3'b010;
                3'b100:         booth_next[3 * i +: 3] = 3'b110;
                3'b101, 3'b110: booth_next[3 * i +: 3] = 3'b101;
                default:        booth_next[3 * i +: 3] = 3'b000;
            endcase
            if (booth_next[3 * i + 2])
                booth_offset_next = booth_offset_next + (19'd1 << (2 * i));
        end
    end

    assign q_short = q_tap[17:8];

    always_comb begin
        logic [10:0] multiple;
        for (int i = 0; i < 5; i++) begin
            if (booth_digit[3 * i + 1])
                multiple = {q_short, 1'b0};
            else if (booth_digit[3 * i])
                multiple = 11'(q_short);
            else
                multiple = '0;
            if (booth_digit[3 * i + 2])
                multiple = ~multiple;
            booth_rows_next[11 * i +: 11] = multiple;
        end
    end

    always_comb begin
        cancel_product = booth_offset;
        for (int i = 0; i < 5; i++)
            cancel_product = cancel_product
                             + (19'($signed(booth_rows[11 * i +: 11])) << (2 * i));
    end

    // Stage 1: phase error in half-LSB, at most 57 + 41. With a negative sign we count the
    // zeros, since -(2 count + 1) = 2 (28 - count) - 57, so the sign only sets a constant. The
    // constant and the cancellation are added into the same sum as the group counts, so that one
    // adder tree ends in one carry chain rather than a popcount followed by a subtraction.
    logic [7:0] error_offset;
    logic [7:0] error_next;

    assign error_offset = sign_word ? 8'd2 : 8'hC8;

    always_comb begin
        error_next = ~cancel + error_offset;
        for (int g = 0; g < 7; g++)
            error_next = error_next + {4'd0, line_groups[3 * g +: 3], 1'b0};
    end

    // Each product reads its own copy of the error, to halve the fanout at its input. keep
    // stops synthesis merging the copies.
    logic signed [7:0] error_short;
    logic signed [7:0] error_for_kp;
    logic signed [7:0] error_for_ki;

    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_short <= '0;
        else
            error_short <= error_next;
    end

    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_for_kp <= '0;
        else
            error_for_kp <= error_next;
    end

    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_for_ki <= '0;
        else
            error_for_ki <= error_next;
    end

    assign error = 12'(error_short);

    // Stage 2: gain products. They are registered as they leave the multipliers, with the
    // gear as it was on that edge, and the shifts to 1/4096 code (twice kp and four times ki
    // with the gear) are made in stage 3, so nothing sits behind a multiplier.
    logic signed [15:0] kp_product;
    logic signed [15:0] ki_product;
    logic signed [15:0] proportional_product;
    logic signed [15:0] integral_product;

    // The sequencer decodes gear from its counter late in the cycle, so the filter takes it a
    // cycle later from its own flop, which keeps the decode off the release share's path. The
    // gear as registered beside the products is then held in three flops (the integral term, and
    // the low and high bits of the proportional term), because one flop would drive about 60 loads.
    logic gear_delayed;
    logic geared_integral;
    logic geared_low;
    logic geared_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gear_delayed <= 1'b0;
        else
            gear_delayed <= gear;
    end

    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            geared_integral <= 1'b0;
        else
            geared_integral <= gear_delayed;
    end

    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            geared_low <= 1'b0;
        else
            geared_low <= gear_delayed;
    end

    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            geared_high <= 1'b0;
        else
            geared_high <= gear_delayed;
    end

    assign kp_product = error_for_kp * $signed({1'b0, kp_copy});
    assign ki_product = error_for_ki * $signed({1'b0, ki_copy});

    // Stage 3: integrator and fine word, each held to 0 to 256 codes less one LSB. The register
    // keeps the integrator's sum before that clamp, and every reader clamps it, so the clamp
    // sits ahead of the adder, where it overlaps the operand selection, rather than behind it.
    // The integrator cannot leave the range by more than one increment and one release share,
    // and 24 bits hold that.
    logic signed [23:0] integrator;
    logic [19:0]        integrator_value;

    assign integrator_value = integrator[23]    ? 20'd0
                            : |integrator[22:20] ? 20'hF_FFFF
                            : integrator[19:0];
    assign integrator_code  = integrator_value[19:12];

    // Proportional term in 1/4096 code, up to 25 bits. The fine sum is wide enough to take it
    // whole, so it is not saturated on the way.
    logic signed [24:0] proportional;
    logic [24:0]        proportional_geared;
    logic [24:0]        proportional_plain;

    assign proportional_geared = 25'(proportional_product) <<< 8;
    assign proportional_plain  = 25'(proportional_product) <<< 7;
    assign proportional[12:0]  = geared_low ? proportional_geared[12:0] : proportional_plain[12:0];
    assign proportional[24:13] = geared_high ? proportional_geared[24:13]
                                             : proportional_plain[24:13];

    // A band step moves the integrator by the band step in place of that cycle's increment,
    // through the same adder. The band tracker's request comes a cycle ahead of its step, so the
    // step's operand is prepared in a register (side) and only one choice is left ahead of the
    // adder. The gear's share enters the same sum through a carry-save step.
    logic signed [23:0] step_word;
    logic signed [23:0] side_next;
    logic signed [23:0] side_operand;
    logic               use_side;
    logic               side_carry;
    logic               stepping;
    logic               stepping_up;
    logic [23:0]        integrator_operand;
    logic [23:0]        integrator_sum;
    logic               releasing;
    logic [23:0]        release_share;
    logic [23:0]        share_save;
    logic [23:0]        share_carry;

    assign step_word = $signed({4'd0, band_step, 12'd0});
    assign side_next = request_up ? ~step_word : step_word;

    always_comb begin
        if (use_side)
            integrator_operand = side_operand;
        else if (geared_integral)
            integrator_operand = 24'(integral_product) <<< 3;
        else
            integrator_operand = 24'(integral_product) <<< 1;
    end

    // When the gear drops, the proportional term falls to half. The integrator takes the half that
    // goes away on the same edge as that term's own increment, so the next fine code holds what
    // the lost half carried. Halving the geared term is exact, and the share is not saturated,
    // because a saturation test would sit ahead of the adder.
    assign releasing     = geared_high && !gear_delayed;
    assign release_share = releasing ? 24'(proportional >>> 1) : '0;
    assign share_save    = {4'd0, integrator_value} ^ integrator_operand ^ release_share;
    assign share_carry   = ({4'd0, integrator_value} & integrator_operand)
                           | ({4'd0, integrator_value} & release_share)
                           | (integrator_operand & release_share);

    carry_select #(.WIDTH(24), .SEGMENT(4)) integrator_adder (
        .a         (share_save),
        .b         ({share_carry[22:0], 1'b0}),
        .carry_in  (side_carry),
        .sum       (integrator_sum),
        .carry_out ()
    );

    // Fine word with its first-order dither. The dither accumulator is added at 1/16 code in the
    // same sum through a carry-save step, so the sum's bits 19 to 12 are the dithered code and
    // bits 11 to 8 the accumulator's next value. This gives the same code as clamping the sum to
    // 8.4 and dithering after. At either end the accumulator runs on where it would hold, which
    // keeps the end test off its path and only changes the dither's phase once the code leaves
    // the end.
    localparam int FINE_BITS = 26;

    logic [3:0]           dither_acc;
    logic [FINE_BITS-1:0] integrator_wide;
    logic [FINE_BITS-1:0] proportional_wide;
    logic [FINE_BITS-1:0] dither_word;
    logic [FINE_BITS-1:0] save_sum;
    logic [FINE_BITS-1:0] carry_bits;
    logic [FINE_BITS-1:0] fine_total;
    logic                 fine_low;
    logic                 fine_high;

    assign integrator_wide   = FINE_BITS'(integrator_value);
    assign proportional_wide = FINE_BITS'(proportional);
    assign dither_word       = FINE_BITS'({dither_acc, 8'd0});
    assign save_sum          = integrator_wide ^ proportional_wide ^ dither_word;
    assign carry_bits        = (integrator_wide & proportional_wide) | (integrator_wide & dither_word)
                               | (proportional_wide & dither_word);

    carry_select #(.WIDTH(FINE_BITS), .SEGMENT(4)) fine_adder (
        .a         (save_sum),
        .b         ({carry_bits[FINE_BITS-2:0], 1'b0}),
        .carry_in  (1'b0),
        .sum       (fine_total),
        .carry_out ()
    );

    assign fine_low  = fine_total[FINE_BITS-1];
    assign fine_high = !fine_total[FINE_BITS-1] && |fine_total[FINE_BITS-2:20];

    // On a band step the fine code moves by the band step at once, without dither
    logic signed [9:0] fine_stepped;

    assign fine_stepped = stepping_up ? $signed({2'b00, fine}) - $signed({2'b00, band_step})
                                      : $signed({2'b00, fine}) + $signed({2'b00, band_step});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            booth_digit  <= '0;
            booth_offset <= '0;
            kp_copy      <= '0;
            ki_copy      <= '0;
            q_history[0] <= '0;
            q_history[1] <= '0;
            booth_rows   <= '0;
            cancel       <= '0;
            proportional_product <= '0;
            integral_product     <= '0;
            side_operand         <= '0;
            use_side             <= 1'b0;
            side_carry           <= 1'b0;
            stepping             <= 1'b0;
            stepping_up          <= 1'b0;
            integrator   <= 24'sd128 <<< 12;
            dither_acc   <= '0;
            fine         <= 8'd128;
        end else begin
            booth_digit  <= booth_next;
            booth_offset <= booth_offset_next;
            kp_copy      <= kp;
            ki_copy      <= ki;
            q_history[0] <= q_acc;
            q_history[1] <= q_history[0];
            booth_rows   <= booth_rows_next;
            cancel       <= 8'($signed(cancel_product) >>> 11);
            proportional_product <= kp_product;
            integral_product     <= ki_product;
            side_operand         <= side_next;
            use_side             <= request_up || request_down;
            side_carry           <= request_up;
            stepping             <= request_up || request_down;
            stepping_up          <= request_up;

            if (load) begin
                integrator <= $signed({4'd0, fine_init, 12'd0});
                dither_acc <= '0;
                fine       <= fine_init;
            end else if (stepping) begin
                integrator <= integrator_sum;
                if (fine_stepped < 0)
                    fine <= 8'd0;
                else if (fine_stepped > 10'sd255)
                    fine <= 8'd255;
                else
                    fine <= fine_stepped[7:0];
            end else if (!hold) begin
                integrator <= integrator_sum;
                dither_acc <= fine_total[11:8];
                if (fine_low)
                    fine <= 8'd0;
                else if (fine_high)
                    fine <= 8'd255;
                else
                    fine <= fine_total[19:12];
            end
        end
    end

endmodule
