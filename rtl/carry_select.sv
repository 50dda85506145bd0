// Adder of short ripple segments, each added both ways and chosen by the carry into it. The
// segment sums are kept as named nets, because area-driven mapping folds an adder written as
// one expression back into a single ripple that misses a period at the slow corner.
module carry_select #(
    parameter int WIDTH   = 16,
    parameter int SEGMENT = 4
) (
    input  logic [WIDTH-1:0] a,
    input  logic [WIDTH-1:0] b,
    input  logic             carry_in,
    output logic [WIDTH-1:0] sum,
    output logic             carry_out
);

    localparam int SEGMENTS = (WIDTH + SEGMENT - 1) / SEGMENT;

    logic [SEGMENTS:0] carry;

    assign carry[0]  = carry_in;
    assign carry_out = carry[SEGMENTS];

    for (genvar s = 0; s < SEGMENTS; s++) begin : segment
        localparam int LOW  = s * SEGMENT;
        localparam int SIZE = LOW + SEGMENT > WIDTH ? WIDTH - LOW : SEGMENT;

        if (s == 0) begin : first
            (* keep *) logic [SIZE:0] total;

            assign total            = {1'b0, a[LOW +: SIZE]} + {1'b0, b[LOW +: SIZE]}
                                      + (SIZE + 1)'(carry_in);
            assign sum[LOW +: SIZE] = total[SIZE-1:0];
            assign carry[s + 1]     = total[SIZE];
        end else begin : later
            (* keep *) logic [SIZE:0] without_carry;
            (* keep *) logic [SIZE:0] with_carry;

            assign without_carry    = {1'b0, a[LOW +: SIZE]} + {1'b0, b[LOW +: SIZE]};
            assign with_carry       = {1'b0, a[LOW +: SIZE]} + {1'b0, b[LOW +: SIZE]}
                                      + (SIZE + 1)'(1);
            assign sum[LOW +: SIZE] = carry[s] ? with_carry[SIZE-1:0] : without_carry[SIZE-1:0];
            assign carry[s + 1]     = carry[s] ? with_carry[SIZE] : without_carry[SIZE];
        end
    end

endmodule
