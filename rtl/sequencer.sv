// Start-up order of bias, regulator, TDC calibration and acquisition.
// Bias comes up first, and 130 cycles later the regulator starts with fast_start. Once the
// regulator has had 260 cycles the DCO starts and tdc_cal runs, so the divider is already
// clocked when a loss-of-reference detector needs it. Acquisition follows calibration, with the
// gear raised for the first gear_cycles cycles. With preset every enable is high from the first
// instant, the preset codes are held for hold_cycles cycles with the loop open, and then
// acquisition starts. fast_start stays low in a preset start, because such a run starts from a
// regulator that has settled, and shorting its reference filter would move vreg.
// sel hands clk_out to the DCO only in lock (or preset) and with bypass low.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       preset,
    input  logic [9:0] gear_cycles,
    input  logic [9:0] hold_cycles,
    input  logic       cal_done,
    input  logic       bypass,
    output logic       en_bias,
    output logic       en_ldo,
    output logic       fast_start,
    output logic       en_dco,
    output logic       cal_start,
    output logic       acquire,
    output logic       gear,
    output logic       lock,
    output logic       sel,
    output logic       force_ref
);

    localparam logic [9:0] BIAS_CYCLES       = 10'd130;
    localparam logic [9:0] FAST_START_CYCLES = 10'd100;
    localparam logic [9:0] REGULATOR_CYCLES  = 10'd260;

    typedef enum logic [2:0] {
        START,
        BIAS_WAIT,
        REGULATOR_WAIT,
        CALIBRATE,
        HOLD,
        ACQUIRE
    } state_t;

    state_t     state;
    logic [9:0] count;
    logic       en_bias_q;
    logic       en_ldo_q;
    logic       en_dco_q;
    logic       sel_q;

    // A preset start holds its enables from the first instant, before any clock edge, so
    // that a run from preset voltages does not see the bias or the regulator turn off
    assign en_bias = en_bias_q || preset;
    assign en_ldo  = en_ldo_q || preset;
    assign en_dco  = en_dco_q || preset;
    assign sel     = sel_q || (preset && !bypass);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= START;
            count      <= '0;
            en_bias_q    <= 1'b0;
            sel_q        <= 1'b0;
            en_ldo_q     <= 1'b0;
            fast_start <= 1'b0;
            en_dco_q     <= 1'b0;
            cal_start  <= 1'b0;
            acquire    <= 1'b0;
            gear       <= 1'b0;
        end else begin
            cal_start <= 1'b0;

            case (state)
                START: begin
                    en_bias_q <= 1'b1;
                    if (preset && hold_cycles == 10'd0) begin
                        en_ldo_q <= 1'b1;
                        en_dco_q <= 1'b1;
                        acquire  <= 1'b1;
                        gear     <= gear_cycles != 10'd0;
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
                        en_ldo_q     <= 1'b1;
                        fast_start <= 1'b1;
                        count      <= 10'd1;
                        state      <= REGULATOR_WAIT;
                    end else begin
                        count <= count + 10'd1;
                    end

                // Wait out the regulator, then start the DCO and the trim
                REGULATOR_WAIT: begin
                    if (count == FAST_START_CYCLES)
                        fast_start <= 1'b0;

                    if (count == REGULATOR_CYCLES) begin
                        en_dco_q    <= 1'b1;
                        cal_start <= 1'b1;
                        state     <= CALIBRATE;
                    end else begin
                        count <= count + 10'd1;
                    end
                end

                CALIBRATE:
                    if (cal_done && !cal_start) begin
                        acquire <= 1'b1;
                        gear    <= gear_cycles != 10'd0;
                        count   <= gear_cycles;
                        state   <= ACQUIRE;
                    end

                // Preset codes held with the loop open
                HOLD:
                    if (count != 10'd0) begin
                        count <= count - 10'd1;
                    end else begin
                        acquire <= 1'b1;
                        gear    <= gear_cycles != 10'd0;
                        count   <= gear_cycles;
                        state   <= ACQUIRE;
                    end

                ACQUIRE:
                    if (count != 10'd0) begin
                        count <= count - 10'd1;
                        gear  <= count > 10'd1;
                    end

                default:
                    state <= START;
            endcase

            sel_q <= en_dco_q && !bypass && lock;
        end
    end

    // The lock detector is not built yet, so lock stays low
    assign lock = 1'b0;

    // Loss of reference is not detected yet, so nothing forces the switch to the reference
    assign force_ref = 1'b0;

endmodule
