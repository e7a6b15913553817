// jw_track: the tracking filter of the skip-referenced detector, two integral-only bang-bang loops
// on the sampler's one decision bb_late. While either loop runs, one injection window in K is
// skipped; the decision after a skip (class S) moves fine and the others (class I) move SCLK's trim,
// by the sign of their sum once a skip period after a binary search. Near a fine rail, with hop_en
// and injection on, band moves one step and fine the band step hop_step back on one edge, so the
// frequency barely moves. Every code leaves the logic on clk's falling edge, so inj_en set at edge k
// decides whether window k+1 injects.

module jw_track #(
    parameter int BAND_W = 5,   // coarse bank bits
    parameter int FINE_W = 11,  // fine bank bits
    parameter int TRIM_W = 8,   // SCLK delay trim bits
    parameter int FRAC_W = 6,   // accumulator fraction: finest step 2^-FRAC_W LSB
    parameter int SH_W   = 3,   // gain shift fields; k is clamped to FRAC_W
    parameter int DEC_W  = 4,   // decimation field: M = cfg_dec + 1 class S decisions
    parameter int BAL_W  = 8,   // observed class balances (late minus early), saturating
    parameter int K      = 8,   // skip period the counter is sized for; cfg_skip_end runs it
    parameter int HOP_MARGIN = 32,  // band hop when fine is closer than this to a rail
    parameter int SKIP_W = $clog2(K),
    parameter int ACQ_W  = $clog2(TRIM_W),
    parameter logic [BAND_W-1:0] RESET_BAND    = '0,
    parameter logic [FINE_W-1:0] RESET_FINE    = '0,
    parameter logic [TRIM_W-1:0] RESET_TRIM    = TRIM_W'(1) << (TRIM_W - 1),
    parameter logic [SKIP_W-1:0] RESET_SKIP    = '0,
    parameter logic [ACQ_W-1:0]  RESET_OFS_ACQ = ACQ_W'(TRIM_W - 1),
    parameter logic              RESET_INJ     = 1'b0
) (
    input  logic                    clk,            // clk_ref, 250 MHz
    input  logic                    rst_n,          // asynchronous, active low
    input  logic                    inj_on,         // injection wanted (skips aside)
    input  logic                    trk_en,         // tracking loop runs on class S
    input  logic                    ofs_en,         // offset loop runs on class I
    input  logic                    gear,           // tracking loop: 0 acquisition, 1 tracking
    input  logic                    bb_late,        // 1: ring late at the sampler
    input  logic                    load,           // 1: take the presets (over the enables)
    input  logic [BAND_W-1:0]       preset_band,
    input  logic [FINE_W-1:0]       preset_fine,
    input  logic [TRIM_W-1:0]       preset_trim,
    input  logic [SKIP_W-1:0]       preset_skip,    // skip count after load
    input  logic [SH_W-1:0]         cfg_shift_acq,  // k of the acquisition gear
    input  logic [SH_W-1:0]         cfg_shift_trk,  // k of the tracking gear
    input  logic [DEC_W-1:0]        cfg_dec,        // M - 1
    input  logic [ACQ_W-1:0]        cfg_ofs_acq,    // binary-search steps after load
    input  logic [SKIP_W-1:0]       cfg_skip_end,   // skip period - 1, at least 2
    input  logic                    hop_en,         // band hop allowed
    input  logic [FINE_W-1:0]       hop_step,       // band step in fine LSBs, 0: no hop
    output logic [BAND_W-1:0]       band,
    output logic [FINE_W-1:0]       fine,
    output logic [TRIM_W-1:0]       trim,
    output logic                    inj_en,
    output logic                    fine_rail,      // fine at its minimum or maximum
    output logic                    last_late,      // bb_late at the last edge
    output logic                    last_s,         // that decision was class S
    output logic                    last_i,         // that decision was class I
    output logic                    upd,            // the last edge moved the fine accumulator's group
    output logic                    ofs_search,     // offset loop still in its binary search
    output logic signed [BAL_W-1:0] bal_s,          // class S late minus early since load
    output logic signed [BAL_W-1:0] bal_i,          // class I late minus early since load
    output logic                    hopped          // the last edge hopped band
);

    if (K < 3) begin : g_bad_k
        $error("jw_track: the skip pattern needs K >= 3");
    end

    localparam int ACC_W  = FINE_W + FRAC_W;
    localparam int SUM_W  = DEC_W + 2;
    localparam int OSUM_W = SKIP_W + 2;

    localparam logic [ACC_W-1:0]  ACC_MAX  = '1;
    localparam logic [TRIM_W-1:0] TRIM_MAX = '1;
    localparam logic [FRAC_W-1:0] HALF     = FRAC_W'(1) << (FRAC_W - 1);
    localparam logic [BAND_W-1:0] BAND_MAX = '1;
    localparam logic [FINE_W+1:0] FINE_TOP = {2'b00, {FINE_W{1'b1}}};
    localparam logic [FINE_W+1:0] MARGIN   = (FINE_W+2)'(HOP_MARGIN);
    localparam logic signed [BAL_W-1:0] BAL_MAX = {1'b0, {(BAL_W-1){1'b1}}};
    localparam logic signed [BAL_W-1:0] BAL_MIN = {1'b1, {(BAL_W-1){1'b0}}};

    logic [ACC_W-1:0]         acc;
    logic [BAND_W-1:0]        band_q;
    logic [TRIM_W-1:0]        trim_q;
    logic                     inj_q;
    logic [SKIP_W-1:0]        skip_cnt;
    logic                     skip_cur;     // window now ending was skipped
    logic                     skip_prev;    // the window before it was skipped
    logic [DEC_W-1:0]         dec_cnt;
    logic signed [SUM_W-1:0]  dec_sum;
    logic signed [OSUM_W-1:0] ofs_sum;
    logic [ACQ_W-1:0]         ofs_left;

    // skip pattern and decision class
    logic active;
    logic skip_next;
    logic is_s;
    logic is_i;
    always_comb begin
        active    = trk_en || ofs_en;
        skip_next = !load && active && (skip_cnt >= cfg_skip_end);
        is_s      = !skip_cur && skip_prev;
        is_i      = !skip_cur && !skip_prev;
    end

    // tracking loop: class S votes, decimated in the tracking gear
    logic signed [SUM_W-1:0] vote;
    logic signed [SUM_W-1:0] sum_now;
    logic                    dec_done;
    logic                    trk_take;
    always_comb begin
        vote     = bb_late ? -SUM_W'(1) : SUM_W'(1);
        sum_now  = dec_sum + vote;
        dec_done = !gear || (dec_cnt >= cfg_dec);
        trk_take = trk_en && is_s;
    end

    logic [SH_W-1:0]  k_raw;
    logic [SH_W-1:0]  k;
    logic [ACC_W-1:0] step;
    always_comb begin
        k_raw = gear ? cfg_shift_trk : cfg_shift_acq;
        k     = (32'(k_raw) > FRAC_W) ? SH_W'(FRAC_W) : k_raw;
        step  = ACC_W'(1) << (FRAC_W - 32'(k));
    end

    logic [ACC_W:0]   acc_up;
    logic             acc_ovf;
    logic [ACC_W-1:0] acc_sum;
    logic [ACC_W-1:0] acc_next;
    assign acc_up  = {1'b0, acc} + {1'b0, step};
    assign acc_ovf = acc_up[ACC_W];
    assign acc_sum = acc_up[ACC_W-1:0];
    always_comb begin
        if (!dec_done || sum_now == '0)
            acc_next = acc;
        else if (sum_now > 0)
            acc_next = acc_ovf ? ACC_MAX : acc_sum;     // early: more C
        else
            acc_next = (acc < step) ? '0 : acc - step;  // late: less C
    end

    // offset loop: sum of the period's class I decisions, applied at the skipped window's edge
    logic signed [OSUM_W-1:0] ofs_vote;
    logic signed [OSUM_W-1:0] ofs_total;
    logic                     ofs_apply;
    logic [TRIM_W-1:0]        ofs_step;
    logic [TRIM_W:0]          trim_up;
    logic                     trim_ovf;
    logic [TRIM_W-1:0]        trim_sum;
    logic [TRIM_W-1:0]        trim_next;
    always_comb begin
        ofs_vote  = (is_i && bb_late) ? OSUM_W'(1) : (is_i ? -OSUM_W'(1) : '0);
        ofs_total = ofs_sum + ofs_vote;
        ofs_apply = ofs_en && skip_cur;
        ofs_step  = (ofs_left == '0) ? TRIM_W'(1) : TRIM_W'(1) << (ofs_left - ACQ_W'(1));
    end
    assign trim_up  = {1'b0, trim_q} + {1'b0, ofs_step};
    assign trim_ovf = trim_up[TRIM_W];
    assign trim_sum = trim_up[TRIM_W-1:0];
    always_comb begin
        if (!ofs_apply || ofs_sum == '0)
            trim_next = trim_q;
        else if (ofs_sum > 0)
            trim_next = trim_ovf ? TRIM_MAX : trim_sum;  // late: SCLK later
        else
            trim_next = (trim_q < ofs_step) ? '0 : trim_q - ofs_step;
    end

    // band hop: the tracking loop's vote on a hop edge is dropped
    logic [FINE_W+1:0] fine_ext;
    logic [FINE_W+1:0] step_ext;
    logic             near_low;
    logic             near_high;
    logic             hop_go;
    logic [ACC_W-1:0] hop_delta;
    always_comb begin
        fine_ext  = {2'b00, fine};
        step_ext  = {2'b00, hop_step};
        near_low  = (fine_ext < MARGIN) && (band_q != '0) && (fine_ext + step_ext + MARGIN <= FINE_TOP);
        near_high = (fine_ext + MARGIN > FINE_TOP) && (band_q != BAND_MAX) && (fine_ext >= step_ext + MARGIN);
        hop_go    = !load && hop_en && trk_en && inj_on && (hop_step != '0) && (near_low || near_high);
        hop_delta = {hop_step, FRAC_W'(0)};
    end

    logic [ACQ_W-1:0] ofs_acq_cl;
    always_comb ofs_acq_cl = (32'(cfg_ofs_acq) > TRIM_W - 1) ? ACQ_W'(TRIM_W - 1) : cfg_ofs_acq;

    // class balances for observation
    logic signed [BAL_W-1:0] bal_s_next;
    logic signed [BAL_W-1:0] bal_i_next;
    always_comb begin
        bal_s_next = bal_s;
        bal_i_next = bal_i;
        if (is_s && bb_late && bal_s != BAL_MAX) bal_s_next = bal_s + BAL_W'(1);
        if (is_s && !bb_late && bal_s != BAL_MIN) bal_s_next = bal_s - BAL_W'(1);
        if (is_i && bb_late && bal_i != BAL_MAX) bal_i_next = bal_i + BAL_W'(1);
        if (is_i && !bb_late && bal_i != BAL_MIN) bal_i_next = bal_i - BAL_W'(1);
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc       <= {RESET_FINE, HALF};
            band_q    <= RESET_BAND;
            trim_q    <= RESET_TRIM;
            inj_q     <= RESET_INJ;
            skip_cnt  <= RESET_SKIP;
            skip_cur  <= 1'b0;
            skip_prev <= 1'b0;
            dec_cnt   <= '0;
            dec_sum   <= '0;
            ofs_sum   <= '0;
            ofs_left  <= RESET_OFS_ACQ;
            last_late <= 1'b0;
            last_s    <= 1'b0;
            last_i    <= 1'b0;
            upd       <= 1'b0;
            bal_s     <= '0;
            bal_i     <= '0;
            hopped    <= 1'b0;
        end else begin
            // The skip history runs on every edge, load or not: a class comes from the windows
            // that were actually injected.
            inj_q     <= inj_on && !skip_next;
            skip_cur  <= skip_next;
            skip_prev <= skip_cur;
            last_late <= bb_late;
            last_s    <= is_s;
            last_i    <= is_i;
            hopped    <= hop_go;

            if (load) begin
                acc      <= {preset_fine, HALF};
                band_q   <= preset_band;
                trim_q   <= preset_trim;
                skip_cnt <= preset_skip;
                dec_cnt  <= '0;
                dec_sum  <= '0;
                ofs_sum  <= '0;
                ofs_left <= ofs_acq_cl;
                upd      <= 1'b0;
                bal_s    <= '0;
                bal_i    <= '0;
            end else begin
                if (active)
                    skip_cnt <= (skip_cnt >= cfg_skip_end) ? '0 : skip_cnt + SKIP_W'(1);

                if (trk_take) begin
                    acc     <= acc_next;
                    dec_cnt <= dec_done ? '0 : dec_cnt + DEC_W'(1);
                    dec_sum <= dec_done ? '0 : sum_now;
                end
                if (hop_go && near_low) begin
                    band_q <= band_q - BAND_W'(1);      // faster band, more fine C
                    acc    <= acc + hop_delta;
                end else if (hop_go) begin
                    band_q <= band_q + BAND_W'(1);
                    acc    <= acc - hop_delta;
                end
                upd <= trk_take && dec_done;

                if (ofs_apply) begin
                    trim_q  <= trim_next;
                    ofs_sum <= '0;
                    if (ofs_left != '0) ofs_left <= ofs_left - ACQ_W'(1);
                end else begin
                    ofs_sum <= ofs_en ? ofs_total : '0;
                end

                bal_s <= bal_s_next;
                bal_i <= bal_i_next;
            end
        end
    end

    assign band       = band_q;
    assign fine       = acc[ACC_W-1 -: FINE_W];
    assign trim       = trim_q;
    assign inj_en     = inj_q;
    assign fine_rail  = (fine == '0) || (fine == '1);
    assign ofs_search = (ofs_left != '0);

endmodule
