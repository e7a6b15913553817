`timescale 1ps / 1ps
// jw_loop_top: the digital side of the loop deck, run inside ngspice by d_cosim on Icarus.
//
// One input and one output vector (the shape that Verilator's vlnggen keeps too). The inputs pass
// one kit inverter (analog -> INVx1 -> adc_bridge -> here), so they arrive complemented; the outputs
// pass two (here -> dac_bridge -> INVx1 -> INVx2 -> analog) and carry the true code:
//     dig_in_n = ~{bb_late, clk_ref}
//     dig_out  =  {inj_en, trim[7:0], band[4:0], fine[10:0]}
// The outputs are true because d_cosim holds every output at 0 until Icarus's time-zero values
// arrive (about 11 ps): an all-zero code only opens bank switches for that moment, while an
// all-ones code would ground every off bit's mid node and shift its DC level for tens of ns.
// ivlng maps the vectors MSB first: the first d_cosim input node is dig_in_n[1] (bb_late), the
// first output node dig_out[24] (inj_en), then trim[7] .. trim[0], band[4] .. band[0],
// fine[10] .. fine[0].
//
// Configuration comes from a generated include (benches/cosim.py writes it) that defines
// JW_PRESET_BAND, JW_PRESET_FINE, JW_PRESET_TRIM, JW_SKIP_PHASE, JW_K, JW_OFS_ACQ, JW_ACQ_S,
// JW_SHIFT_ACQ, JW_SHIFT_TRK, JW_DEC (M - 1), JW_LOAD_EDGE, JW_LOAD_FINE and JW_LOAD_SKIP; a
// missing define is a compile error. With JW_LOAD_EDGE >= 0 the decision edge of that index loads
// the fine code JW_LOAD_FINE and the skip count JW_LOAD_SKIP, as a register write of FINE does; band
// and trim keep their values.
//
// Reset is held until the second rising edge of clk_ref after time 0 (the first reference cycle
// and its decision are skipped); the codes sit at the presets and inj_en at 1 from time 0. From
// the release the offset loop runs, with JW_OFS_ACQ binary-search periods; the tracking loop joins
// when the search ends, and its first JW_ACQ_S class S decisions run in the acquisition gear.
// The first decision edge sees the skip count at JW_SKIP_PHASE, so the window after decision edge
// e (from 0) is skipped when JW_SKIP_PHASE + e = K - 1 (mod K).
//
// An unknown level of bb_late at a decision edge is an error (JWERROR line): the sampler's output
// must have settled long before the falling edge.
//
// Trace, one line per reference cycle at the falling edge that takes a decision (the codes are
// those that leave the logic at that edge; cls is the decision's class, - when unused; gear is
// the one the tracking loop used):
//     JWTRACE t=<ns> vote=<0|1> cls=<S|I|-> band=<n> fine=<n> trim=<n> inj=<0|1> gear=<0|1>
// and one line whenever a code changes:
//     JWCODE t=<ns> band=<n> fine=<n> trim=<n> inj=<0|1>

module jw_loop_top #(
    parameter int BAND_W      = 5,
    parameter int FINE_W      = 11,
    parameter int TRIM_W      = 8,
    parameter int PRESET_BAND = `JW_PRESET_BAND,
    parameter int PRESET_FINE = `JW_PRESET_FINE,
    parameter int PRESET_TRIM = `JW_PRESET_TRIM,
    parameter int SKIP_PHASE  = `JW_SKIP_PHASE,
    parameter int K           = `JW_K,
    parameter int OFS_ACQ     = `JW_OFS_ACQ,
    parameter int ACQ_S       = `JW_ACQ_S,
    parameter int SHIFT_ACQ   = `JW_SHIFT_ACQ,
    parameter int SHIFT_TRK   = `JW_SHIFT_TRK,
    parameter int DEC         = `JW_DEC,
    parameter int LOAD_EDGE   = `JW_LOAD_EDGE,
    parameter int LOAD_FINE   = `JW_LOAD_FINE,
    parameter int LOAD_SKIP   = `JW_LOAD_SKIP
) (
    input  logic [1:0]                      dig_in_n,
    output logic [TRIM_W+BAND_W+FINE_W:0]   dig_out
);

    localparam int CNT_W  = 16;
    localparam int SKIP_W = $clog2(K);

    // adc_bridge gives x while its input lies between in_low and in_high (0.3 and 0.7 of vdd).
    // An edge read through x would be two edges (1 -> x -> 0), so on clk_ref x holds the last
    // known level: the bridge then acts as a Schmitt trigger, rising at 0.7 vdd and falling at
    // 0.3 vdd. bb_late passes x on, and the decision edge reports it.
    logic clk_ref;
    logic bb_late;
    always @(dig_in_n) begin
        bb_late = ~dig_in_n[1];
        if (dig_in_n[0] === 1'b0 || dig_in_n[0] === 1'b1) clk_ref = ~dig_in_n[0];
    end

    // reset for the first reference cycle
    logic [1:0] n_rise = 2'd0;
    logic       rst_n  = 1'b0;
    always @(posedge clk_ref) begin
        if ($time > 0 && n_rise != 2'd2) n_rise <= n_rise + 2'd1;
        if ($time > 0 && n_rise == 2'd1) rst_n <= 1'b1;
    end

    logic [BAND_W-1:0]  band;
    logic [FINE_W-1:0]  fine;
    logic [TRIM_W-1:0]  trim;
    logic               inj_en;
    logic               fine_rail;
    logic               last_late;
    logic               last_s;
    logic               last_i;
    logic               upd;
    logic               ofs_search;
    logic signed [7:0]  bal_s;
    logic signed [7:0]  bal_i;
    logic               hopped;

    // decision edges since the release, for the scheduled write
    logic [CNT_W-1:0] n_edge = '0;
    logic             load_now;
    always @(negedge clk_ref) begin
        if (rst_n && n_edge != '1) n_edge <= n_edge + 1'b1;
    end
    assign load_now = rst_n && (LOAD_EDGE >= 0) && (32'(n_edge) == LOAD_EDGE);

    // Gear schedule, counted in the tracking loop's class S decisions. The count reads the class
    // one edge late, which is exact because class S decisions are at least K edges apart.
    logic             trk_en;
    logic             trk_used = 1'b0;
    logic [CNT_W-1:0] n_s      = '0;
    logic             gear;
    logic             gear_used = 1'b0;
    assign trk_en = !ofs_search;
    assign gear   = (32'(n_s) >= ACQ_S);
    always @(negedge clk_ref) begin
        if (rst_n) begin
            trk_used  <= trk_en;
            gear_used <= gear;
            if (trk_used && last_s && n_s != '1) n_s <= n_s + 1'b1;
        end
    end

    jw_track #(
        .BAND_W        (BAND_W),
        .FINE_W        (FINE_W),
        .TRIM_W        (TRIM_W),
        .K             (K),
        .RESET_BAND    (BAND_W'(PRESET_BAND)),
        .RESET_FINE    (FINE_W'(PRESET_FINE)),
        .RESET_TRIM    (TRIM_W'(PRESET_TRIM)),
        .RESET_SKIP    (SKIP_W'(SKIP_PHASE)),
        .RESET_OFS_ACQ (3'(OFS_ACQ)),
        .RESET_INJ     (1'b1)
    ) u_track (
        .clk           (clk_ref),
        .rst_n         (rst_n),
        .inj_on        (1'b1),
        .trk_en        (trk_en),
        .ofs_en        (1'b1),
        .gear          (gear),
        .bb_late       (bb_late),
        .load          (load_now),
        .preset_band   (band),
        .preset_fine   (FINE_W'(LOAD_FINE)),
        .preset_trim   (trim),
        .preset_skip   (SKIP_W'(LOAD_SKIP)),
        .cfg_shift_acq (3'(SHIFT_ACQ)),
        .cfg_shift_trk (3'(SHIFT_TRK)),
        .cfg_dec       (4'(DEC)),
        .cfg_ofs_acq   (3'(OFS_ACQ)),
        .cfg_skip_end  (SKIP_W'(K - 1)),
        .hop_en        (1'b0),
        .hop_step      ('0),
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

    // In reset the flops may not have seen an edge yet: show the presets, which are also the
    // filter's reset values, so nothing moves at the release.
    logic [BAND_W-1:0] band_o;
    logic [FINE_W-1:0] fine_o;
    logic [TRIM_W-1:0] trim_o;
    logic              inj_o;
    assign band_o  = rst_n ? band : BAND_W'(PRESET_BAND);
    assign fine_o  = rst_n ? fine : FINE_W'(PRESET_FINE);
    assign trim_o  = rst_n ? trim : TRIM_W'(PRESET_TRIM);
    assign inj_o   = rst_n ? inj_en : 1'b1;
    assign dig_out = {inj_o, trim_o, band_o, fine_o};

    // $strobe takes plain variables only: the time and class are kept in variables.
    real      t_vote_ns;
    real      t_code_ns;
    reg [7:0] cls;
    always @(negedge clk_ref) begin
        if (rst_n && bb_late !== 1'b0 && bb_late !== 1'b1)
            $display("JWERROR t=%0.3f bb_late unknown at a decision edge", $realtime / 1000.0);
        if (rst_n) begin
            t_vote_ns = $realtime / 1000.0;
            $strobe("JWTRACE t=%0.3f vote=%0d cls=%s band=%0d fine=%0d trim=%0d inj=%0d gear=%0d",
                    t_vote_ns, last_late, cls, band_o, fine_o, trim_o, inj_o, gear_used);
        end
    end
    always @(last_s or last_i) cls = last_s ? "S" : (last_i ? "I" : "-");

    always @(band_o or fine_o or trim_o or inj_o) begin
        t_code_ns = $realtime / 1000.0;
        $strobe("JWCODE t=%0.3f band=%0d fine=%0d trim=%0d inj=%0d", t_code_ns, band_o, fine_o,
                trim_o, inj_o);
    end

    // Observation outputs that the trace does not print.
    logic unused;
    assign unused = ^{fine_rail, upd, bal_s, bal_i, hopped};

endmodule
