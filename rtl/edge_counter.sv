// Free-running Gray count of divider edges, read by band search in the reference domain
module edge_counter (
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] gray
);

    logic [7:0] count;
    logic [7:0] count_next;

    assign count_next = count + 8'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
