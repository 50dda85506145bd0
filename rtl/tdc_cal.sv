// Trims PVT_CAP until the high and low halves of a reference period add up to 50 TDC steps.
// Each code takes three cycles. The edge that sets phase 1 also moves the code, so the code
// settles in the cycle whose sample we throw away anyway. Two edges later we read the low-phase
// count and set phase 0, and on the next edge we read the high-phase count and decide.
module tdc_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [27:0] q,
    output logic [5:0]  pvt_cap,
    output logic        comp,
    output logic        phase,
    output logic        done,
    output logic        cal_fail
);

    localparam logic [5:0] START_CODE = 6'd32;
    localparam logic [5:0] TARGET_SUM = 6'd50;

    typedef enum logic [1:0] {
        IDLE,
        DISCARD,
        READ_LOW,
        READ_HIGH
    } state_t;

    state_t     state;
    logic [4:0] count;
    logic [4:0] low_count;
    logic [5:0] sum;
    logic [5:0] previous_sum;
    logic [5:0] previous_code;
    logic       have_previous;

    popcount #(.WIDTH(28)) line_count (.bits(q), .count(count));

    assign sum = {1'b0, low_count} + {1'b0, count};

    // Decision on the high-phase edge
    logic       too_short;
    logic       crossed;
    logic [5:0] distance_now;
    logic [5:0] distance_previous;
    logic [5:0] next_code;

    assign too_short         = sum > TARGET_SUM;
    assign crossed           = have_previous && ((previous_sum > TARGET_SUM) != too_short);
    assign distance_now      = too_short ? sum - TARGET_SUM : TARGET_SUM - sum;
    assign distance_previous = previous_sum > TARGET_SUM ? previous_sum - TARGET_SUM
                                                         : TARGET_SUM - previous_sum;
    assign next_code         = too_short ? pvt_cap + 6'd1 : pvt_cap - 6'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            pvt_cap       <= START_CODE;
            comp          <= 1'b0;
            phase         <= 1'b0;
            done          <= 1'b0;
            cal_fail      <= 1'b0;
            low_count     <= '0;
            previous_sum  <= '0;
            previous_code <= START_CODE;
            have_previous <= 1'b0;
        end else if (start) begin
            state         <= DISCARD;
            pvt_cap       <= START_CODE;
            comp          <= 1'b1;
            phase         <= 1'b1;
            done          <= 1'b0;
            cal_fail      <= 1'b0;
            have_previous <= 1'b0;
        end else begin
            case (state)
                DISCARD:
                    state <= READ_LOW;

                READ_LOW: begin
                    low_count <= count;
                    phase     <= 1'b0;
                    state     <= READ_HIGH;
                end

                // Hold at 50, at the nearer code across 50, or fail at either end
                READ_HIGH: begin
                    if (sum == TARGET_SUM) begin
                        state <= IDLE;
                        done  <= 1'b1;
                        comp  <= 1'b0;
                    end else if (crossed) begin
                        if (distance_previous < distance_now)
                            pvt_cap <= previous_code;
                        state <= IDLE;
                        done  <= 1'b1;
                        comp  <= 1'b0;
                    end else if (next_code == 6'd0 || next_code == 6'd63) begin
                        pvt_cap  <= next_code;
                        state    <= IDLE;
                        done     <= 1'b1;
                        cal_fail <= 1'b1;
                        comp     <= 1'b0;
                    end else begin
                        pvt_cap       <= next_code;
                        previous_code <= pvt_cap;
                        previous_sum  <= sum;
                        have_previous <= 1'b1;
                        phase         <= 1'b1;
                        state         <= DISCARD;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
