// Loss-of-reference detector. The reference domain runs a 3-bit Gray count of its own edges and
// the divider output halved samples it, so two equal samples in a row mean that no reference
// edge came for a whole sample period, and lor stays high until a sample differs. The detector
// arms on the first sample that differs, so the two domains' resets can release in either order.
module lor_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic sample_clk,
    input  logic sample_rst_n,
    output logic lor
);

    // Reference edge count
    logic [2:0] gray;

    edge_counter #(.WIDTH(3)) reference_edges (
        .clk   (clk),
        .rst_n (rst_n),
        .gray  (gray)
    );

    // Samples on the divider output halved
    logic [2:0] sample;
    logic [2:0] last_sample;
    logic       armed;

    always_ff @(posedge sample_clk or negedge sample_rst_n) begin
        if (!sample_rst_n) begin
            sample      <= '0;
            last_sample <= '0;
            armed       <= 1'b0;
            lor         <= 1'b0;
        end else begin
            sample      <= gray;
            last_sample <= sample;
            armed       <= armed || sample != last_sample;
            lor         <= armed && sample == last_sample;
        end
    end

endmodule
