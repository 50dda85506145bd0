// Range and band search at ratio 8 and fine code 128. Each trial counts divider edges over 64
// reference cycles after a short settle and compares the count with 8 N. A binary search over
// the range at band 8 keeps the nearer of the last range below 8 N and the one above it, with a
// trial of range 0 when every range counted lies above, and a binary search over the band plus a
// trial of its neighbour leaves the two bands either side of 8 N, of which the nearer is kept.
// Each trial is judged over two cycles to keep paths short. While hold is high the trial in hand
// waits in its settle and then starts again, so no window that saw the reference missing is ever
// judged.
module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        hold,
    input  logic [19:0] n_word,
    input  logic        skip_range,
    input  logic        skip_band,
    input  logic [2:0]  range_init,
    input  logic [3:0]  band_init,
    input  logic [7:0]  edge_gray,
    output logic [2:0]  dco_range,
    output logic [3:0]  band,
    output logic        busy,
    output logic        done
);

    localparam logic [6:0] SETTLE_CYCLES = 7'd8;
    localparam logic [6:0] COUNT_CYCLES  = 7'd64;

    typedef enum logic [2:0] {
        IDLE,
        RANGE,
        BAND,
        NEIGHBOUR,
        FINISH
    } step_t;

    // The search idles between starts, so its clock runs only while a search is in hand. The
    // count's synchroniser stops with it and is fresh again within the first settle.
    step_t step;
    logic  clk_gated;

    clock_gate gate (.clk(clk), .enable(start || step != IDLE), .gated(clk_gated));

    // Divider edge count, brought over from the divider domain in Gray code
    logic [7:0] gray_meta;
    logic [7:0] gray_sync;
    logic [7:0] edges;

    always_comb
        for (int i = 0; i < 8; i++)
            edges[i] = ^(gray_sync >> i);

    // Trial sequencing
    logic [1:0] bit_index;
    logic       counting;
    logic [1:0] judging;
    logic [6:0] wait_count;
    logic [7:0] edges_start;
    logic [7:0] count;
    logic [2:0] range_result;
    logic [3:0] band_result;

    // 8 N has 13 fractional bits in n_word, and distances keep three of them
    logic [6:0]  target_integer;
    logic        target_fraction;
    logic [10:0] target_fixed;
    logic [10:0] count_fixed;
    logic        below;
    logic [10:0] distance;

    assign target_integer  = n_word[19:13];
    assign target_fraction = n_word[12:0] != 13'd0;
    assign target_fixed    = {1'b0, n_word[19:10]};
    assign count_fixed     = {count, 3'd0};

    // The two ranges either side of 8 N at band 8
    logic [10:0] range_low_distance;
    logic        range_low_known;
    logic [10:0] range_high_distance;
    logic        range_high_known;
    logic [2:0]  range_kept;
    logic [10:0] range_low_final;
    logic [10:0] range_high_final;
    logic        range_up;

    assign range_kept       = below ? dco_range : range_result;
    assign range_low_final  = below ? distance : range_low_distance;
    assign range_high_final = below ? range_high_distance : distance;
    assign range_up         = (below || range_low_known) && (!below || range_high_known)
                              && range_high_final < range_low_final && range_kept != 3'd7;

    // The two bands either side of 8 N
    logic [3:0]  low_band;
    logic [10:0] low_distance;
    logic [10:0] high_distance;

    assign busy = step != IDLE;

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= edge_gray;
            gray_sync <= gray_meta;
        end
    end

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            step          <= IDLE;
            bit_index     <= '0;
            counting      <= 1'b0;
            judging       <= '0;
            wait_count    <= '0;
            edges_start   <= '0;
            count         <= '0;
            below         <= 1'b0;
            distance      <= '0;
            range_result  <= '0;
            band_result   <= '0;
            dco_range     <= 3'd4;
            band          <= 4'd8;
            done          <= 1'b0;
            low_band      <= '0;
            low_distance  <= '0;
            high_distance <= '0;
            range_low_distance  <= '0;
            range_low_known     <= 1'b0;
            range_high_distance <= '0;
            range_high_known    <= 1'b0;
        end else if (start) begin
            done         <= 1'b0;
            counting     <= 1'b0;
            judging      <= '0;
            wait_count   <= SETTLE_CYCLES;
            range_low_known  <= 1'b0;
            range_high_known <= 1'b0;
            range_result <= skip_range ? range_init : 3'd0;
            band_result  <= '0;
            if (!skip_range) begin
                step      <= RANGE;
                bit_index <= 2'd2;
                dco_range <= 3'd4;
                band      <= 4'd8;
            end else if (!skip_band) begin
                step      <= BAND;
                bit_index <= 2'd3;
                dco_range <= range_init;
                band      <= 4'd8;
            end else begin
                step      <= FINISH;
                dco_range <= range_init;
                band      <= band_init;
            end
        end else if (hold && step != IDLE && step != FINISH) begin
            counting   <= 1'b0;
            judging    <= '0;
            wait_count <= SETTLE_CYCLES;
        end else if (step == FINISH) begin
            done <= 1'b1;
            step <= IDLE;
        end else if (step == IDLE) begin
            // waiting for a start
        end else if (judging == 2'd1) begin
            below    <= count[7] == 1'b0
                        && (count[6:0] < target_integer || (count[6:0] == target_integer && target_fraction));
            distance <= count_fixed > target_fixed ? count_fixed - target_fixed : target_fixed - count_fixed;
            judging  <= 2'd2;
        end else if (judging == 2'd2) begin
            // Judge this trial and set up the next
            judging    <= '0;
            wait_count <= SETTLE_CYCLES;

            case (step)
                RANGE: begin
                    if (below) begin
                        range_result       <= dco_range;
                        range_low_distance <= distance;
                        range_low_known    <= 1'b1;
                    end else begin
                        range_high_distance <= distance;
                        range_high_known    <= 1'b1;
                    end
                    if (bit_index == 2'd0 && !below && !range_low_known && dco_range != 3'd0) begin
                        // Every range so far counts above 8 N, so range 0 is counted too
                        dco_range <= 3'd0;
                    end else if (bit_index == 2'd0) begin
                        step      <= BAND;
                        bit_index <= 2'd3;
                        dco_range <= range_up ? range_kept + 3'd1 : range_kept;
                        band      <= 4'd8;
                        if (skip_band) begin
                            step <= FINISH;
                            band <= band_init;
                        end
                    end else begin
                        bit_index <= bit_index - 2'd1;
                        dco_range <= (below ? dco_range : range_result) | (3'd1 << (bit_index - 2'd1));
                    end
                end

                BAND: begin
                    if (below) begin
                        band_result  <= band;
                        low_band     <= band;
                        low_distance <= distance;
                    end else begin
                        high_distance <= distance;
                    end
                    if (bit_index == 2'd0) begin
                        // Count the other band of the pair
                        step <= NEIGHBOUR;
                        if (below && band == 4'd15) begin
                            band <= 4'd14;
                        end else if (below) begin
                            band <= band + 4'd1;
                        end else begin
                            band     <= band_result;
                            low_band <= band_result;
                        end
                    end else begin
                        bit_index <= bit_index - 2'd1;
                        band      <= (below ? band : band_result) | (4'd1 << (bit_index - 2'd1));
                    end
                end

                NEIGHBOUR: begin
                    step <= FINISH;
                    // Band 15 below 8 N has band 14 as its neighbour
                    if (band == 4'd14 && low_band == 4'd15)
                        band <= 4'd15;
                    else if (band == low_band)
                        band <= distance <= high_distance ? low_band : low_band + 4'd1;
                    else
                        band <= low_distance <= distance ? low_band : band;
                end

                default: ;
            endcase
        end else if (!counting) begin
            // Settling before the window
            if (wait_count == 7'd1) begin
                counting    <= 1'b1;
                wait_count  <= COUNT_CYCLES;
                edges_start <= edges;
            end else begin
                wait_count <= wait_count - 7'd1;
            end
        end else if (wait_count != 7'd1) begin
            wait_count <= wait_count - 7'd1;
        end else begin
            counting <= 1'b0;
            count    <= edges - edges_start;
            judging  <= 2'd1;
        end
    end

endmodule
