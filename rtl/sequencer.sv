// Start-up order and recovery. Bias comes up first, then the regulator with fast_start, and
// when fast_start ends the DCO starts (so the divider clocks the loss-of-reference detector)
// and tdc_cal runs beside the regulator's wait. Band search, acquisition with the gear raised
// and lock detection follow, and before the first lock on a new band the loop steps to the
// neighbouring band to measure the band step. After a loss of reference and 20 cycles of checks
// we relock from the held codes, or restart the step that the outage interrupted. A write of N
// returns the output to the reference and runs a new band search.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       preset,
    input  logic [9:0] gear_cycles,
    input  logic [9:0] hold_cycles,
    input  logic       bypass,
    input  logic       cal_busy,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       search_done,
    input  logic       lock_detected,
    input  logic       loss,
    input  logic       lor,
    input  logic       tracking,
    input  logic       step_ready,
    input  logic       n_written,
    output logic       en_bias,
    output logic       en_ldo,
    output logic       fast_start,
    output logic       en_dco,
    output logic       cal_start,
    output logic       search_start,
    output logic       ratio_fixed,
    output logic       filter_load,
    output logic       filter_hold,
    output logic       gear,
    output logic       lock_enable,
    output logic       track_locked,
    output logic       track_acquire,
    output logic       measure,
    output logic       checking,
    output logic       lol,
    output logic       locked_once,
    output logic       sel,
    output logic       force_ref,
    output logic [3:0] state_code
);

    localparam logic [9:0] BIAS_CYCLES       = 10'd130;
    localparam logic [9:0] FAST_START_CYCLES = 10'd100;
    localparam logic [9:0] REGULATOR_CYCLES  = 10'd260;
    localparam logic [9:0] CHECK_CYCLES      = 10'd20;
    localparam logic [9:0] RETURN_CYCLES     = 10'd4;
    localparam logic [9:0] TRACK_WAIT_CYCLES = 10'd100;

    typedef enum logic [3:0] {
        START,
        BIAS_WAIT,
        REGULATOR_WAIT,
        CALIBRATE,
        SEARCH,
        HOLD,
        ACQUIRE,
        LOCKING,
        LOCKED,
        REF_CHECK,
        FAILED,
        RETURN,
        MEASURE
    } state_t;

    state_t     state;
    state_t     resume;
    logic [9:0] count;
    logic [9:0] check_count;
    logic       en_bias_q;
    logic       en_ldo_q;
    logic       en_dco_q;
    logic       sel_q;
    logic       cal_pending;
    logic       new_target;
    logic       on_dco;

    assign state_code = state;

    // A preset start holds its enables from the first instant, before any clock edge, so
    // that a run from preset voltages does not see the bias or the regulator turn off
    assign en_bias = en_bias_q || preset;
    assign en_ldo  = en_ldo_q || preset;
    assign en_dco  = en_dco_q || preset;

    // bypass reaches sel without a clock, because the switch has its own synchronisers
    assign sel       = (sel_q || preset) && !bypass;
    assign force_ref = !en_dco || state == FAILED;

    // Band tracking waits until the loop has been in lock for 1 us
    assign lock_enable   = state == LOCKING || state == LOCKED;
    assign track_locked  = state == LOCKED && count == 10'd0;
    assign track_acquire = state == ACQUIRE || state == LOCKING;
    assign measure       = state == MEASURE;
    assign checking      = state == REF_CHECK;
    // The loop stays open until acquisition, also across an outage before it
    logic open_state;
    logic open_resume;

    assign open_state  = state == START || state == BIAS_WAIT || state == REGULATOR_WAIT
                         || state == CALIBRATE || state == SEARCH || state == HOLD || state == FAILED;
    assign open_resume = resume == BIAS_WAIT || resume == REGULATOR_WAIT || resume == CALIBRATE
                         || resume == SEARCH || resume == HOLD;
    assign filter_load = open_state || (state == REF_CHECK && open_resume);
    assign filter_hold = state == REF_CHECK || state == RETURN;
    assign gear        = tracking || (state == ACQUIRE && count != 10'd0);

    // The modulator holds ratio 8 while the DCO runs open, so that a fast DCO at its reset codes
    // cannot run the divider past the loss-of-reference detector's limit
    logic fixed_state;
    logic fixed_resume;

    assign fixed_state  = state == REGULATOR_WAIT || state == CALIBRATE || state == SEARCH;
    assign fixed_resume = resume == REGULATOR_WAIT || resume == CALIBRATE || resume == SEARCH;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= START;
            resume         <= START;
            count          <= '0;
            check_count    <= '0;
            en_bias_q      <= 1'b0;
            en_ldo_q       <= 1'b0;
            en_dco_q       <= 1'b0;
            fast_start     <= 1'b0;
            sel_q          <= 1'b0;
            cal_start      <= 1'b0;
            cal_pending    <= 1'b0;
            search_start   <= 1'b0;
            lol            <= 1'b0;
            locked_once    <= 1'b0;
            new_target     <= 1'b0;
            on_dco         <= 1'b0;
            ratio_fixed    <= 1'b0;
        end else begin
            // Registered, a cycle behind the state, because the modulator takes it on the
            // falling edge. Band search settles for eight cycles before it counts.
            ratio_fixed <= fixed_state || (state == REF_CHECK && fixed_resume);

            cal_start    <= 1'b0;
            search_start <= 1'b0;

            if (lor && state != REF_CHECK && state != FAILED && state != START) begin
                // Reference lost: everything waits here until it has been back for a while
                if (state == LOCKING || state == LOCKED || state == MEASURE)
                    resume <= ACQUIRE;
                else if (state == RETURN)
                    resume <= SEARCH;
                else
                    resume <= state;
                cal_pending <= cal_busy || state == CALIBRATE;
                check_count <= '0;
                state       <= REF_CHECK;
            end else if (new_target && (state == ACQUIRE || state == LOCKING || state == LOCKED
                                        || state == MEASURE)) begin
                on_dco <= 1'b0;
                count  <= RETURN_CYCLES;
                state  <= RETURN;
            end else begin
                case (state)
                    START: begin
                        en_bias_q <= 1'b1;
                        if (preset && hold_cycles == 10'd0) begin
                            en_ldo_q <= 1'b1;
                            en_dco_q <= 1'b1;
                            count    <= gear_cycles;
                            state    <= ACQUIRE;
                        end else if (preset) begin
                            en_ldo_q <= 1'b1;
                            en_dco_q <= 1'b1;
                            count    <= hold_cycles;
                            state    <= HOLD;
                        end else begin
                            count <= 10'd1;
                            state <= BIAS_WAIT;
                        end
                    end

                    BIAS_WAIT:
                        if (count == BIAS_CYCLES) begin
                            en_ldo_q   <= 1'b1;
                            fast_start <= 1'b1;
                            count      <= 10'd1;
                            state      <= REGULATOR_WAIT;
                        end else begin
                            count <= count + 10'd1;
                        end

                    // DCO and trim start as fast_start ends
                    REGULATOR_WAIT: begin
                        if (count == FAST_START_CYCLES) begin
                            fast_start <= 1'b0;
                            en_dco_q   <= 1'b1;
                            cal_start  <= 1'b1;
                        end

                        if (cal_done && cal_fail && !cal_start)
                            state <= FAILED;
                        else if (count == REGULATOR_CYCLES)
                            state <= CALIBRATE;
                        else
                            count <= count + 10'd1;
                    end

                    CALIBRATE:
                        if (cal_done && !cal_start) begin
                            if (cal_fail) begin
                                state <= FAILED;
                            end else begin
                                new_target   <= 1'b0;
                                search_start <= 1'b1;
                                state        <= SEARCH;
                            end
                        end

                    SEARCH:
                        if (new_target) begin
                            new_target   <= 1'b0;
                            search_start <= 1'b1;
                        end else if (search_done && !search_start) begin
                            count <= gear_cycles;
                            state <= ACQUIRE;
                        end

                    // Preset codes held with the loop open
                    HOLD:
                        if (count != 10'd0) begin
                            count <= count - 10'd1;
                        end else begin
                            count <= gear_cycles;
                            state <= ACQUIRE;
                        end

                    ACQUIRE:
                        if (count != 10'd0)
                            count <= count - 10'd1;
                        else
                            state <= LOCKING;

                    LOCKING:
                        if (lock_detected && !step_ready) begin
                            state <= MEASURE;
                        end else if (lock_detected) begin
                            locked_once <= 1'b1;
                            on_dco      <= 1'b1;
                            lol         <= 1'b0;
                            count       <= TRACK_WAIT_CYCLES;
                            state       <= LOCKED;
                        end

                    // One band step with the loop closed, then lock detection again
                    MEASURE:
                        if (step_ready)
                            state <= LOCKING;

                    LOCKED:
                        if (loss) begin
                            lol   <= 1'b1;
                            count <= gear_cycles;
                            state <= ACQUIRE;
                        end else if (count != 10'd0) begin
                            count <= count - 10'd1;
                        end

                    // Codes held while the switch moves the output back to the reference, so the
                    // cores never see the search's trial bands
                    RETURN:
                        if (count != 10'd0) begin
                            count <= count - 10'd1;
                        end else begin
                            new_target   <= 1'b0;
                            search_start <= 1'b1;
                            state        <= SEARCH;
                        end

                    // Restart what the outage interrupted, or relock from the held codes
                    REF_CHECK:
                        if (lor) begin
                            check_count <= '0;
                        end else if (check_count != CHECK_CYCLES) begin
                            check_count <= check_count + 10'd1;
                        end else if (resume == ACQUIRE) begin
                            count <= gear_cycles;
                            state <= ACQUIRE;
                        end else begin
                            cal_start <= cal_pending;
                            state     <= resume;
                        end

                    FAILED: begin
                        en_dco_q <= 1'b0;
                        sel_q    <= 1'b0;
                    end

                    default:
                        state <= START;
                endcase
            end

            if (state != FAILED)
                sel_q <= en_dco_q && on_dco;

            // A new N needs a new band search, except in a preset start, which keeps its codes.
            // This comes last so that a write on the edge that starts a search is not lost.
            if (n_written && !preset)
                new_target <= 1'b1;
        end
    end

endmodule
