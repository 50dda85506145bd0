// Band tracking. Before the first lock on a new band the sequencer asks for a step to the
// neighbouring band and back with the loop closed, and the integrator's settled change 1 us after
// each step becomes the band step. In lock, when the fine code leaves its middle half, the band
// steps by one and the loop filter moves its integrator by the band step on the same edge, and
// while the loop acquires it steps once the integrator reaches an end of the fine bank. Every
// step runs for 1 us under the acquisition gains with loss of lock masked.
module band_track (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       hold,
    input  logic [3:0] band_init,
    input  logic [7:0] band_step_init,
    input  logic       measure,
    input  logic       locked,
    input  logic       acquiring,
    input  logic [7:0] fine,
    input  logic [7:0] integrator_code,
    output logic [3:0] band,
    output logic [7:0] band_step,
    output logic       measured,
    output logic       request_up,
    output logic       request_down,
    output logic       tracking
);

    localparam logic [6:0] TRACK_CYCLES = 7'd100;

    logic       track_up;
    logic       track_down;
    logic [6:0] track_count;
    logic [7:0] integrator_before;
    logic       measuring;
    logic [1:0] measure_steps;
    logic       first_up;

    assign tracking = track_count != 7'd0;
    assign measured = measure_steps == 2'd2;

    // Outside lock we look at the integrator, not at fine, because the geared proportional term
    // takes fine to either end for a few cycles at the start of every acquisition
    logic measure_up;
    logic want_up;
    logic want_down;
    logic idle;

    // The step back is made with the band step just measured, so it lands the fine code near
    // where it started and measures the step a second time from a close first guess
    assign measure_up = measure_steps == 2'd0 ? band == 4'd0 || (band != 4'd15 && integrator_code[7])
                                               : !first_up;
    assign want_up    = (locked && fine > 8'd191) || (acquiring && integrator_code == 8'd255)
                        || (measure && !measured && measure_up);
    assign want_down  = (locked && fine < 8'd64) || (acquiring && integrator_code == 8'd0)
                        || (measure && !measured && !measure_up);
    assign idle       = !load && !hold && !tracking && !track_up && !track_down;

    // The request is registered here and in the loop filter, and the band and the integrator
    // both move on the next edge
    assign request_up   = idle && want_up && band != 4'd15;
    assign request_down = idle && want_down && band != 4'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track_up   <= 1'b0;
            track_down <= 1'b0;
        end else begin
            track_up   <= request_up;
            track_down <= request_down;
        end
    end

    // Outside lock and the measuring step the integrator is still pulling toward the target, and
    // a step that runs into a reference check is not measured either
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band              <= 4'd8;
            band_step         <= '0;
            track_count       <= '0;
            integrator_before <= '0;
            measuring         <= 1'b0;
            measure_steps     <= '0;
            first_up          <= 1'b0;
        end else if (load) begin
            band          <= band_init;
            band_step     <= band_step_init;
            track_count   <= '0;
            measuring     <= 1'b0;
            measure_steps <= '0;
        end else if (track_up || track_down) begin
            band              <= track_up ? band + 4'd1 : band - 4'd1;
            track_count       <= TRACK_CYCLES;
            integrator_before <= integrator_code;
            measuring         <= locked || measure;
            if (measure_steps == 2'd0)
                first_up <= track_up;
        end else if (tracking) begin
            track_count <= track_count - 7'd1;
            if (hold)
                measuring <= 1'b0;
            if (track_count == 7'd1 && measuring && !hold) begin
                band_step <= integrator_code > integrator_before ? integrator_code - integrator_before
                                                                 : integrator_before - integrator_code;
                if (measure && !measured)
                    measure_steps <= measure_steps + 2'd1;
            end
        end
    end

endmodule
