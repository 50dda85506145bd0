// Register block in the reference domain, with reset values from the parameters
module registers #(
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
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    input  logic [15:0] status,
    input  logic [15:0] codes,
    input  logic [15:0] trims,
    input  logic [7:0]  band_step,

    output logic        n_written,
    output logic [19:0] n_word,
    output logic [7:0]  kp,
    output logic [7:0]  ki,
    output logic [7:0]  kc_short,
    output logic [3:0]  lock_window,
    output logic [3:0]  loss_window,
    output logic        preset,
    output logic [1:0]  q_delay,
    output logic [9:0]  gear_cycles,
    output logic [9:0]  hold_cycles,
    output logic [7:0]  fine_per_count,
    output logic [4:0]  override_enable,
    output logic [2:0]  range_ovr,
    output logic [3:0]  band_ovr,
    output logic [7:0]  fine_ovr,
    output logic [5:0]  pvt_ovr,
    output logic [1:0]  coarse_ovr
);

    logic [15:0] kc;

    // Addresses
    localparam logic [4:0] N_INTEGER      = 5'h00;
    localparam logic [4:0] N_FRACTION     = 5'h01;
    localparam logic [4:0] GAIN_P         = 5'h02;
    localparam logic [4:0] GAIN_I         = 5'h03;
    localparam logic [4:0] GAIN_C         = 5'h04;
    localparam logic [4:0] WINDOWS        = 5'h05;
    localparam logic [4:0] CONTROL        = 5'h06;
    localparam logic [4:0] GEAR           = 5'h07;
    localparam logic [4:0] HOLD           = 5'h08;
    localparam logic [4:0] FINE_PER_EDGE  = 5'h09;
    localparam logic [4:0] OVERRIDE       = 5'h0A;
    localparam logic [4:0] RANGE_CODE     = 5'h0B;
    localparam logic [4:0] BAND_CODE      = 5'h0C;
    localparam logic [4:0] FINE_CODE      = 5'h0D;
    localparam logic [4:0] PVT_CODE       = 5'h0E;
    localparam logic [4:0] COARSE_CODE    = 5'h0F;
    localparam logic [4:0] STATUS         = 5'h10;
    localparam logic [4:0] CODES          = 5'h11;
    localparam logic [4:0] TRIMS          = 5'h12;
    localparam logic [4:0] BAND_STEP      = 5'h13;

    // kc rounded to 4.4 for the loop filter's cancellation product, saturated at 255
    function automatic logic [7:0] shorten(input logic [15:0] word);
        if (word >= 16'hFF8)
            return 8'd255;
        return word[11:4] + 8'(word[3]);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_word          <= 20'(N_WORD);
            kp              <= 8'(KP);
            ki              <= 8'(KI);
            kc              <= 16'(KC);
            kc_short        <= shorten(16'(KC));
            lock_window     <= 4'(LOCK_WINDOW);
            loss_window     <= 4'(LOSS_WINDOW);
            preset          <= PRESET != 0;
            q_delay         <= 2'(Q_DELAY);
            gear_cycles     <= 10'(GEAR_CYCLES);
            hold_cycles     <= 10'(HOLD_CYCLES);
            fine_per_count  <= 8'(FINE_PER_COUNT);
            override_enable <= '0;
            range_ovr       <= 3'(RANGE_OVR);
            band_ovr        <= 4'(BAND_OVR);
            fine_ovr        <= 8'(FINE_OVR);
            pvt_ovr         <= 6'(PVT_OVR);
            coarse_ovr      <= 2'(COARSE_OVR);
        end else if (reg_write) begin
            case (reg_addr)
                N_INTEGER:     n_word[19:16]   <= reg_wdata[3:0];
                N_FRACTION:    n_word[15:0]    <= reg_wdata;
                GAIN_P:        kp              <= reg_wdata[7:0];
                GAIN_I:        ki              <= reg_wdata[7:0];
                GAIN_C: begin
                    kc       <= reg_wdata;
                    kc_short <= shorten(reg_wdata);
                end
                WINDOWS:       {loss_window, lock_window} <= reg_wdata[7:0];
                CONTROL:       {q_delay, preset} <= reg_wdata[2:0];
                GEAR:          gear_cycles     <= reg_wdata[9:0];
                HOLD:          hold_cycles     <= reg_wdata[9:0];
                FINE_PER_EDGE: fine_per_count  <= reg_wdata[7:0];
                OVERRIDE:      override_enable <= reg_wdata[4:0];
                RANGE_CODE:    range_ovr       <= reg_wdata[2:0];
                BAND_CODE:     band_ovr        <= reg_wdata[3:0];
                FINE_CODE:     fine_ovr        <= reg_wdata[7:0];
                PVT_CODE:      pvt_ovr         <= reg_wdata[5:0];
                COARSE_CODE:   coarse_ovr      <= reg_wdata[1:0];
                default: ;
            endcase
        end
    end

    assign n_written = reg_write && (reg_addr == N_INTEGER || reg_addr == N_FRACTION);

    // Readback
    logic [3:0] n_integer;

    assign n_integer = n_word[19:16];

    always_comb begin
        case (reg_addr)
            N_INTEGER:     reg_rdata = {12'd0, n_integer};
            N_FRACTION:    reg_rdata = 16'(n_word);
            GAIN_P:        reg_rdata = {8'd0, kp};
            GAIN_I:        reg_rdata = {8'd0, ki};
            GAIN_C:        reg_rdata = kc;
            WINDOWS:       reg_rdata = {8'd0, loss_window, lock_window};
            CONTROL:       reg_rdata = {13'd0, q_delay, preset};
            GEAR:          reg_rdata = {6'd0, gear_cycles};
            HOLD:          reg_rdata = {6'd0, hold_cycles};
            FINE_PER_EDGE: reg_rdata = {8'd0, fine_per_count};
            OVERRIDE:      reg_rdata = {11'd0, override_enable};
            RANGE_CODE:    reg_rdata = {13'd0, range_ovr};
            BAND_CODE:     reg_rdata = {12'd0, band_ovr};
            FINE_CODE:     reg_rdata = {8'd0, fine_ovr};
            PVT_CODE:      reg_rdata = {10'd0, pvt_ovr};
            COARSE_CODE:   reg_rdata = {14'd0, coarse_ovr};
            STATUS:        reg_rdata = status;
            CODES:         reg_rdata = codes;
            TRIMS:         reg_rdata = trims;
            BAND_STEP:     reg_rdata = {8'd0, band_step};
            default:       reg_rdata = '0;
        endcase
    end

endmodule
