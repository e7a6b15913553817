// jw_ctrl: the JEWIL control logic on clk_ref, with div_out as a second clock for the count.
// It holds the registers, the sequencer, the tracking filter, the window count and lock detection.
// Every code and control leaves on clk_ref's falling edge, about 2 ns from the injection window,
// except STOP, which is set on a div_out edge so that stage 0 is already in its stopped state.
// Reset is asserted at once and released through a synchroniser on each clk_ref edge that clocks
// flops; the div_out flops are held by the divider's own reset.

module jw_ctrl #(
    parameter int BAND_W      = 5,
    parameter int FINE_W      = 11,
    parameter int TRIM_W      = 8,
    parameter int N_W         = 5,
    parameter int CNT_W       = 14,
    parameter int WIN_W       = 12,
    parameter int K_MAX       = 16,
    parameter int SEARCH_WIN  = 128,
    parameter int FINE_WIN    = 256,
    parameter int DELTA_WIN   = 2048,
    parameter int SETTLE      = 64,
    parameter int ACQ_WINDOWS = 64
) (
    input  logic              clk_ref,
    input  logic              rst_n,       // asynchronous, active low
    input  logic              div_out,
    input  logic              bb_late,

    // register bus
    input  logic              bus_sel,
    input  logic              bus_we,
    input  logic [2:0]        bus_addr,
    input  logic [31:0]       bus_wdata,
    output logic [31:0]       bus_rdata,

    // analog core
    output logic [BAND_W-1:0] band,
    output logic [FINE_W-1:0] fine,
    output logic [TRIM_W-1:0] trim,
    output logic              inj_en,
    output logic              stop,
    output logic              arm,
    output logic              div_rst,
    output logic [N_W-1:0]    n_div,
    output logic              out_en
);

    localparam int SH_W    = 3;
    localparam int DEC_W   = 4;
    localparam int LW_W    = 10;
    localparam int BLANK_W = 8;
    localparam int ACQS_W  = 8;
    localparam int ACQ_W   = $clog2(TRIM_W);
    localparam int KF_W    = 5;
    localparam int FRAC_W  = 6;
    localparam int SKIP_W  = $clog2(K_MAX);

    // registers
    logic               enable, standby, auto_recal, ndiv_new;
    logic [N_W-1:0]     n_div_reg;
    logic [SH_W-1:0]    shift_trk, shift_acq;
    logic [KF_W-1:0]    cfg_m, cfg_k;
    logic [ACQS_W-1:0]  cfg_acq_s;
    logic [LW_W-1:0]    cfg_w;
    logic [BLANK_W-1:0] cfg_blank;
    logic [ACQ_W-1:0]   cfg_ofs_acq;
    logic               band_wr, fine_wr, preset_ok;
    logic [BAND_W-1:0]  band_val;
    logic [FINE_W-1:0]  fine_val;
    logic               lol_sticky, cfg_err;

    // sequencer and filter
    logic               win_done, win_run;
    logic [CNT_W-1:0]   win_count, count_now;
    logic [WIN_W-1:0]   win_len, win_count_len;
    logic               locked, claim, lol, lock_en, lock_restart, lock_drop, win_good, votes_ok;
    logic               lock_valid;
    logic               load, inj_on, trk_en, ofs_en, gear, hop_en;
    logic [BAND_W-1:0]  load_band;
    logic [FINE_W-1:0]  load_fine;
    logic [TRIM_W-1:0]  load_trim;
    logic [ACQ_W-1:0]   load_ofs_acq;
    logic [FINE_W-1:0]  hop_step;
    logic               fine_rail, last_late, last_s, last_i, upd, ofs_search, hopped;
    logic signed [7:0]  bal_s, bal_i;
    logic               out_en_req, stop_req, stop_force, arm_req, div_rst_req;
    logic               cal_done, cal_fail, stby_ack, stop_seen;

    // reset synchronisers, one for each clk_ref edge
    logic rst_rise_meta, rst_rise_n, rst_fall_meta, rst_fall_n;
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rst_rise_meta <= 1'b0;
            rst_rise_n    <= 1'b0;
        end else begin
            rst_rise_meta <= 1'b1;
            rst_rise_n    <= rst_rise_meta;
        end
    end
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rst_fall_meta <= 1'b0;
            rst_fall_n    <= 1'b0;
        end else begin
            rst_fall_meta <= 1'b1;
            rst_fall_n    <= rst_fall_meta;
        end
    end

    jw_regs #(
        .BAND_W (BAND_W), .FINE_W (FINE_W), .CNT_W (CNT_W), .N_W (N_W), .SH_W (SH_W),
        .LW_W (LW_W), .BLANK_W (BLANK_W), .ACQS_W (ACQS_W), .ACQ_W (ACQ_W), .KF_W (KF_W),
        .FRAC_W (FRAC_W), .K_MAX (K_MAX)
    ) u_regs (
        .clk        (clk_ref),
        .rst_n      (rst_rise_n),
        .sel        (bus_sel),
        .we         (bus_we),
        .addr       (bus_addr),
        .wdata      (bus_wdata),
        .rdata      (bus_rdata),
        .enable     (enable),
        .standby    (standby),
        .auto_recal (auto_recal),
        .n_div      (n_div_reg),
        .ndiv_new   (ndiv_new),
        .shift_trk  (shift_trk),
        .shift_acq  (shift_acq),
        .m          (cfg_m),
        .k          (cfg_k),
        .acq_s      (cfg_acq_s),
        .w          (cfg_w),
        .blank      (cfg_blank),
        .ofs_acq    (cfg_ofs_acq),
        .band       (band),
        .fine       (fine),
        .preset_ok  (preset_ok),
        .band_wr    (band_wr),
        .fine_wr    (fine_wr),
        .band_val   (band_val),
        .fine_val   (fine_val),
        .locked     (lock_valid),
        .clk_valid  (out_en),
        .cal_done   (cal_done),
        .cal_fail   (cal_fail),
        .lol_event  (lol),
        .stby_ack   (stby_ack),
        .fine_rail  (fine_rail),
        .count      (win_count),
        .lol        (lol_sticky),
        .cfg_err    (cfg_err)
    );

    jw_seq #(
        .BAND_W (BAND_W), .FINE_W (FINE_W), .TRIM_W (TRIM_W), .CNT_W (CNT_W), .WIN_W (WIN_W),
        .LW_W (LW_W), .BLANK_W (BLANK_W), .ACQS_W (ACQS_W), .ACQ_W (ACQ_W),
        .SEARCH_WIN (SEARCH_WIN), .FINE_WIN (FINE_WIN), .DELTA_WIN (DELTA_WIN), .SETTLE (SETTLE),
        .ACQ_WINDOWS (ACQ_WINDOWS)
    ) u_seq (
        .clk          (clk_ref),
        .rst_n        (rst_rise_n),
        .enable       (enable),
        .standby      (standby),
        .auto_recal   (auto_recal),
        .ndiv_new     (ndiv_new),
        .cfg_w        (cfg_w),
        .cfg_blank    (cfg_blank),
        .cfg_acq_s    (cfg_acq_s),
        .cfg_ofs_acq  (cfg_ofs_acq),
        .band_wr      (band_wr),
        .fine_wr      (fine_wr),
        .band_val     (band_val),
        .fine_val     (fine_val),
        .preset_ok    (preset_ok),
        .win_done     (win_done),
        .win_count    (win_count),
        .win_run      (win_run),
        .win_len      (win_len),
        .locked       (locked),
        .claim        (claim),
        .lol          (lol),
        .lock_en      (lock_en),
        .lock_restart (lock_restart),
        .lock_drop    (lock_drop),
        .band         (band),
        .fine         (fine),
        .trim         (trim),
        .ofs_search   (ofs_search),
        .last_s       (last_s),
        .load         (load),
        .load_band    (load_band),
        .load_fine    (load_fine),
        .load_trim    (load_trim),
        .load_ofs_acq (load_ofs_acq),
        .inj_on       (inj_on),
        .trk_en       (trk_en),
        .ofs_en       (ofs_en),
        .gear         (gear),
        .hop_en       (hop_en),
        .hop_step     (hop_step),
        .stop_seen    (stop_seen),
        .out_en       (out_en_req),
        .stop_req     (stop_req),
        .stop_force   (stop_force),
        .arm          (arm_req),
        .div_rst      (div_rst_req),
        .lock_valid   (lock_valid),
        .cal_done     (cal_done),
        .cal_fail     (cal_fail),
        .stby_ack     (stby_ack)
    );

    jw_track #(
        .BAND_W (BAND_W), .FINE_W (FINE_W), .TRIM_W (TRIM_W), .FRAC_W (FRAC_W), .SH_W (SH_W),
        .DEC_W (DEC_W), .K (K_MAX)
    ) u_track (
        .clk           (clk_ref),
        .rst_n         (rst_fall_n),
        .inj_on        (inj_on),
        .trk_en        (trk_en),
        .ofs_en        (ofs_en),
        .gear          (gear),
        .bb_late       (bb_late),
        .load          (load),
        .preset_band   (load_band),
        .preset_fine   (load_fine),
        .preset_trim   (load_trim),
        .preset_skip   ('0),
        .cfg_shift_acq (shift_acq),
        .cfg_shift_trk (shift_trk),
        .cfg_dec       (DEC_W'(cfg_m - KF_W'(1))),
        .cfg_ofs_acq   (load_ofs_acq),
        .cfg_skip_end  (SKIP_W'(cfg_k - KF_W'(1))),
        .hop_en        (hop_en),
        .hop_step      (hop_step),
        .band          (band),
        .fine          (fine),
        .trim          (trim),
        .inj_en        (inj_en),
        .fine_rail     (fine_rail),
        .last_late     (last_late),
        .last_s        (last_s),
        .last_i        (last_i),
        .upd           (upd),
        .ofs_search    (ofs_search),
        .bal_s         (bal_s),
        .bal_i         (bal_i),
        .hopped        (hopped)
    );

    jw_count #(.CNT_W (CNT_W)) u_count (
        .clk_ref   (clk_ref),
        .rst_n     (rst_rise_n),
        .div_out   (div_out),
        .div_rst   (div_rst),
        .count_now (count_now)
    );

    jw_window #(.CNT_W (CNT_W), .WIN_W (WIN_W)) u_window (
        .clk       (clk_ref),
        .rst_n     (rst_rise_n),
        .run       (win_run),
        .len       (win_len),
        .count_now (count_now),
        .done      (win_done),
        .count     (win_count),
        .count_len (win_count_len)
    );

    jw_lock #(.CNT_W (CNT_W), .WIN_W (WIN_W)) u_lock (
        .clk       (clk_ref),
        .rst_n     (rst_rise_n),
        .en        (lock_en),
        .restart   (lock_restart),
        .drop      (lock_drop),
        .gear      (gear),
        .fine_rail (fine_rail),
        .done      (win_done),
        .count     (win_count),
        .len       (win_count_len),
        .vote_s    (last_s),
        .vote_i    (last_i),
        .late      (last_late),
        .locked    (locked),
        .claim     (claim),
        .lol       (lol),
        .win_good  (win_good),
        .votes_ok  (votes_ok)
    );

    // falling-edge outputs; the divider comes out of reset on this edge too
    logic stop_set;
    always_ff @(negedge clk_ref or negedge rst_fall_n) begin
        if (!rst_fall_n) begin
            out_en   <= 1'b0;
            arm      <= 1'b0;
            div_rst  <= 1'b1;
            n_div    <= N_W'(16);
            stop_set <= 1'b0;
        end else begin
            out_en   <= out_en_req;
            arm      <= arm_req;
            div_rst  <= div_rst_req;
            n_div    <= n_div_reg;
            stop_set <= stop_force;
        end
    end

    // STOP: the request is taken in on div_out's rising edge through two flops, so it lands just
    // after phase 0 has risen; dropping the request clears it at once. The second flop drives the
    // pin alone from a div_out branch of its own, so the path to the injector is one clock to
    // output (bounded in the SDC). A ring that gives no div_out edge is stopped through its set.
    logic stop_clr;
    logic stop_meta;
    logic stop_q;
    always_ff @(negedge clk_ref or negedge rst_fall_n) begin
        if (!rst_fall_n) stop_clr <= 1'b1;
        else             stop_clr <= !stop_req;
    end
    always_ff @(posedge div_out or posedge stop_clr) begin
        if (stop_clr) stop_meta <= 1'b0;
        else          stop_meta <= 1'b1;
    end
    // stop_set is high only while stop_clr is low, so the load gives 1 for a forced stop and 0 for
    // a clear in whatever order the two change
    logic stop_load;
    assign stop_load = stop_clr || stop_set;
    always_ff @(posedge div_out or posedge stop_load) begin
        if (stop_load) stop_q <= stop_set;
        else           stop_q <= stop_meta;
    end
    assign stop = stop_q;

    // STOP back on clk_ref
    logic stop_sync;
    always_ff @(posedge clk_ref or negedge rst_rise_n) begin
        if (!rst_rise_n) begin
            stop_sync <= 1'b0;
            stop_seen <= 1'b0;
        end else begin
            stop_sync <= stop_q;
            stop_seen <= stop_sync;
        end
    end

    logic unused;
    assign unused = ^{upd, bal_s, bal_i, hopped, win_good, votes_ok, lol_sticky, cfg_err};

endmodule
