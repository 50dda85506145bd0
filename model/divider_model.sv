// Behavioural divider for the loop model: counts DCO rising edges and loads the
// ratio once per output cycle, as the TSPC chain does.
module divider_model (
    input  logic       clk,
    input  logic [3:0] ratio,
    output logic       out
);
    logic [3:0] count = 4'd1;

    initial out = 1'b0;

    // high for the first half of each divided cycle
    always_ff @(posedge clk) begin
        if (count <= 4'd1) begin
            count <= (ratio < 4'd4) ? 4'd4 : ratio;
            out <= 1'b1;
        end else begin
            count <= count - 4'd1;
            if (count <= {1'b0, ratio[3:1]} + 4'd1)
                out <= 1'b0;
        end
    end
endmodule
