// caddis_logic for ngspice's d_cosim, built with `ngspice vlnggen`
//
// Pin order on the d_cosim instance, which is the order vlnggen gives (narrow vectors first,
// most significant bit first in each), and which tests/rtl/cosim.sh checks:
//
//   inputs, 33 pins
//     0        div_clk
//     1        bypass          din[31]
//     2        clk (ref_clk)   din[30]
//     3        rst_n           din[29]
//     4        sign            din[28]
//     5 to 32  q27 to q0       din[27:0]
//
//   outputs, 39 pins
//     0 to 2   dco_range2 to dco_range0    dout_ext[6:4]
//     3 to 4   tdc_coarse1 to tdc_coarse0  dout_ext[3:2]
//     5        lol                         dout_ext[1]
//     6        lor                         dout_ext[0]
//     7 to 10  ratio3 to ratio0            dout[31:28]
//     11 to 18 fine7 to fine0              dout[27:20]
//     19 to 22 band3 to band0              dout[19:16]
//     23 to 28 pvt_cap5 to pvt_cap0        dout[15:10]
//     29       comp                        dout[9]
//     30       phase                       dout[8]
//     31       en_bias                     dout[7]
//     32       en_ldo                      dout[6]
//     33       fast_start                  dout[5]
//     34       en_dco                      dout[4]
//     35       lock                        dout[3]
//     36       cal_fail                    dout[2]
//     37       sel                         dout[1]
//     38       force_ref                   dout[0]
//
// The shim tests output bits with `1 << i` on an int, so no vector here is wider than 32 bits.
module caddis_cosim #(
    parameter int N_WORD         = 'h78000,
    parameter int KP             = 17,
    parameter int KI             = 15,
    parameter int KC             = 1741,
    parameter int Q_DELAY        = 2,
    parameter int GEAR_CYCLES    = 200,
    parameter int HOLD_CYCLES    = 0,
    parameter int PRESET         = 1,
    parameter int RANGE_OVR      = 4,
    parameter int BAND_OVR       = 8,
    parameter int FINE_OVR       = 128,
    parameter int PVT_OVR        = 32,
    parameter int COARSE_OVR     = 1,
    parameter int LOCK_WINDOW    = 2,
    parameter int LOSS_WINDOW    = 8,
    parameter int FINE_PER_COUNT = 23,
    parameter int OUT_INVERT     = 0,
    parameter int OUT_INVERT_EXT = 0
) (
    input  logic        div_clk,
    input  logic [31:0] din,
    output logic [6:0]  dout_ext,
    output logic [31:0] dout
);

    logic       en_bias;
    logic       en_ldo;
    logic       fast_start;
    logic       en_dco;
    logic       comp;
    logic       phase;
    logic [5:0] pvt_cap;
    logic [1:0] tdc_coarse;
    logic [2:0] dco_range;
    logic [3:0] band;
    logic [7:0] fine;
    logic [3:0] ratio;
    logic       cal_fail;
    logic       lock;
    logic       lol;
    logic       lor;
    logic       sel;
    logic       force_ref;

    // Register port tied off, so the registers keep their reset values
    /* verilator lint_off PINCONNECTEMPTY */
    caddis_logic #(
        .N_WORD         (N_WORD),
        .KP             (KP),
        .KI             (KI),
        .KC             (KC),
        .Q_DELAY        (Q_DELAY),
        .GEAR_CYCLES    (GEAR_CYCLES),
        .HOLD_CYCLES    (HOLD_CYCLES),
        .PRESET         (PRESET),
        .RANGE_OVR      (RANGE_OVR),
        .BAND_OVR       (BAND_OVR),
        .FINE_OVR       (FINE_OVR),
        .PVT_OVR        (PVT_OVR),
        .COARSE_OVR     (COARSE_OVR),
        .LOCK_WINDOW    (LOCK_WINDOW),
        .LOSS_WINDOW    (LOSS_WINDOW),
        .FINE_PER_COUNT (FINE_PER_COUNT)
    ) logic_top (
        .clk        (din[30]),
        .div_clk    (div_clk),
        .rst_n      (din[29]),
        .q          (din[27:0]),
        .sign       (din[28]),
        .bypass     (din[31]),
        .reg_addr   (5'd0),
        .reg_wdata  (16'd0),
        .reg_write  (1'b0),
        .reg_rdata  (),
        .en_bias    (en_bias),
        .en_ldo     (en_ldo),
        .fast_start (fast_start),
        .en_dco     (en_dco),
        .comp       (comp),
        .phase      (phase),
        .pvt_cap    (pvt_cap),
        .tdc_coarse (tdc_coarse),
        .dco_range  (dco_range),
        .band       (band),
        .fine       (fine),
        .ratio      (ratio),
        .cal_fail   (cal_fail),
        .lock       (lock),
        .lol        (lol),
        .lor        (lor),
        .sel        (sel),
        .force_ref  (force_ref)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // d_cosim starts every output at 0, before the logic has run. A run that starts from preset
    // levels inverts those bits here (OUT_INVERT for dout, OUT_INVERT_EXT for dout_ext) and again
    // in its output bridges, so that the operating point already sees the preset levels.
    //
    // Before its first reset the logic's registers hold Verilator's zeros, not their reset
    // values. The reset synchronisers also start at zero, so their outputs have no falling
    // edge, and each clock domain takes its reset values only on its first clock edge. The
    // outputs therefore stay at their starting levels until the reset has fallen and then the
    // reference and, in a preset start, the divider have each had a rising edge. A deck must
    // pulse supply_good low, because a reset that is low from the start has no edge.
    logic reset_fell   = 1'b0;
    logic clock_seen   = 1'b0;
    logic divider_seen = 1'b0;
    logic reset_seen;

    always @(negedge din[29])
        reset_fell <= 1'b1;

    always @(posedge din[30])
        if (reset_fell)
            clock_seen <= 1'b1;

    always @(posedge div_clk)
        if (reset_fell)
            divider_seen <= 1'b1;

    assign reset_seen = clock_seen && (divider_seen || PRESET == 0);

    assign dout = reset_seen ? {ratio, fine, band, pvt_cap, comp, phase, en_bias, en_ldo,
                                fast_start, en_dco, lock, cal_fail, sel, force_ref} ^ OUT_INVERT[31:0]
                             : 32'd0;

    assign dout_ext = reset_seen ? {dco_range, tdc_coarse, lol, lor} ^ OUT_INVERT_EXT[6:0] : 7'd0;

endmodule
