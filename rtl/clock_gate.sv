// Clock gate for a block that idles. The enable is latched while clk is low, so the gated clock
// passes whole high phases only. The flow defines CADDIS_KIT_CELLS and takes the kit's
// integrated gate.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef CADDIS_KIT_CELLS
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated = clk && enable_latched;
`endif

endmodule
