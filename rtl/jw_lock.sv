// jw_lock: lock and loss of lock from the window counts. A window is good when its count is within
// one of its length, the counts of the last eight windows add up exactly and fine is off its rails.
// Lock is claimed in the tracking gear after eight good windows in a row, and lost after two bad
// windows in a row, so a cycle slipped anywhere in eight windows is a bad window.

module jw_lock #(
    parameter int CNT_W = 14,
    parameter int WIN_W = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             en,          // windows are lock windows
    input  logic             restart,     // forget the window history, keep the lock
    input  logic             drop,        // clear the lock, no loss-of-lock event
    input  logic             gear,        // tracking gear
    input  logic             fine_rail,
    input  logic             done,
    input  logic [CNT_W-1:0] count,
    input  logic [WIN_W-1:0] len,
    output logic             locked,
    output logic             lol,         // one cycle: lock lost
    output logic             win_good     // the last window was good
);

    localparam int HIST = 8;

    logic signed [CNT_W:0] err;
    logic                  near;
    logic signed [2:0]     err_clamped;
    assign err         = $signed({1'b0, count}) - $signed((CNT_W+1)'(len));
    assign near        = (err >= -1) && (err <= 1);
    assign err_clamped = (err > 1) ? 3'sd2 : (err < -1) ? -3'sd2 : 3'(err);

    // the last eight errors, clamped to +-2: a clamped one is a bad window on its own
    logic signed [2:0] hist [HIST];
    logic [3:0]        n_hist;
    logic [3:0]        n_good;
    logic              bad_one;

    logic signed [6:0] sum_next;
    always_comb begin
        sum_next = 7'(err_clamped);
        for (int i = 0; i < HIST - 1; i++) sum_next = sum_next + 7'(hist[i]);
    end

    logic [3:0] n_hist_next;
    logic [3:0] n_good_next;
    logic       good;
    assign n_hist_next = (n_hist == 4'(HIST)) ? n_hist : n_hist + 4'd1;
    assign good        = near && !fine_rail && (n_hist_next != 4'(HIST) || sum_next == '0);
    assign n_good_next = (n_good == 4'(HIST)) ? n_good : n_good + 4'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < HIST; i++) hist[i] <= '0;
            n_hist   <= '0;
            n_good   <= '0;
            bad_one  <= 1'b0;
            locked   <= 1'b0;
            lol      <= 1'b0;
            win_good <= 1'b0;
        end else begin
            lol <= 1'b0;
            if (drop) locked <= 1'b0;

            if (restart || !en) begin
                n_hist  <= '0;
                n_good  <= '0;
                bad_one <= 1'b0;
            end else if (done) begin
                hist[0] <= err_clamped;
                for (int i = 1; i < HIST; i++) hist[i] <= hist[i-1];
                n_hist   <= n_hist_next;
                win_good <= good;
                if (good) begin
                    n_good  <= n_good_next;
                    bad_one <= 1'b0;
                    if (!drop && gear && n_good_next == 4'(HIST) && n_hist_next == 4'(HIST))
                        locked <= 1'b1;
                end else begin
                    n_good  <= '0;
                    bad_one <= 1'b1;
                    if (bad_one && locked && !drop) begin
                        locked <= 1'b0;
                        lol    <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
