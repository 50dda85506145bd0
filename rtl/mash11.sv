// MASH 1-1 modulator for the divider ratio, on the falling reference edge. The second
// accumulator takes the first one's registered error and the first carry is delayed to match,
// so the ratio follows N one cycle late and q_acc is the running sum of (ratio - N) against that
// delayed N, in DCO periods with 16 fractional bits. A non-zero fraction gets a pseudo-random
// LSB to break idle tones, and N includes it, because the divider really runs at the dithered N.
module mash11 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [19:0]        n_word,
    input  logic               fixed,
    output logic [3:0]         ratio,
    output logic signed [17:0] q_acc
);

    localparam logic [15:0] LFSR_SEED = 16'hACE1;

    logic [3:0]  integer_part;
    logic [15:0] fraction;
    logic [15:0] lfsr;
    logic [15:0] error1;
    logic [15:0] error2;
    logic        carry2_previous;
    logic        dither;

    logic [19:0] n_word_q;
    logic        fixed_q;
    logic        fraction_q;

    // N and the band-search hold (fixed) retimed from the rising-edge domain. These flops have
    // no reset, so they follow their inputs through a reset and the first cycle after it already
    // has the right N.
    always_ff @(negedge clk) begin
        n_word_q   <= n_word;
        fixed_q    <= fixed;
        fraction_q <= n_word[15:0] != 16'd0;
    end

    assign integer_part = n_word_q[19:16];
    assign fraction     = n_word_q[15:0];
    assign dither       = fraction_q && lfsr[0];

    // Two accumulators, the dither bit entering as a carry. Each is a carry-select add of
    // four-bit segments, because the falling-edge flops leave these sums half a period.
    logic [15:0] sum1;
    logic [15:0] sum2;
    logic        carry1;
    logic        carry2;
    logic        carry1_previous;

    carry_select #(.WIDTH(16), .SEGMENT(4)) first_adder (
        .a         (error1),
        .b         (fraction),
        .carry_in  (dither),
        .sum       (sum1),
        .carry_out (carry1)
    );

    carry_select #(.WIDTH(16), .SEGMENT(4)) second_adder (
        .a         (error2),
        .b         (error1),
        .carry_in  (1'b0),
        .sum       (sum2),
        .carry_out (carry2)
    );

    // Ratio and accumulated error, prepared from registers so that carry2 only selects.
    // With e2' = e2 + e1 - carry2 x 2^16, the error e2 - e2' is carry2 x 2^16 - e1.
    logic [3:0]         ratio_base;
    logic [3:0]         ratio_next;
    logic signed [17:0] error_no_carry;
    logic signed [17:0] error_carry;

    assign ratio_base     = integer_part + {3'd0, carry1_previous} - {3'd0, carry2_previous};
    assign ratio_next     = carry2 ? ratio_base + 4'd1 : ratio_base;

    // The ratio's top bit is held inverted, so that every ratio flop resets to zero. The kit has
    // no set flop on the falling edge, and a rising-edge one behind a clock inverter left the
    // ratio too late for the divider at the slow corner.
    logic [3:0] ratio_held;

    assign ratio = ratio_held ^ 4'b1000;
    assign error_no_carry = -$signed({2'b00, error1});
    assign error_carry    = 18'sd65536 - $signed({2'b00, error1});

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr            <= LFSR_SEED;
            error1          <= '0;
            error2          <= '0;
            carry1_previous <= 1'b0;
            carry2_previous <= 1'b0;
            ratio_held      <= 4'd0;
            q_acc           <= '0;
        end else if (fixed_q) begin
            // Cleared while band search holds the ratio, so that after a write of N an integer N
            // runs at its own ratio alone and not at a pattern left over from the old fraction
            lfsr            <= {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hB400 : 16'h0000);
            error1          <= '0;
            error2          <= '0;
            carry1_previous <= 1'b0;
            carry2_previous <= 1'b0;
            ratio_held      <= 4'd0;
            q_acc           <= '0;
        end else begin
            lfsr            <= {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hB400 : 16'h0000);
            error1          <= sum1;
            error2          <= sum2;
            carry1_previous <= carry1;
            carry2_previous <= carry2;
            ratio_held      <= ratio_next ^ 4'b1000;
            q_acc           <= carry2 ? error_carry : error_no_carry;
        end
    end

endmodule
