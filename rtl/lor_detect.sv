// Loss-of-reference detector. The reference domain runs a 3-bit Gray count of its own edges and
// the divider output halved samples it through two flops, so two equal samples in a row mean
// that no reference edge came for a whole sample period. lor then stays high until the samples
// differ again and the reference domain has acknowledged it (ack, synchronised here), which it
// does only once lock is low, so lock cannot pulse as the reference returns. The detector arms
// on the first sample that differs, so the two domains' resets can release in either order.
module lor_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic sample_clk,
    input  logic sample_rst_n,
    input  logic ack,
    output logic lor
);

    // Reference edge count
    logic [2:0] gray;

    edge_counter #(.WIDTH(3)) reference_edges (
        .clk   (clk),
        .rst_n (rst_n),
        .gray  (gray)
    );

    // Samples on the divider output halved. The second sampling flop takes the first one's value
    // on the falling edge, which leaves it half a period to resolve and keeps the flag's delay at
    // two sample periods after the first sample of the last count, as with one flop.
    logic [2:0] sample_meta;
    logic [2:0] sample;
    logic [2:0] last_sample;
    logic       armed;
    logic       ack_meta;
    logic       ack_sync;

    always_ff @(negedge sample_clk or negedge sample_rst_n) begin
        if (!sample_rst_n)
            sample <= '0;
        else
            sample <= sample_meta;
    end

    always_ff @(posedge sample_clk or negedge sample_rst_n) begin
        if (!sample_rst_n) begin
            sample_meta <= '0;
            last_sample <= '0;
            armed       <= 1'b0;
            ack_meta    <= 1'b0;
            ack_sync    <= 1'b0;
            lor         <= 1'b0;
        end else begin
            sample_meta <= gray;
            last_sample <= sample;
            armed       <= armed || sample != last_sample;
            ack_meta    <= ack;
            ack_sync    <= ack_meta;
            lor         <= armed && (sample == last_sample || (lor && !ack_sync));
        end
    end

endmodule
