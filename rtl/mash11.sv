// MASH 1-1 modulator for the divider ratio, running on the falling reference edge.
// A non-zero fraction gets a pseudo-random bit added at its LSB to break idle tones.
// q_acc is the running sum of (ratio - N) in DCO periods with 16 fractional bits, where N
// includes that dither bit, because the divider really runs at the dithered N and a ramp of
// half an LSB per cycle would otherwise build up in q_acc.
module mash11 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [19:0]        n_word,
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

    assign integer_part = n_word[19:16];
    assign fraction     = n_word[15:0];
    assign dither       = (fraction != 16'd0) && lfsr[0];

    // Two accumulators
    logic [16:0] input_word;
    logic [16:0] sum1;
    logic [16:0] sum2;
    logic        carry1;
    logic        carry2;

    assign input_word = {1'b0, fraction} + {16'd0, dither};
    assign sum1       = {1'b0, error1} + input_word;
    assign carry1     = sum1[16];
    assign sum2       = {1'b0, error2} + {1'b0, sum1[15:0]};
    assign carry2     = sum2[16];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr            <= LFSR_SEED;
            error1          <= '0;
            error2          <= '0;
            carry2_previous <= 1'b0;
            ratio           <= 4'd8;
            q_acc           <= '0;
        end else begin
            lfsr            <= {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hB400 : 16'h0000);
            error1          <= sum1[15:0];
            error2          <= sum2[15:0];
            carry2_previous <= carry2;
            ratio           <= integer_part + {3'd0, carry1} + {3'd0, carry2} - {3'd0, carry2_previous};
            q_acc           <= $signed({2'b00, error2}) - $signed({2'b00, sum2[15:0]});
        end
    end

endmodule
