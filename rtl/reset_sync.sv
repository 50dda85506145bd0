// Reset synchroniser, asserted at once and released on the second edge of its own clock. The
// reference domain has several, each resetting its own group of flops, so that the release
// reaches them all within a period without a buffer tree, and keep stops synthesis merging them.
module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_n_sync
);

    logic stage;

    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage      <= 1'b0;
            rst_n_sync <= 1'b0;
        end else begin
            stage      <= 1'b1;
            rst_n_sync <= stage;
        end
    end

endmodule
