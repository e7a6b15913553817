// jw_lock: lock and loss of lock from the window counts and the sampler's votes. A window is good
// when its count is within one of the length it ran with, the counts of the last eight windows add
// up to within one of their lengths and fine is off its rails. Lock is claimed in the tracking gear
// after sixteen good windows in a row, with no one-sided run of class I votes longer than
// I_RUN_MAX in them, and with the late share of class S and of class I each between a quarter and
// three quarters over the span of the last sixteen class S decisions. Lock is lost on the counts
// alone, after two bad windows in a row, so two cycles slipped in eight windows make a bad window.

module jw_lock #(
    parameter int CNT_W     = 14,
    parameter int WIN_W     = 12,
    // A free ring whose counts stay exact over sixteen windows of 4N drifts at most 1/64 UI a
    // cycle, so a sampler that sees its phase gives runs of 24 class I votes and more at K = 8.
    parameter int I_RUN_MAX = 20     // longest one-sided run of class I votes in a lock claim
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             en,          // windows are lock windows
    input  logic             restart,     // forget the window and vote history, keep the lock
    input  logic             drop,        // clear the lock, no loss-of-lock event
    input  logic             gear,        // tracking gear
    input  logic             fine_rail,
    input  logic             done,
    input  logic [CNT_W-1:0] count,
    input  logic [WIN_W-1:0] len,         // the length the window ran with
    input  logic             vote_s,      // a class S decision since the last edge
    input  logic             vote_i,      // a class I decision since the last edge
    input  logic             late,        // its vote
    output logic             locked,
    output logic             claim,       // one cycle: lock claimed
    output logic             lol,         // one cycle: lock lost
    output logic             win_good,    // the last window was good
    output logic             votes_ok     // the vote condition holds now
);

    localparam int HIST   = 8;
    localparam int CLAIM  = 2 * HIST;
    localparam int VOTES  = 16;
    localparam int IC_W   = 5;             // class I decisions after one class S decision
    localparam int ISUM_W = IC_W + 4;
    localparam int RUN_W  = $clog2(I_RUN_MAX + 2);

    // window error against its own length
    logic signed [CNT_W:0] err;
    logic                  near;
    logic signed [2:0]     err_clamped;
    assign err         = $signed({1'b0, count}) - $signed((CNT_W+1)'(len));
    assign near        = (err >= -1) && (err <= 1);
    assign err_clamped = (err > 1) ? 3'sd2 : (err < -1) ? -3'sd2 : 3'(err);

    // the last eight errors, clamped to +-2: a clamped one is a bad window on its own
    logic signed [2:0] hist [HIST];
    logic [3:0]        n_hist;
    logic [4:0]        n_good;
    logic              bad_one;

    logic signed [6:0] sum_next;
    always_comb begin
        sum_next = 7'(err_clamped);
        for (int i = 0; i < HIST - 1; i++) sum_next = sum_next + 7'(hist[i]);
    end

    logic [3:0] n_hist_next;
    logic [4:0] n_good_next;
    logic       good;
    assign n_hist_next = (n_hist == 4'(HIST)) ? n_hist : n_hist + 4'd1;
    // The eight-window sum is the difference of two sampled counts, so a div_out edge in the
    // synchroniser's aperture makes it read -1 or +1 with the ring locked; only two slips show.
    assign good        = near && !fine_rail
                         && (n_hist_next != 4'(HIST) || (sum_next >= -7'sd1 && sum_next <= 7'sd1));
    assign n_good_next = (n_good == 5'(CLAIM)) ? n_good : n_good + 5'd1;

    // votes: entry 0 holds the latest class S vote and the class I votes after it
    logic            s_late [VOTES];
    logic [IC_W-1:0] i_late [VOTES];
    logic [IC_W-1:0] i_all  [VOTES];
    logic [4:0]      n_votes;

    logic [4:0]        s_late_sum;
    logic [ISUM_W-1:0] i_late_sum, i_all_sum;
    always_comb begin
        s_late_sum = '0;
        i_late_sum = '0;
        i_all_sum  = '0;
        for (int i = 0; i < VOTES; i++) begin
            s_late_sum = s_late_sum + 5'(s_late[i]);
            i_late_sum = i_late_sum + ISUM_W'(i_late[i]);
            i_all_sum  = i_all_sum + ISUM_W'(i_all[i]);
        end
    end

    // late share within [1/4, 3/4]: 4 late >= all and 4 late <= 3 all
    logic s_ok, i_ok;
    assign s_ok     = 4 * 32'(s_late_sum) >= VOTES && 4 * 32'(s_late_sum) <= 3 * VOTES;
    assign i_ok     = 4 * 32'(i_late_sum) >= 32'(i_all_sum)
                      && 4 * 32'(i_late_sum) <= 3 * 32'(i_all_sum);
    assign votes_ok = n_votes == 5'(VOTES) && s_ok && i_ok;

    // one-sided class I runs
    logic             run_late;
    logic [RUN_W-1:0] run_len;
    logic             run_long;      // too long a run in the window now running
    logic             run_over;
    assign run_over = run_len > RUN_W'(I_RUN_MAX);

    logic claim_good;
    assign claim_good = good && !run_long && !run_over;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < HIST; i++) hist[i] <= '0;
            for (int i = 0; i < VOTES; i++) begin
                s_late[i] <= 1'b0;
                i_late[i] <= '0;
                i_all[i]  <= '0;
            end
            n_hist   <= '0;
            n_good   <= '0;
            n_votes  <= '0;
            run_late <= 1'b0;
            run_len  <= '0;
            run_long <= 1'b0;
            bad_one  <= 1'b0;
            locked   <= 1'b0;
            claim    <= 1'b0;
            lol      <= 1'b0;
            win_good <= 1'b0;
        end else begin
            lol   <= 1'b0;
            claim <= 1'b0;
            if (drop) locked <= 1'b0;

            if (restart || !en) begin
                n_hist   <= '0;
                n_good   <= '0;
                n_votes  <= '0;
                run_len  <= '0;
                run_long <= 1'b0;
                bad_one  <= 1'b0;
            end else begin
                // votes
                if (vote_s) begin
                    s_late[0] <= late;
                    i_late[0] <= '0;
                    i_all[0]  <= '0;
                    for (int i = 1; i < VOTES; i++) begin
                        s_late[i] <= s_late[i-1];
                        i_late[i] <= i_late[i-1];
                        i_all[i]  <= i_all[i-1];
                    end
                    if (n_votes != 5'(VOTES)) n_votes <= n_votes + 5'd1;
                end else if (vote_i) begin
                    if (i_all[0] != '1) begin
                        i_all[0]  <= i_all[0] + IC_W'(1);
                        i_late[0] <= i_late[0] + IC_W'(late);
                    end
                end
                if (vote_i) begin
                    if (run_len != '0 && late == run_late) begin
                        if (!run_over) run_len <= run_len + RUN_W'(1);
                    end else begin
                        run_late <= late;
                        run_len  <= RUN_W'(1);
                    end
                end

                // windows
                if (done) begin
                    hist[0] <= err_clamped;
                    for (int i = 1; i < HIST; i++) hist[i] <= hist[i-1];
                    n_hist   <= n_hist_next;
                    win_good <= good;
                    run_long <= run_over;
                    if (claim_good) begin
                        n_good <= n_good_next;
                        if (!drop && !locked && gear && n_good_next == 5'(CLAIM)
                            && n_hist_next == 4'(HIST) && votes_ok) begin
                            locked <= 1'b1;
                            claim  <= 1'b1;
                        end
                    end else begin
                        n_good <= '0;
                    end
                    if (good) begin
                        bad_one <= 1'b0;
                    end else begin
                        bad_one <= 1'b1;
                        if (bad_one && locked && !drop) begin
                            locked <= 1'b0;
                            lol    <= 1'b1;
                        end
                    end
                end else if (run_over) begin
                    run_long <= 1'b1;
                end
            end
        end
    end

endmodule
