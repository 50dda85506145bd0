// Lock after 64 cycles in a row with |e| inside the lock window, and loss of lock once |e| has
// left the loss window in 4 of the last 8 cycles or the fine code stands at either end. The
// windows are in TDC LSB and e is in half-LSB. hold_loss masks the loss test during a band step.
module lock_detect (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic               hold_loss,
    input  logic signed [11:0] error,
    input  logic [7:0]         fine,
    input  logic [3:0]         lock_window,
    input  logic [3:0]         loss_window,
    output logic               lock,
    output logic               loss
);

    localparam logic [6:0] LOCK_CYCLES = 7'd64;

    logic [11:0] magnitude;
    logic        near;
    logic        far;

    assign magnitude = error[11] ? 12'(-error) : 12'(error);
    assign near      = magnitude <= {7'd0, lock_window, 1'b0};
    assign far       = magnitude > {7'd0, loss_window, 1'b0};

    // Last eight cycles outside the loss window, this one included
    logic [6:0] history;
    logic [3:0] far_count;

    popcount #(.WIDTH(8)) recent (.bits({history, far}), .count(far_count));

    logic [6:0] inside_cycles;
    logic       fine_at_end;

    assign fine_at_end = fine == 8'd0 || fine == 8'd255;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history       <= '0;
            inside_cycles <= '0;
            lock          <= 1'b0;
            loss          <= 1'b0;
        end else if (!enable) begin
            history       <= '0;
            inside_cycles <= '0;
            lock          <= 1'b0;
            loss          <= 1'b0;
        end else begin
            history <= {history[5:0], far};
            loss    <= 1'b0;

            if (!lock) begin
                if (!near)
                    inside_cycles <= '0;
                else if (inside_cycles == LOCK_CYCLES - 7'd1)
                    lock <= 1'b1;
                else
                    inside_cycles <= inside_cycles + 7'd1;
            end else if (!hold_loss && (far_count >= 4'd4 || fine_at_end)) begin
                lock          <= 1'b0;
                loss          <= 1'b1;
                inside_cycles <= '0;
            end
        end
    end

endmodule
