// Band tracking in lock. When the fine code leaves its middle half, the band steps by one and
// the loop filter moves its integrator by the band step on the same edge. The step then runs
// for 1 us under the acquisition gains with loss of lock masked, and the integrator's settled
// change becomes the band step for the next one.
module band_track (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] band_init,
    input  logic [7:0] band_step_init,
    input  logic       enable,
    input  logic [7:0] fine,
    input  logic [7:0] integrator_code,
    output logic [3:0] band,
    output logic [7:0] band_step,
    output logic       track_up,
    output logic       track_down,
    output logic       tracking
);

    localparam logic [6:0] TRACK_CYCLES = 7'd100;

    logic [6:0] track_count;
    logic [7:0] integrator_before;

    assign tracking = track_count != 7'd0;

    // The request is registered, and the band and the filter both act on it at the next edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track_up   <= 1'b0;
            track_down <= 1'b0;
        end else begin
            track_up   <= enable && !load && !tracking && !track_up && !track_down
                          && fine > 8'd191 && band != 4'd15;
            track_down <= enable && !load && !tracking && !track_up && !track_down
                          && fine < 8'd64 && band != 4'd0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band              <= 4'd8;
            band_step         <= '0;
            track_count       <= '0;
            integrator_before <= '0;
        end else if (load) begin
            band        <= band_init;
            band_step   <= band_step_init;
            track_count <= '0;
        end else if (track_up || track_down) begin
            band              <= track_up ? band + 4'd1 : band - 4'd1;
            track_count       <= TRACK_CYCLES;
            integrator_before <= integrator_code;
        end else if (tracking) begin
            track_count <= track_count - 7'd1;
            if (track_count == 7'd1)
                band_step <= integrator_code > integrator_before ? integrator_code - integrator_before
                                                                 : integrator_before - integrator_code;
        end
    end

endmodule
