// jw_track: integral-only tracking filter on the bang-bang sign.
//
// Once per reference cycle, on clk's falling edge (2 ns after the injection window, when the
// sampler's bb_late has long settled), the filter takes one vote:
//     v = -1 when bb_late = 1 (ring late: less capacitance, fine code down), +1 otherwise.
// In the tracking gear votes are summed over M = cfg_dec + 1 reference cycles (the acquisition gear
// acts on every vote, M = 1); at the end of each group
//     acc <- sat(acc + sign(sum) * 2^(FRAC_W - k)),   k = gear ? cfg_shift_trk : cfg_shift_acq,
// in units of 2^-FRAC_W LSB, so one decimated vote moves the fine code by 2^-k LSB (k = 0: 1 LSB,
// the acquisition gear; k = 4: 1/16 LSB, the tracking gear). A tie (sum = 0) moves nothing.
// The accumulator saturates at both rails (no wrap). fine is its integer part.
//
// Codes leave the logic on clk's falling edge: band and fine are flops on negedge clk, so a bank
// switch never lands in the injection window or the sampler's aperture after the rising edge.
// load = 1 takes the presets with the fraction at one half LSB, so that the first fractional steps
// of the tracking gear move the code symmetrically up or down.
// Reset values are parameters (a sequencer or a bench top sets them), so the codes are defined from
// reset on. Release of rst_n is synchronised outside this block.

module jw_track #(
    parameter int BAND_W = 5,   // coarse bank bits
    parameter int FINE_W = 11,  // fine bank bits
    parameter int FRAC_W = 6,   // accumulator fraction: finest step 2^-FRAC_W LSB
    parameter int SH_W   = 3,   // width of the gain shift fields; k is clamped to FRAC_W
    parameter int DEC_W  = 4,   // decimation field: M = cfg_dec + 1 = 1..2^DEC_W
    parameter int BAL_W  = 8,   // observed vote balance (late minus early), saturating
    parameter logic [BAND_W-1:0] RESET_BAND = '0,
    parameter logic [FINE_W-1:0] RESET_FINE = '0
) (
    input  logic                    clk,            // clk_ref, 250 MHz
    input  logic                    rst_n,          // asynchronous, active low
    input  logic                    en,             // filter runs; 0 holds the codes
    input  logic                    gear,           // 0 acquisition, 1 tracking
    input  logic                    bb_late,        // 1: ring late, fine code goes down
    input  logic                    load,           // 1: take the presets (over en)
    input  logic [BAND_W-1:0]       preset_band,
    input  logic [FINE_W-1:0]       preset_fine,
    input  logic [SH_W-1:0]         cfg_shift_acq,  // k of the acquisition gear
    input  logic [SH_W-1:0]         cfg_shift_trk,  // k of the tracking gear
    input  logic [DEC_W-1:0]        cfg_dec,        // M - 1
    output logic [BAND_W-1:0]       band,
    output logic [FINE_W-1:0]       fine,
    output logic                    fine_rail,      // fine at its minimum or maximum
    output logic                    last_vote,      // bb_late as taken at the last active edge
    output logic                    upd,            // 1 after an edge that closed a vote group
    output logic signed [BAL_W-1:0] vote_bal        // sum of votes since load (late = +1)
);

    localparam int ACC_W = FINE_W + FRAC_W;
    localparam int SUM_W = DEC_W + 2;               // holds -2^DEC_W .. +2^DEC_W

    localparam logic [ACC_W-1:0] ACC_MAX  = '1;
    localparam logic [FRAC_W-1:0] HALF    = FRAC_W'(1) << (FRAC_W - 1);
    localparam logic signed [BAL_W-1:0] BAL_MAX = {1'b0, {(BAL_W-1){1'b1}}};
    localparam logic signed [BAL_W-1:0] BAL_MIN = {1'b1, {(BAL_W-1){1'b0}}};

    logic [ACC_W-1:0]        acc;
    logic [BAND_W-1:0]       band_q;
    logic [DEC_W-1:0]        dec_cnt;
    logic signed [SUM_W-1:0] dec_sum;

    // ---- one vote and the decimated decision ----
    logic signed [SUM_W-1:0] vote;
    logic signed [SUM_W-1:0] sum_now;
    logic                    dec_done;
    always_comb begin
        vote     = bb_late ? -SUM_W'(1) : SUM_W'(1);
        sum_now  = dec_sum + vote;
        dec_done = !gear || (dec_cnt >= cfg_dec);
    end

    // ---- step size of the active gear, 2^(FRAC_W - k) ----
    logic [SH_W-1:0]  k_raw;
    logic [SH_W-1:0]  k;
    logic [ACC_W-1:0] step;
    always_comb begin
        k_raw = gear ? cfg_shift_trk : cfg_shift_acq;
        k     = (32'(k_raw) > FRAC_W) ? SH_W'(FRAC_W) : k_raw;
        step  = ACC_W'(1) << (FRAC_W - 32'(k));
    end

    // ---- saturating accumulator update ----
    logic [ACC_W:0]   acc_up;
    logic             acc_ovf;
    logic [ACC_W-1:0] acc_sum;
    logic [ACC_W-1:0] acc_next;
    assign acc_up  = {1'b0, acc} + {1'b0, step};
    assign acc_ovf = acc_up[ACC_W];
    assign acc_sum = acc_up[ACC_W-1:0];
    always_comb begin
        if (!dec_done || sum_now == '0)
            acc_next = acc;                                   // within a group, or a tie
        else if (sum_now > 0)
            acc_next = acc_ovf ? ACC_MAX : acc_sum;           // early: more C
        else
            acc_next = (acc < step) ? '0 : acc - step;        // late: less C
    end

    // ---- band: no hop yet. A hop (band +-1, fine -+ delta_b on one edge) replaces this. ----
    logic [BAND_W-1:0] band_next;
    always_comb band_next = band_q;

    // ---- vote balance for observation ----
    logic signed [BAL_W-1:0] bal_next;
    always_comb begin
        if (bb_late)
            bal_next = (vote_bal == BAL_MAX) ? vote_bal : vote_bal + BAL_W'(1);
        else
            bal_next = (vote_bal == BAL_MIN) ? vote_bal : vote_bal - BAL_W'(1);
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc       <= {RESET_FINE, HALF};
            band_q    <= RESET_BAND;
            dec_cnt   <= '0;
            dec_sum   <= '0;
            last_vote <= 1'b0;
            upd       <= 1'b0;
            vote_bal  <= '0;
        end else if (load) begin
            acc       <= {preset_fine, HALF};
            band_q    <= preset_band;
            dec_cnt   <= '0;
            dec_sum   <= '0;
            upd       <= 1'b0;
            vote_bal  <= '0;
        end else if (en) begin
            acc       <= acc_next;
            band_q    <= band_next;
            dec_cnt   <= dec_done ? '0 : dec_cnt + DEC_W'(1);
            dec_sum   <= dec_done ? '0 : sum_now;
            last_vote <= bb_late;
            upd       <= dec_done;
            vote_bal  <= bal_next;
        end else begin
            upd       <= 1'b0;
        end
    end

    assign band      = band_q;
    assign fine      = acc[ACC_W-1 -: FINE_W];
    assign fine_rail = (fine == '0) || (fine == '1);

endmodule
