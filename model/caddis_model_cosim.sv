// caddis_logic and a behavioural divider in one Verilated library for the loop model.
// ngspice crashes with two d_cosim instances in one run, so the model's divider shares the
// logic's library. The input vector trades bypass (held low) for the DCO clock, and the output
// vector trades force_ref for the divider output.
module caddis_model_cosim #(
    parameter int N_WORD      = 'h78000,
    parameter int KP          = 30,
    parameter int KI          = 48,
    parameter int KC          = 1741,
    parameter int Q_DELAY     = 1,
    parameter int GEAR_CYCLES = 200,
    parameter int PRESET      = 1,
    parameter int BAND_OVR    = 8,
    parameter int FINE_OVR    = 128,
    parameter int PVT_OVR     = 32
) (
    input  logic [31:0] din,
    output logic [31:0] dout
);

    logic [31:0] logic_out;
    logic        divider_out;

    caddis_cosim #(
        .N_WORD(N_WORD), .KP(KP), .KI(KI), .KC(KC), .Q_DELAY(Q_DELAY), .GEAR_CYCLES(GEAR_CYCLES),
        .PRESET(PRESET), .BAND_OVR(BAND_OVR), .FINE_OVR(FINE_OVR), .PVT_OVR(PVT_OVR)
    ) logic_part (
        .din  ({1'b0, din[30:0]}),
        .dout (logic_out)
    );

    divider_model divider (
        .clk   (din[31]),
        .ratio (logic_out[31:28]),
        .out   (divider_out)
    );

    assign dout = {logic_out[31:1], divider_out};

endmodule
