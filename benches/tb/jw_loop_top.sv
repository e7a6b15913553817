`timescale 1ps / 1ps
// jw_loop_top: the digital side of the loop deck, run inside ngspice by d_cosim on Icarus.
//
// One input and one output vector (the shape that Verilator's vlnggen keeps too). The inputs pass
// one kit inverter (analog -> INVx1 -> adc_bridge -> here), so they arrive complemented; the outputs
// pass two (here -> dac_bridge -> INVx1 -> INVx2 -> analog) and carry the true code:
//     dig_in_n = ~{bb_late, clk_ref}
//     dig_out  =  {inj_en, band[4:0], fine[10:0]}
// The outputs are true because d_cosim holds every output at 0 until Icarus's time-zero values
// arrive (about 11 ps): an all-zero code only opens bank switches for that moment, while an
// all-ones code would ground every off bit's mid node and shift its DC level for tens of ns.
// ivlng maps the vectors MSB first: the first d_cosim input node is dig_in_n[1] (bb_late), the
// first output node dig_out[16] (inj_en), then band[4] .. band[0], fine[10] .. fine[0].
//
// Configuration comes from a generated include (benches/cosim.py writes it) that defines
// JW_PRESET_BAND, JW_PRESET_FINE, JW_ACQ_CYCLES, JW_SHIFT_ACQ, JW_SHIFT_TRK and JW_DEC (M - 1);
// a missing define is a compile error.
//
// Reset is held until the second rising edge of clk_ref after time 0 (the first reference cycle
// and its vote are skipped); the codes sit at the presets from time 0. The first ACQ_CYCLES votes
// run in the acquisition gear, the rest in the tracking gear. inj_en = 1 throughout.
//
// Trace, one line per reference cycle at the falling edge that takes the vote (the codes printed
// are those that leave the logic at that edge; gear is the one that the update used):
//     JWTRACE t=<ns> vote=<0|1> band=<n> fine=<n> gear=<0|1>
// and one line whenever a code changes:
//     JWCODE t=<ns> band=<n> fine=<n>

module jw_loop_top #(
    parameter int BAND_W      = 5,
    parameter int FINE_W      = 11,
    parameter int PRESET_BAND = `JW_PRESET_BAND,
    parameter int PRESET_FINE = `JW_PRESET_FINE,
    parameter int ACQ_CYCLES  = `JW_ACQ_CYCLES,
    parameter int SHIFT_ACQ   = `JW_SHIFT_ACQ,
    parameter int SHIFT_TRK   = `JW_SHIFT_TRK,
    parameter int DEC         = `JW_DEC
) (
    input  logic [1:0]               dig_in_n,
    output logic [BAND_W+FINE_W:0]   dig_out
);

    localparam int CYC_W = 16;

    // adc_bridge gives x while its input lies between in_low and in_high (0.3 and 0.7 of vdd).
    // An edge read through x would be two edges (1 -> x -> 0), so x holds the last known level:
    // the bridge then acts as a Schmitt trigger, rising at 0.7 vdd and falling at 0.3 vdd.
    logic clk_ref;
    logic bb_late;
    always @(dig_in_n) begin
        if (dig_in_n[0] === 1'b0 || dig_in_n[0] === 1'b1) clk_ref = ~dig_in_n[0];
        if (dig_in_n[1] === 1'b0 || dig_in_n[1] === 1'b1) bb_late = ~dig_in_n[1];
    end

    // ---- reset for the first reference cycle ----
    logic [1:0] n_rise = 2'd0;
    logic       rst_n  = 1'b0;
    always @(posedge clk_ref) begin
        if ($time > 0 && n_rise != 2'd2) n_rise <= n_rise + 2'd1;
        if ($time > 0 && n_rise == 2'd1) rst_n <= 1'b1;
    end

    // ---- gear schedule: vote n (from 0) runs in the tracking gear when n >= ACQ_CYCLES ----
    logic [CYC_W-1:0] n_vote    = '0;
    logic             gear_used = 1'b0;
    logic             gear;
    assign gear = (32'(n_vote) >= ACQ_CYCLES);
    always @(negedge clk_ref) begin
        if (rst_n) begin
            gear_used <= gear;
            if (n_vote != '1) n_vote <= n_vote + 1'b1;
        end
    end

    logic [BAND_W-1:0] band;
    logic [FINE_W-1:0] fine;
    logic              fine_rail;
    logic              last_vote;
    logic              upd;
    logic signed [7:0] vote_bal;

    jw_track #(
        .BAND_W     (BAND_W),
        .FINE_W     (FINE_W),
        .RESET_BAND (BAND_W'(PRESET_BAND)),
        .RESET_FINE (FINE_W'(PRESET_FINE))
    ) u_track (
        .clk           (clk_ref),
        .rst_n         (rst_n),
        .en            (1'b1),
        .gear          (gear),
        .bb_late       (bb_late),
        .load          (1'b0),
        .preset_band   (BAND_W'(PRESET_BAND)),
        .preset_fine   (FINE_W'(PRESET_FINE)),
        .cfg_shift_acq (3'(SHIFT_ACQ)),
        .cfg_shift_trk (3'(SHIFT_TRK)),
        .cfg_dec       (4'(DEC)),
        .band          (band),
        .fine          (fine),
        .fine_rail     (fine_rail),
        .last_vote     (last_vote),
        .upd           (upd),
        .vote_bal      (vote_bal)
    );

    // In reset the flops may not have seen an edge yet: show the presets, which are also the
    // filter's reset values, so nothing moves at the release.
    logic [BAND_W-1:0] band_o;
    logic [FINE_W-1:0] fine_o;
    assign band_o    = rst_n ? band : BAND_W'(PRESET_BAND);
    assign fine_o    = rst_n ? fine : FINE_W'(PRESET_FINE);
    assign dig_out   = {1'b1, band_o, fine_o};

    // $strobe takes plain variables only: the times are kept in reals.
    real t_vote_ns;
    real t_code_ns;
    always @(negedge clk_ref) begin
        if (rst_n) begin
            t_vote_ns = $realtime / 1000.0;
            $strobe("JWTRACE t=%0.3f vote=%0d band=%0d fine=%0d gear=%0d",
                    t_vote_ns, last_vote, band_o, fine_o, gear_used);
        end
    end

    always @(band_o or fine_o) begin
        t_code_ns = $realtime / 1000.0;
        $strobe("JWCODE t=%0.3f band=%0d fine=%0d", t_code_ns, band_o, fine_o);
    end

    // Observation outputs that the trace does not print.
    logic unused;
    assign unused = ^{fine_rail, upd, vote_bal};

endmodule
