// TDC compensation. We first step the coarse trim with PVT_CAP at 32, waiting 64 cycles after
// each step for ibias_tdc, until the count sum is within the bank's reach of 50. PVT_CAP then
// walks from 32 one code every two cycles, high phase first and low phase second, toward a sum
// of 50 (a mean of 25 taps). A code's sum is known only after later codes are applied, so every
// sum is kept with its code and the walk holds at the first code whose sum is 50 or steps back
// to the nearer of the two codes whose sums lie across 50.
module tdc_cal #(
    parameter int COARSE_REACH = 3
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fall_rst_n,
    input  logic        start,
    input  logic        skip_coarse,
    input  logic        skip_walk,
    input  logic [1:0]  coarse_init,
    input  logic [20:0] line_groups,
    input  logic        sign_word,
    output logic [5:0]  pvt_cap,
    output logic [1:0]  tdc_coarse,
    output logic        comp,
    output logic        phase,
    output logic        busy,
    output logic        done,
    output logic        cal_fail
);

    localparam logic [5:0] START_CODE    = 6'd32;
    localparam logic [6:0] TARGET_SUM    = 7'd50;
    localparam logic [6:0] SETTLE_CYCLES = 7'd64;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COARSE,
        WALK
    } state_t;

    state_t     state;
    logic [6:0] wait_count;
    logic       ending;

    // The trim idles once it is done, so its clock runs from a start to the cycle after its
    // last code, whose falling edge launches the final trims
    logic clk_gated;

    clock_gate gate (.clk(clk), .enable(start || state != IDLE || ending), .gated(clk_gated));

    // Trim codes, decided on the rising edge and launched on the falling one
    logic [5:0] code;
    logic [1:0] coarse;

    // Code pipeline. The front end measures the high phase in the first cycle of a code
    // (second_cycle low) and the low phase on its delayed reference in the second. The high
    // word is in q_word on the first rising edge after the code ends and the low word on the
    // next one.
    logic       second_cycle;
    logic       pending;
    logic [5:0] pending_code;
    logic       high_taken;
    logic [4:0] word_count;
    logic [4:0] high_count;

    logic [4:0] line_count;

    always_comb begin
        line_count = '0;
        for (int g = 0; g < 7; g++)
            line_count = line_count + 5'(line_groups[3 * g +: 3]);
    end

    assign word_count = sign_word ? line_count : 5'd28 - line_count;

    // Sum of the latest measured code, and the sum kept before it. The two counts are
    // registered apart, and their sum a cycle later, because a decision reads the counts only
    // two cycles after they are taken.
    logic [4:0] low_kept;
    logic [4:0] high_kept;
    logic [6:0] sum;
    logic [5:0] sum_code;
    logic       sum_valid;
    logic [6:0] previous_sum;
    logic [5:0] previous_code;
    logic       have_previous;

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n)
            sum <= '0;
        else
            sum <= 7'(low_kept) + 7'(high_kept);
    end

    // Walk decision
    logic       reached;
    logic       above;
    logic       crossed;
    logic       at_end;
    logic [6:0] distance;
    logic [6:0] distance_previous;
    logic [5:0] next_code;

    assign reached           = sum == TARGET_SUM;
    assign above             = sum > TARGET_SUM;
    assign crossed           = have_previous && ((previous_sum > TARGET_SUM) != above);
    assign at_end            = (sum_code == 6'd63 && above) || (sum_code == 6'd0 && !above);
    assign distance          = above ? sum - TARGET_SUM : TARGET_SUM - sum;
    assign distance_previous = previous_sum > TARGET_SUM ? previous_sum - TARGET_SUM
                                                         : TARGET_SUM - previous_sum;

    // A sum above 50 means a short step, so the code moves up to slow the cells
    always_comb begin
        if (!sum_valid)
            next_code = code;
        else if (above)
            next_code = code == 6'd63 ? code : code + 6'd1;
        else
            next_code = code == 6'd0 ? code : code - 6'd1;
    end

    // Coarse decision. A higher coarse code gives more current and a shorter step.
    logic       coarse_fits;
    logic       coarse_up;
    logic       coarse_moved;
    logic       coarse_was_up;

    assign coarse_fits = sum >= TARGET_SUM - 7'(COARSE_REACH) && sum <= TARGET_SUM + 7'(COARSE_REACH);
    assign coarse_up   = sum < TARGET_SUM;

    assign busy = state != IDLE;

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            wait_count    <= '0;
            ending        <= 1'b0;
            code          <= START_CODE;
            coarse        <= 2'd1;
            comp          <= 1'b0;
            done          <= 1'b0;
            cal_fail      <= 1'b0;
            second_cycle  <= 1'b0;
            pending       <= 1'b0;
            pending_code  <= START_CODE;
            high_taken    <= 1'b0;
            high_count    <= '0;
            low_kept      <= '0;
            high_kept     <= '0;
            sum_code      <= START_CODE;
            sum_valid     <= 1'b0;
            previous_sum  <= '0;
            previous_code <= START_CODE;
            have_previous <= 1'b0;
            coarse_moved  <= 1'b0;
            coarse_was_up <= 1'b0;
        end else if (start) begin
            ending        <= 1'b0;
            code          <= START_CODE;
            coarse        <= coarse_init;
            done          <= 1'b0;
            cal_fail      <= 1'b0;
            second_cycle  <= 1'b0;
            pending       <= 1'b0;
            high_taken    <= 1'b0;
            sum_valid     <= 1'b0;
            have_previous <= 1'b0;
            coarse_moved  <= 1'b0;
            wait_count    <= SETTLE_CYCLES;
            if (skip_coarse && skip_walk) begin
                state <= IDLE;
                comp  <= 1'b0;
                done  <= 1'b1;
            end else if (skip_coarse) begin
                state <= WALK;
                comp  <= 1'b1;
            end else begin
                state <= SETTLE;
                comp  <= 1'b1;
            end
        end else begin
            // comp falls a cycle after the last code, once the falling edge has launched it
            if (ending) begin
                comp   <= 1'b0;
                ending <= 1'b0;
            end

            // Two-cycle rhythm and the sum pipeline
            if (state == COARSE || state == WALK) begin
                second_cycle <= !second_cycle;
                if (second_cycle) begin
                    pending      <= 1'b1;
                    pending_code <= code;
                    low_kept     <= word_count;
                    high_kept    <= high_count;
                    sum_code     <= pending_code;
                    sum_valid    <= high_taken;
                    high_taken   <= 1'b0;
                end else begin
                    high_count <= word_count;
                    high_taken <= pending;
                    pending    <= 1'b0;
                end
            end

            case (state)
                SETTLE:
                    if (wait_count == 7'd1) begin
                        state        <= COARSE;
                        second_cycle <= 1'b0;
                        pending      <= 1'b0;
                        high_taken   <= 1'b0;
                        sum_valid    <= 1'b0;
                    end else begin
                        wait_count <= wait_count - 7'd1;
                    end

                // Keep this coarse code, or step it and wait again. The codes still in the
                // pipeline were measured at the kept coarse code, so the walk uses them.
                COARSE:
                    if (second_cycle && sum_valid) begin
                        if (coarse_fits
                                || (coarse_up && coarse == 2'd3)
                                || (!coarse_up && coarse == 2'd0)
                                || (coarse_moved && coarse_was_up != coarse_up)) begin
                            state <= WALK;
                            if (skip_walk) begin
                                state  <= IDLE;
                                ending <= 1'b1;
                                done   <= 1'b1;
                            end
                        end else begin
                            coarse        <= coarse_up ? coarse + 2'd1 : coarse - 2'd1;
                            coarse_moved  <= 1'b1;
                            coarse_was_up <= coarse_up;
                            wait_count    <= SETTLE_CYCLES;
                            state         <= SETTLE;
                        end
                    end

                // Hold at 50, at the nearer code across 50, or fail at either end
                WALK:
                    if (second_cycle) begin
                        if (sum_valid && (reached || crossed || at_end)) begin
                            state  <= IDLE;
                            done   <= 1'b1;
                            ending <= 1'b1;
                            if (crossed && !reached && distance_previous < distance)
                                code <= previous_code;
                            else
                                code <= sum_code;
                            cal_fail <= at_end && !reached && !crossed;
                        end else begin
                            code <= next_code;
                            if (sum_valid) begin
                                previous_sum  <= sum;
                                previous_code <= sum_code;
                                have_previous <= 1'b1;
                            end
                        end
                    end

                default: ;
            endcase
        end
    end

    // Launch on the falling edge. The front end latches phase only while the reference is low
    // and its delayed copy is high, after the stop of either window, so phase has no minimum
    // delay. It must reach the front end within 2 ns of the falling edge, before the delayed
    // reference falls at ff. At ss the low window ends up to 1.7 ns after this edge, so its last
    // taps run on the next code, which is at most one code away during the walk. comp stays on
    // the rising edge, because the windows it cuts as it turns on or off are never counted.
    always_ff @(negedge clk_gated or negedge fall_rst_n) begin
        if (!fall_rst_n) begin
            pvt_cap    <= START_CODE;
            tdc_coarse <= 2'd1;
            phase      <= 1'b0;
        end else begin
            pvt_cap    <= code;
            tdc_coarse <= coarse;
            phase      <= comp && second_cycle;
        end
    end

endmodule
