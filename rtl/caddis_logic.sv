// Reference-domain logic of the PLL
module caddis_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [27:0] q,
    input  logic        sign,
    input  logic        bypass,

    input  logic [19:0] n_word,
    input  logic [7:0]  kp,
    input  logic [7:0]  ki,
    input  logic [15:0] kc,
    input  logic [1:0]  q_delay,
    input  logic [9:0]  gear_cycles,
    input  logic [9:0]  hold_cycles,
    input  logic        preset,
    input  logic [3:0]  band_ovr,
    input  logic [7:0]  fine_ovr,
    input  logic [5:0]  pvt_ovr,

    output logic        en_bias,
    output logic        en_ldo,
    output logic        fast_start,
    output logic        en_dco,
    output logic        comp,
    output logic        phase,
    output logic [5:0]  pvt_cap,
    output logic [3:0]  band,
    output logic [7:0]  fine,
    output logic [3:0]  ratio,
    output logic        cal_fail,
    output logic        lock,
    output logic        sel,
    output logic        force_ref
);

    logic cal_start;
    logic cal_done;
    logic acquire;
    logic gear;

    sequencer control (
        .clk         (clk),
        .rst_n       (rst_n),
        .preset      (preset),
        .gear_cycles (gear_cycles),
        .hold_cycles (hold_cycles),
        .cal_done    (cal_done),
        .bypass      (bypass),
        .en_bias     (en_bias),
        .en_ldo      (en_ldo),
        .fast_start  (fast_start),
        .en_dco      (en_dco),
        .cal_start   (cal_start),
        .acquire     (acquire),
        .gear        (gear),
        .lock        (lock),
        .sel         (sel),
        .force_ref   (force_ref)
    );

    // TDC trim
    logic [5:0] cal_code;

    tdc_cal trim (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (cal_start),
        .q        (q),
        .pvt_cap  (cal_code),
        .comp     (comp),
        .phase    (phase),
        .done     (cal_done),
        .cal_fail (cal_fail)
    );

    assign pvt_cap = preset ? pvt_ovr : cal_code;

    // Band search is not built yet, so the band comes from its override
    logic [3:0] band_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            band_q <= 4'd8;
        else
            band_q <= band_ovr;
    end

    assign band = preset ? band_ovr : band_q;

    // Divider modulation and loop
    logic signed [17:0] q_acc;
    logic [7:0]         fine_filter;

    // a preset start shows its fine code until acquisition loads it into the filter
    assign fine = (preset && !acquire) ? fine_ovr : fine_filter;

    mash11 modulator (
        .clk    (clk),
        .rst_n  (rst_n),
        .n_word (n_word),
        .ratio  (ratio),
        .q_acc  (q_acc)
    );

    // e_out stays open until the lock detector takes it
    /* verilator lint_off PINCONNECTEMPTY */
    loop_filter filter (
        .clk       (clk),
        .rst_n     (rst_n),
        .q         (q),
        .sign      (sign),
        .q_acc     (q_acc),
        .kc        (kc),
        .q_delay   (q_delay),
        .kp        (kp),
        .ki        (ki),
        .gear      (gear),
        .load      (!acquire),
        .fine_init (preset ? fine_ovr : 8'd128),
        .fine      (fine_filter),
        .e_out     ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
