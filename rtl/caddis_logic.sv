// Logic of the PLL: sequencer, TDC trim, band search, loop filter, modulator, detectors and
// registers. Nearly everything runs on the reference (clk). Two small domains run on the
// divider output: the edge counter that band search reads, and the loss-of-reference detector
// on the divider output halved. Each domain has its own reset synchroniser.
module caddis_logic #(
    parameter int N_WORD         = 'h78000,
    parameter int KP             = 17,
    parameter int KI             = 15,
    parameter int KC             = 1741,
    parameter int Q_DELAY        = 2,
    parameter int GEAR_CYCLES    = 200,
    parameter int HOLD_CYCLES    = 0,
    parameter int PRESET         = 0,
    parameter int RANGE_OVR      = 4,
    parameter int BAND_OVR       = 8,
    parameter int FINE_OVR       = 128,
    parameter int PVT_OVR        = 32,
    parameter int COARSE_OVR     = 1,
    parameter int LOCK_WINDOW    = 2,
    parameter int LOSS_WINDOW    = 8,
    parameter int FINE_PER_COUNT = 23
) (
    input  logic        clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [27:0] q,
    input  logic        sign,
    input  logic        bypass,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    output logic        en_bias,
    output logic        en_ldo,
    output logic        fast_start,
    output logic        en_dco,
    output logic        comp,
    output logic        phase,
    output logic [5:0]  pvt_cap,
    output logic [1:0]  tdc_coarse,
    output logic [2:0]  dco_range,
    output logic [3:0]  band,
    output logic [7:0]  fine,
    output logic [3:0]  ratio,
    output logic        cal_fail,
    output logic        lock,
    output logic        lol,
    output logic        lor,
    output logic        sel,
    output logic        force_ref
);

    // Reset per clock domain. The modulator and the TDC trim's outputs run on the falling
    // reference edge, so they get a reset released on that edge.
    logic ref_rst_n;
    logic reg_rst_n;
    logic control_rst_n;
    logic trim_rst_n;
    logic search_rst_n;
    logic track_rst_n;
    logic filter_rst_n;
    logic fall_rst_n;
    logic fall_stage;
    logic div_rst_n;
    logic half_rst_n;
    logic div_half;

    // One synchroniser for each group of reference-domain flops, because one would drive 600
    reset_sync ref_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    reset_sync register_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(reg_rst_n));
    reset_sync control_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(control_rst_n));
    reset_sync trim_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(trim_rst_n));
    reset_sync search_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(search_rst_n));
    reset_sync track_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(track_rst_n));
    reset_sync filter_reset (.clk(clk), .rst_n(rst_n), .rst_n_sync(filter_rst_n));
    reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_n_sync(div_rst_n));
    reset_sync half_reset (.clk(div_half), .rst_n(rst_n), .rst_n_sync(half_rst_n));

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fall_stage <= 1'b0;
            fall_rst_n <= 1'b0;
        end else begin
            fall_stage <= 1'b1;
            fall_rst_n <= fall_stage;
        end
    end

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            div_half <= 1'b0;
        else
            div_half <= !div_half;
    end

    // Registers
    logic [19:0] n_word;
    logic [7:0]  kp;
    logic [7:0]  ki;
    logic [7:0]  kc_short;
    logic [3:0]  lock_window;
    logic [3:0]  loss_window;
    logic        preset;
    logic [1:0]  q_delay;
    logic [9:0]  gear_cycles;
    logic [9:0]  hold_cycles;
    logic [7:0]  fine_per_count;
    logic [4:0]  override_enable;
    logic [2:0]  range_ovr;
    logic [3:0]  band_ovr;
    logic [7:0]  fine_ovr;
    logic [5:0]  pvt_ovr;
    logic [1:0]  coarse_ovr;
    logic [15:0] status;
    logic [3:0]  state_code;
    logic        locked_once;
    logic [7:0]  band_step;
    logic        n_written;

    // The status word is read in the reference domain, so it takes lor as synchronised there
    logic lock_q;
    logic lock_valid;
    logic lor_ref;

    assign status = {4'd0, state_code, 3'd0, locked_once, cal_fail, lor_ref, lol, lock_valid && !lor_ref};

    // The trims change on the falling edge, so the read port takes them from the rising edge a
    // cycle later, which leaves the read path a whole period
    logic [7:0] trims_read;

    always_ff @(posedge clk or negedge reg_rst_n) begin
        if (!reg_rst_n)
            trims_read <= '0;
        else
            trims_read <= {tdc_coarse, pvt_cap};
    end

    registers #(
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
    ) register_file (
        .clk             (clk),
        .rst_n           (reg_rst_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_write       (reg_write),
        .reg_rdata       (reg_rdata),
        .status          (status),
        .codes           ({1'b0, dco_range, band, fine}),
        .trims           ({6'd0, trims_read[7:6], 2'd0, trims_read[5:0]}),
        .band_step       (band_step),
        .n_written       (n_written),
        .n_word          (n_word),
        .kp              (kp),
        .ki              (ki),
        .kc_short        (kc_short),
        .lock_window     (lock_window),
        .loss_window     (loss_window),
        .preset          (preset),
        .q_delay         (q_delay),
        .gear_cycles     (gear_cycles),
        .hold_cycles     (hold_cycles),
        .fine_per_count  (fine_per_count),
        .override_enable (override_enable),
        .range_ovr       (range_ovr),
        .band_ovr        (band_ovr),
        .fine_ovr        (fine_ovr),
        .pvt_ovr         (pvt_ovr),
        .coarse_ovr      (coarse_ovr)
    );

    // TDC word and sign, registered on the edge that samples them. The word is complemented
    // when the sign is negative, and counted in groups of four taps (line_groups), both ahead of
    // the flops, where the word leaves part of the period unused, so the filter's first stage
    // and the trim start from seven 3-bit counts rather than 28 taps. The trim undoes the
    // inversion on its count.
    logic [20:0] group_next;
    logic [20:0] line_groups;
    logic        sign_word;

    tdc_groups taps (.word(sign ? q : ~q), .groups(group_next));

    always_ff @(posedge clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            line_groups <= '0;
            sign_word   <= 1'b1;
        end else begin
            line_groups <= group_next;
            sign_word   <= sign;
        end
    end

    // Loss of reference. lor is acknowledged once the sequencer is in its reference check and
    // lock has fallen, and only then may lor fall, so lock = lock_q && !lor cannot pulse.
    logic lor_meta;
    logic lor_ack;
    logic checking;

    lor_detect reference_watch (
        .clk          (clk),
        .rst_n        (ref_rst_n),
        .sample_clk   (div_half),
        .sample_rst_n (half_rst_n),
        .ack          (lor_ack),
        .lor          (lor)
    );

    always_ff @(posedge clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            lor_meta <= 1'b0;
            lor_ref  <= 1'b0;
            lor_ack  <= 1'b0;
        end else begin
            lor_meta <= lor;
            lor_ref  <= lor_meta;
            lor_ack  <= lor_ref && checking && !lock_q;
        end
    end

    // Sequencer
    logic cal_start;
    logic cal_busy;
    logic cal_done;
    logic search_start;
    logic search_done;
    logic ratio_fixed;
    /* verilator lint_off UNUSEDSIGNAL */
    logic search_busy;
    /* verilator lint_on UNUSEDSIGNAL */
    logic filter_load;
    logic filter_hold;
    logic gear;
    logic lock_enable;
    logic track_locked;
    logic track_acquire;
    logic lock_detected;
    logic loss;
    logic tracking;
    logic measure;
    logic step_ready;

    sequencer control (
        .clk            (clk),
        .rst_n          (control_rst_n),
        .preset         (preset),
        .gear_cycles    (gear_cycles),
        .hold_cycles    (hold_cycles),
        .bypass         (bypass),
        .cal_busy       (cal_busy),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .search_done    (search_done),
        .lock_detected  (lock_detected),
        .loss           (loss),
        .lor            (lor_ref),
        .tracking       (tracking),
        .step_ready     (step_ready),
        .n_written      (n_written),
        .en_bias        (en_bias),
        .en_ldo         (en_ldo),
        .fast_start     (fast_start),
        .en_dco         (en_dco),
        .cal_start      (cal_start),
        .search_start   (search_start),
        .ratio_fixed    (ratio_fixed),
        .filter_load    (filter_load),
        .filter_hold    (filter_hold),
        .gear           (gear),
        .lock_enable    (lock_enable),
        .track_locked   (track_locked),
        .track_acquire  (track_acquire),
        .measure        (measure),
        .checking       (checking),
        .lol            (lol),
        .locked_once    (locked_once),
        .sel            (sel),
        .force_ref      (force_ref),
        .state_code     (state_code)
    );

    // TDC trim
    logic [5:0] cal_code;
    logic [1:0] cal_coarse;

    tdc_cal trim (
        .clk         (clk),
        .rst_n       (trim_rst_n),
        .fall_rst_n  (fall_rst_n),
        .start       (cal_start),
        .skip_coarse (override_enable[4]),
        .skip_walk   (override_enable[3]),
        .coarse_init (override_enable[4] ? coarse_ovr : 2'd1),
        .line_groups (line_groups),
        .sign_word   (sign_word),
        .pvt_cap     (cal_code),
        .tdc_coarse  (cal_coarse),
        .comp        (comp),
        .phase       (phase),
        .busy        (cal_busy),
        .done        (cal_done),
        .cal_fail    (cal_fail)
    );

    assign pvt_cap    = preset || override_enable[3] ? pvt_ovr : cal_code;
    assign tdc_coarse = preset || override_enable[4] ? coarse_ovr : cal_coarse;

    // Range and band search
    logic [7:0] edge_gray;
    logic [2:0] search_range;
    logic [3:0] search_band;

    edge_counter divider_edges (.clk(div_clk), .rst_n(div_rst_n), .gray(edge_gray));

    band_search search (
        .clk            (clk),
        .rst_n          (search_rst_n),
        .start          (search_start),
        .hold           (lor_ref || checking),
        .n_word         (n_word),
        .skip_range     (override_enable[0]),
        .skip_band      (override_enable[1]),
        .range_init     (range_ovr),
        .band_init      (band_ovr),
        .edge_gray      (edge_gray),
        .dco_range      (search_range),
        .band           (search_band),
        .busy           (search_busy),
        .done           (search_done)
    );

    assign dco_range = preset || override_enable[0] ? range_ovr : search_range;

    // Band tracking
    logic [3:0] band_start;
    logic [3:0] track_band;
    logic       request_up;
    logic       request_down;
    logic [7:0] fine_filter;
    logic [7:0] integrator_code;

    assign band_start = preset ? band_ovr : search_band;

    // Tracking stops while the band or the fine code is overridden, so it reads the filter's own
    // fine code, which is the output whenever tracking can act. Without tracking, and in a preset
    // start, lock comes without the measuring step.
    logic track_free;
    logic step_measured;

    assign track_free = !override_enable[1] && !override_enable[2];
    assign step_ready = step_measured || !track_free || preset;

    band_track tracker (
        .clk             (clk),
        .rst_n           (track_rst_n),
        .load            (filter_load),
        .hold            (filter_hold),
        .band_init       (band_start),
        .band_step_init  (fine_per_count),
        .measure         (measure && track_free),
        .locked          (track_locked && track_free),
        .acquiring       (track_acquire && track_free),
        .fine            (fine_filter),
        .integrator_code (integrator_code),
        .band            (track_band),
        .band_step       (band_step),
        .measured        (step_measured),
        .request_up      (request_up),
        .request_down    (request_down),
        .tracking        (tracking)
    );

    assign band = override_enable[1] ? band_ovr : filter_load ? band_start : track_band;

    // Modulator and loop
    logic signed [17:0] q_acc;
    logic signed [11:0] error;

    mash11 modulator (
        .clk    (clk),
        .rst_n  (fall_rst_n),
        .n_word (n_word),
        .fixed  (ratio_fixed),
        .ratio  (ratio),
        .q_acc  (q_acc)
    );

    loop_filter filter (
        .clk             (clk),
        .rst_n           (filter_rst_n),
        .line_groups     (line_groups),
        .sign_word       (sign_word),
        .q_acc           (q_acc),
        .kc              (kc_short),
        .q_delay         (q_delay),
        .kp              (kp),
        .ki              (ki),
        .gear            (gear),
        .load            (filter_load),
        .hold            (filter_hold),
        .fine_init       (preset || override_enable[2] ? fine_ovr : 8'd128),
        .band_step       (band_step),
        .request_up      (request_up),
        .request_down    (request_down),
        .fine            (fine_filter),
        .error           (error),
        .integrator_code (integrator_code)
    );

    // A preset start shows its fine code until acquisition loads it into the filter
    assign fine = override_enable[2] || (preset && filter_load) ? fine_ovr : fine_filter;

    // Lock
    lock_detect lock_watch (
        .clk           (clk),
        .rst_n         (track_rst_n),
        .enable        (lock_enable),
        .hold_loss     (tracking),
        .error         (error),
        .fine          (fine),
        .lock_window   (lock_window),
        .loss_window   (loss_window),
        .lock          (lock_q),
        .loss          (loss)
    );

    // The first lock detected on a new band only starts the measuring step
    assign lock_detected = lock_q;
    assign lock_valid    = lock_q && step_ready;
    assign lock          = lock_valid && !lor;

endmodule
