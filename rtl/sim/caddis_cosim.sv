// caddis_logic behind one input and one output vector for ngspice's d_cosim
module caddis_cosim #(
    parameter int N_WORD      = 'h78000,
    parameter int KP          = 30,
    parameter int KI          = 48,
    parameter int KC          = 1741,
    parameter int Q_DELAY     = 1,
    parameter int GEAR_CYCLES = 200,
    parameter int HOLD_CYCLES = 0,
    parameter int PRESET      = 1,
    parameter int BAND_OVR    = 8,
    parameter int FINE_OVR    = 128,
    parameter int PVT_OVR     = 32,
    parameter int OUT_INVERT  = 0
) (
    input  logic [31:0] din,
    output logic [31:0] dout
);

    logic       en_bias;
    logic       en_ldo;
    logic       fast_start;
    logic       en_dco;
    logic       comp;
    logic       phase;
    logic [5:0] pvt_cap;
    logic [3:0] band;
    logic [7:0] fine;
    logic [3:0] ratio;
    logic       cal_fail;
    logic       lock;
    logic       sel;
    logic       force_ref;

    caddis_logic logic_top (
        .clk         (din[30]),
        .rst_n       (din[29]),
        .sign        (din[28]),
        .bypass      (din[31]),
        .q           (din[27:0]),
        .n_word      (20'(N_WORD)),
        .kp          (8'(KP)),
        .ki          (8'(KI)),
        .kc          (16'(KC)),
        .q_delay     (2'(Q_DELAY)),
        .gear_cycles (10'(GEAR_CYCLES)),
        .hold_cycles (10'(HOLD_CYCLES)),
        .preset      (PRESET != 0),
        .band_ovr    (4'(BAND_OVR)),
        .fine_ovr    (8'(FINE_OVR)),
        .pvt_ovr     (6'(PVT_OVR)),
        .en_bias     (en_bias),
        .en_ldo      (en_ldo),
        .fast_start  (fast_start),
        .en_dco      (en_dco),
        .comp        (comp),
        .phase       (phase),
        .pvt_cap     (pvt_cap),
        .band        (band),
        .fine        (fine),
        .ratio       (ratio),
        .cal_fail    (cal_fail),
        .lock        (lock),
        .sel         (sel),
        .force_ref   (force_ref)
    );

    // d_cosim starts every output at 0, before the logic has run. A run that starts from preset
    // levels inverts those bits here and again in its output bridges, so that the operating
    // point already sees the preset levels.
    //
    // Before its first reset the logic's registers hold Verilator's zeros, not their reset
    // values, so the outputs stay at their starting levels until a reset has been seen. A deck
    // must pulse supply_good low, because a reset that is low from the start has no edge.
    logic reset_seen = 1'b0;

    always @(negedge din[29])
        reset_seen <= 1'b1;

    assign dout = reset_seen ? {ratio, fine, band, pvt_cap, comp, phase, en_bias, en_ldo,
                                fast_start, en_dco, lock, cal_fail, sel, force_ref} ^ OUT_INVERT[31:0]
                             : 32'd0;

endmodule
