// jw_seq: the start-up sequencer, acquisition, loss-of-lock recovery and standby/wake control.
// After the bias settles it bisects the band by the sign of the window count against its length,
// keeps the nearer of the two bands around the target, and bisects and walks fine until a 256-cycle
// count is exact (within 0.4 %). It then bisects fine again over DELTA_WIN-cycle windows, which
// leaves it within the acquisition gear's reach, counts the band step on a neighbour inside the bank
// and hands the codes to the tracking filter with injection on. Standby is honoured in every state,
// and the wake arms the pulse path and blanks tracking for the CFG time. The locked state is entered
// only on the lock detector's claim, and the outputs need the lock and no standby.

module jw_seq #(
    parameter int BAND_W      = 5,
    parameter int FINE_W      = 11,
    parameter int TRIM_W      = 8,
    parameter int CNT_W       = 14,
    parameter int WIN_W       = 12,
    parameter int LW_W        = 10,
    parameter int BLANK_W     = 8,
    parameter int ACQS_W      = 8,
    parameter int ACQ_W       = 3,
    parameter int SEARCH_WIN  = 128,   // band search window, reference cycles
    parameter int FINE_WIN    = 256,   // fine search window
    parameter int DELTA_WIN   = 2048,  // window of the band step's count; 0: no band hop
    parameter int FINE_LSB    = 2,     // lowest fine bit the search by count bisects
    parameter int SETTLE      = 64,    // bias settle after enable
    parameter int GAP         = 4,     // code change to window start
    parameter int WALK_MAX    = 16,
    parameter int ACQ_WINDOWS = 64,    // lock windows an acquisition may take
    parameter int STOP_WAIT   = 64,    // reference cycles for STOP to land on a div_out edge
    parameter int ARM_CYC     = 2
) (
    input  logic               clk,
    input  logic               rst_n,

    // registers
    input  logic               enable,
    input  logic               standby,
    input  logic               auto_recal,
    input  logic               ndiv_new,
    input  logic [LW_W-1:0]    cfg_w,
    input  logic [BLANK_W-1:0] cfg_blank,
    input  logic [ACQS_W-1:0]  cfg_acq_s,
    input  logic [ACQ_W-1:0]   cfg_ofs_acq,
    input  logic               band_wr,
    input  logic               fine_wr,
    input  logic [BAND_W-1:0]  band_val,
    input  logic [FINE_W-1:0]  fine_val,
    output logic               preset_ok,

    // window count and lock
    input  logic               win_done,
    input  logic [CNT_W-1:0]   win_count,
    output logic               win_run,
    output logic [WIN_W-1:0]   win_len,
    input  logic               locked,
    input  logic               claim,
    input  logic               lol,
    output logic               lock_en,
    output logic               lock_restart,
    output logic               lock_drop,

    // tracking filter
    input  logic [BAND_W-1:0]  band,
    input  logic [FINE_W-1:0]  fine,
    input  logic [TRIM_W-1:0]  trim,
    input  logic               ofs_search,
    input  logic               last_s,
    output logic               load,
    output logic [BAND_W-1:0]  load_band,
    output logic [FINE_W-1:0]  load_fine,
    output logic [TRIM_W-1:0]  load_trim,
    output logic [ACQ_W-1:0]   load_ofs_acq,
    output logic               inj_on,
    output logic               trk_en,
    output logic               ofs_en,
    output logic               gear,
    output logic               hop_en,
    output logic [FINE_W-1:0]  hop_step,

    // analog controls, registered on the falling edge by the top
    input  logic               stop_seen,
    output logic               out_en,
    output logic               stop_req,
    output logic               stop_force,
    output logic               arm,
    output logic               div_rst,
    output logic               lock_valid,   // STATUS may show the lock

    // status
    output logic               cal_done,
    output logic               cal_fail,
    output logic               stby_ack
);

    localparam logic [BAND_W-1:0] BAND_TOP = '1;
    localparam logic [FINE_W-1:0] FINE_TOP = '1;
    localparam logic [FINE_W-1:0] FINE_MID = FINE_W'(1) << (FINE_W - 1);
    localparam logic [TRIM_W-1:0] TRIM_MID = TRIM_W'(1) << (TRIM_W - 1);
    localparam logic [FINE_W-1:0] WALK     = FINE_W'(1) << FINE_LSB;
    localparam logic [FINE_W-1:0] HALF_LSB = (FINE_LSB > 0) ? FINE_W'(1) << (FINE_LSB - 1) : '0;
    localparam int                FIDX_W   = $clog2(FINE_W);
    localparam int                BIDX_W   = (BAND_W > 1) ? $clog2(BAND_W) : 1;

    if (FINE_LSB >= FINE_W) begin : g_bad_lsb
        $error("jw_seq: FINE_LSB must be below FINE_W");
    end

    typedef enum logic [3:0] {
        S_IDLE, S_SETTLE, S_BAND, S_FINE, S_CHECK, S_TRACK, S_LOCK, S_FAIL, S_SLEEP, S_WAKE
    } state_t;

    // G_DELTA_A: the main band over long windows; G_DELTA_B: its neighbour, for the band step
    typedef enum logic [1:0] {G_MAIN, G_DELTA_A, G_DELTA_B} goal_t;

    state_t             state;
    logic [15:0]        timer;
    logic               measuring;
    logic [1:0]         phase;

    // search
    logic [BAND_W-1:0]  band_try;
    logic [FINE_W-1:0]  fine_try;
    logic [BIDX_W-1:0]  bidx;
    logic [FIDX_W-1:0]  fidx;
    logic [FIDX_W-1:0]  fine_lsb;
    logic [WIN_W-1:0]   len;
    goal_t              goal;
    logic               band_extra;
    logic               fast_ok, slow_ok;
    logic [BAND_W-1:0]  fast_band, slow_band;
    logic [CNT_W:0]     fast_err, slow_err;
    logic [4:0]         walk;
    logic [1:0]         band_moves;
    logic               band_searched;
    logic [BAND_W-1:0]  band_main;
    logic [FINE_W-1:0]  fine_main;
    logic [BAND_W-1:0]  band_other;
    logic [FINE_W-1:0]  fine_a;
    logic [FINE_W-1:0]  step_q;
    logic               step_known;

    // acquisition, lock, standby
    logic [ACQS_W-1:0]  n_s;
    logic [7:0]         acq_windows;
    logic               acq_timeout;
    logic               acq_failed;
    logic               need_cal;
    logic               was_locked;
    logic               manual;
    logic               forced;

    // window error against its length
    logic signed [CNT_W:0] err;
    logic [CNT_W:0]        err_abs;
    logic                  fast;
    logic                  meas_done;
    assign err       = $signed({1'b0, win_count}) - $signed((CNT_W+1)'(len));
    assign err_abs   = err[CNT_W] ? (CNT_W+1)'(-err) : (CNT_W+1)'(err);
    assign fast      = !err[CNT_W] && err != '0;
    assign meas_done = measuring && win_done;

    // bisection steps: a fast ring keeps the bit (more C)
    logic [BAND_W-1:0] band_bit;
    logic [BAND_W-1:0] band_kept;
    logic [FINE_W-1:0] fine_bit;
    logic [FINE_W-1:0] fine_kept;
    always_comb begin
        band_bit  = BAND_W'(1) << bidx;
        band_kept = fast ? band_try : band_try & ~band_bit;
        fine_bit  = FINE_W'(1) << fidx;
        fine_kept = fast ? fine_try : fine_try & ~fine_bit;
    end

    // the bands bracketing the target, this measurement included, and the nearer one
    logic              f_ok, s_ok;
    logic [BAND_W-1:0] f_band, s_band;
    logic [CNT_W:0]    f_err, s_err;
    logic [BAND_W-1:0] band_near;
    always_comb begin
        f_ok   = fast || fast_ok;
        f_band = fast ? band_try : fast_band;
        f_err  = fast ? err_abs : fast_err;
        s_ok   = !fast || slow_ok;
        s_band = !fast ? band_try : slow_band;
        s_err  = !fast ? err_abs : slow_err;
        if (f_ok && (!s_ok || f_err <= s_err)) band_near = f_band;
        else                                   band_near = s_band;
    end

    // the neighbour band whose fine code for the target stays inside the bank; at either end of
    // the bank the other neighbour is measured, so a hop inwards stays possible
    logic [BAND_W-1:0] nb_band;
    logic              nb_up;
    always_comb begin
        nb_up   = (fine_try >= FINE_MID) ? band_try != BAND_TOP : band_try == '0;
        nb_band = nb_up ? band_try + BAND_W'(1) : band_try - BAND_W'(1);
    end

    logic track_on;
    logic manual_load;
    assign track_on    = state == S_TRACK || state == S_LOCK;
    assign manual_load = track_on && (band_wr || fine_wr);

    task automatic start_fine(input logic [BAND_W-1:0] b, input goal_t g, input logic [WIN_W-1:0] l,
                              input logic [FIDX_W-1:0] lsb);
        state     <= S_FINE;
        goal      <= g;
        band_try  <= b;
        fine_try  <= FINE_MID;
        fidx      <= FIDX_W'(FINE_W - 1);
        fine_lsb  <= lsb;
        len       <= l;
        measuring <= 1'b0;
        timer     <= 16'(GAP);
        if (g == G_MAIN) cal_done <= 1'b0;
    endtask

    task automatic start_band();
        state         <= S_BAND;
        band_try      <= BAND_W'(1) << (BAND_W - 1);
        fine_try      <= FINE_MID;
        bidx          <= BIDX_W'(BAND_W - 1);
        band_extra    <= 1'b0;
        fast_ok       <= 1'b0;
        slow_ok       <= 1'b0;
        band_moves    <= '0;
        band_searched <= 1'b1;
        step_known    <= 1'b0;
        need_cal      <= 1'b0;
        cal_done      <= 1'b0;
        cal_fail      <= 1'b0;
        len           <= WIN_W'(SEARCH_WIN);
        measuring     <= 1'b0;
        timer         <= 16'(GAP);
    endtask

    task automatic start_track();
        state       <= S_TRACK;
        phase       <= 2'd0;
        n_s         <= '0;
        acq_windows <= '0;
        acq_timeout <= 1'b1;
        manual      <= 1'b0;
        cal_done    <= 1'b1;
        measuring   <= 1'b0;
    endtask

    // a recalibration falls back to the band search; a search that already had it fails
    task automatic search_failed();
        if (!band_searched) start_band();
        else state <= S_FAIL;
    endtask

    // From the wake's blanking the codes are still the ones put to sleep, so the lock and the
    // calibration state are kept as they were.
    task automatic go_sleep();
        state     <= S_SLEEP;
        phase     <= 2'd0;
        timer     <= 16'd2;
        measuring <= 1'b0;
        if (state != S_WAKE) begin
            was_locked <= state == S_LOCK && locked;
            if (!track_on) need_cal <= 1'b1;
        end
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= S_IDLE;
            timer         <= '0;
            measuring     <= 1'b0;
            phase         <= '0;
            band_try      <= '0;
            fine_try      <= '0;
            bidx          <= '0;
            fidx          <= '0;
            fine_lsb      <= '0;
            len           <= WIN_W'(SEARCH_WIN);
            goal          <= G_MAIN;
            band_extra    <= 1'b0;
            fast_ok       <= 1'b0;
            slow_ok       <= 1'b0;
            fast_band     <= '0;
            slow_band     <= '0;
            fast_err      <= '0;
            slow_err      <= '0;
            walk          <= '0;
            band_moves    <= '0;
            band_searched <= 1'b0;
            band_main     <= '0;
            fine_main     <= FINE_MID;
            band_other    <= '0;
            fine_a        <= '0;
            step_q        <= '0;
            step_known    <= 1'b0;
            n_s           <= '0;
            acq_windows   <= '0;
            acq_timeout   <= 1'b0;
            acq_failed    <= 1'b0;
            need_cal      <= 1'b0;
            was_locked    <= 1'b0;
            manual        <= 1'b0;
            forced        <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            stby_ack      <= 1'b0;
        end else if (!enable) begin
            state      <= S_IDLE;
            measuring  <= 1'b0;
            cal_done   <= 1'b0;
            cal_fail   <= 1'b0;
            stby_ack   <= 1'b0;
            forced     <= 1'b0;
            need_cal   <= 1'b0;
            acq_failed <= 1'b0;
            step_known <= 1'b0;
            if (band_wr) band_main <= band_val;
            if (fine_wr) fine_main <= fine_val;
        end else begin
            // class S decisions the tracking loop took, for the gear
            if (trk_en && last_s && n_s != '1) n_s <= n_s + ACQS_W'(1);

            // a window starts GAP cycles after a code change
            if ((state == S_BAND || state == S_FINE || state == S_CHECK) && !measuring) begin
                if (timer == '0) measuring <= 1'b1;
                else timer <= timer - 16'd1;
            end

            if (ndiv_new) need_cal <= 1'b1;

            case (state)
                S_IDLE: begin
                    state         <= S_SETTLE;
                    timer         <= 16'(SETTLE);
                    band_searched <= 1'b0;
                    acq_failed    <= 1'b0;
                end

                S_SETTLE: begin
                    if (standby) go_sleep();
                    else if (timer == '0) start_band();
                    else timer <= timer - 16'd1;
                end

                S_BAND: begin
                    if (standby) go_sleep();
                    else if (meas_done) begin
                        measuring <= 1'b0;
                        timer     <= 16'(GAP);
                        fast_ok   <= f_ok;
                        fast_band <= f_band;
                        fast_err  <= f_err;
                        slow_ok   <= s_ok;
                        slow_band <= s_band;
                        slow_err  <= s_err;
                        if (!band_extra && bidx != '0) begin
                            band_try <= band_kept | (band_bit >> 1);
                            bidx     <= bidx - BIDX_W'(1);
                        end else if (!band_extra && !f_ok) begin
                            // every band tried was slow: band 0 is measured as well
                            band_extra <= 1'b1;
                            band_try   <= '0;
                        end else begin
                            start_fine(band_near, G_MAIN, WIN_W'(FINE_WIN), FIDX_W'(FINE_LSB));
                        end
                    end
                end

                S_FINE: begin
                    if (standby) go_sleep();
                    else if (meas_done) begin
                        measuring <= 1'b0;
                        timer     <= 16'(GAP);
                        if (fidx != fine_lsb) begin
                            fine_try <= fine_kept | (fine_bit >> 1);
                            fidx     <= fidx - FIDX_W'(1);
                        end else begin
                            case (goal)
                                G_MAIN: begin
                                    state    <= S_CHECK;
                                    fine_try <= fine_kept | HALF_LSB;
                                    walk     <= '0;
                                end
                                // a long search that ends on a rail keeps the check's code
                                G_DELTA_A: begin
                                    fine_a <= fine_kept;
                                    if (fine_kept != '0 && fine_kept != FINE_TOP)
                                        fine_main <= fine_kept;
                                    if (step_known) start_track();
                                    else start_fine(band_other, G_DELTA_B, WIN_W'(DELTA_WIN), '0);
                                end
                                default: begin
                                    // a search that ended on a rail gives no band step
                                    step_known <= 1'b1;
                                    if (fine_kept == '0 || fine_kept == FINE_TOP || fine_a == '0
                                        || fine_a == FINE_TOP)
                                        step_q <= '0;
                                    else if (fine_a > fine_kept)
                                        step_q <= fine_a - fine_kept;
                                    else
                                        step_q <= fine_kept - fine_a;
                                    start_track();
                                end
                            endcase
                        end
                    end
                end

                // the count must be exact over FINE_WIN before injection: walk fine, then the band
                S_CHECK: begin
                    if (standby) go_sleep();
                    else if (meas_done) begin
                        measuring <= 1'b0;
                        timer     <= 16'(GAP);
                        if (err == '0) begin
                            band_main <= band_try;
                            fine_main <= fine_try;
                            if (DELTA_WIN > 0) begin
                                band_other <= nb_band;
                                start_fine(band_try, G_DELTA_A, WIN_W'(DELTA_WIN), '0);
                            end else begin
                                if (!step_known) step_q <= '0;
                                step_known <= 1'b1;
                                start_track();
                            end
                        end else if (fast && fine_try == FINE_TOP) begin
                            if (band_try == BAND_TOP) state <= S_FAIL;
                            else if (band_moves == 2'd2) search_failed();
                            else begin
                                band_moves <= band_moves + 2'd1;
                                start_fine(band_try + BAND_W'(1), G_MAIN, WIN_W'(FINE_WIN),
                                           FIDX_W'(FINE_LSB));
                            end
                        end else if (!fast && fine_try == '0) begin
                            if (band_try == '0) state <= S_FAIL;
                            else if (band_moves == 2'd2) search_failed();
                            else begin
                                band_moves <= band_moves + 2'd1;
                                start_fine(band_try - BAND_W'(1), G_MAIN, WIN_W'(FINE_WIN),
                                           FIDX_W'(FINE_LSB));
                            end
                        end else if (32'(walk) >= WALK_MAX) begin
                            search_failed();
                        end else begin
                            walk <= walk + 5'd1;
                            if (fast) fine_try <= (fine_try > FINE_TOP - WALK) ? FINE_TOP : fine_try + WALK;
                            else      fine_try <= (fine_try < WALK) ? '0 : fine_try - WALK;
                        end
                    end
                end

                // phase 0 is the load edge; lock windows run from phase 1
                S_TRACK, S_LOCK: begin
                    phase <= 2'd1;
                    if (standby) begin
                        go_sleep();
                    end else if (manual_load) begin
                        state       <= S_TRACK;
                        phase       <= 2'd0;
                        manual      <= 1'b1;
                        acq_timeout <= 1'b0;
                        band_main   <= band_wr ? band_val : band;
                        fine_main   <= fine_wr ? fine_val : fine;
                    end else if (state == S_LOCK && lol) begin
                        if (auto_recal) begin
                            band_searched <= 1'b0;
                            band_moves    <= '0;
                            acq_failed    <= 1'b0;
                            start_fine(band, G_MAIN, WIN_W'(FINE_WIN), FIDX_W'(FINE_LSB));
                        end else begin
                            state <= S_TRACK;
                        end
                    end else if (state == S_TRACK && claim) begin
                        state       <= S_LOCK;
                        acq_failed  <= 1'b0;
                        acq_timeout <= 1'b0;
                    end else if (state == S_TRACK && win_done && acq_timeout) begin
                        acq_windows <= acq_windows + 8'd1;
                        if (32'(acq_windows) + 1 >= ACQ_WINDOWS) begin
                            if (acq_failed) state <= S_FAIL;
                            else begin
                                acq_failed <= 1'b1;
                                start_fine(band, G_MAIN, WIN_W'(FINE_WIN), FIDX_W'(FINE_LSB));
                            end
                        end
                    end
                end

                // a sleep from here calibrates again at the wake
                S_FAIL: if (standby) go_sleep();

                // freeze, STOP on a div_out edge, then the divider's reset
                S_SLEEP: begin
                    case (phase)
                        2'd0: begin
                            if (timer == '0) begin
                                phase <= 2'd1;
                                timer <= 16'(STOP_WAIT);
                            end else timer <= timer - 16'd1;
                        end
                        2'd1: begin
                            // a ring that gives no div_out edge is stopped without one
                            if (stop_seen || timer == '0) begin
                                phase    <= 2'd2;
                                forced   <= !stop_seen;
                                stby_ack <= 1'b1;
                            end else timer <= timer - 16'd1;
                        end
                        default: begin
                            if (!standby) begin
                                state    <= S_WAKE;
                                timer    <= '0;
                                forced   <= 1'b0;
                                stby_ack <= 1'b0;
                            end
                        end
                    endcase
                end

                // timer counts the cycles since the wake
                S_WAKE: begin
                    timer <= timer + 16'd1;
                    if (standby) begin
                        go_sleep();
                    end else if (need_cal) begin
                        if (32'(timer) + 1 >= ARM_CYC) start_band();
                    end else if (32'(timer) + 1 >= 32'(cfg_blank)) begin
                        if (was_locked) state <= S_LOCK;
                        else            state <= S_TRACK;
                        phase <= 2'd1;
                    end
                end

                default: state <= S_IDLE;
            endcase

            if (state == S_FAIL) cal_fail <= 1'b1;
        end
    end

    // filter
    always_comb begin
        load         = 1'b0;
        load_band    = band_try;
        load_fine    = fine_try;
        load_trim    = TRIM_MID;
        load_ofs_acq = cfg_ofs_acq;
        case (state)
            S_IDLE, S_SETTLE: begin
                load      = 1'b1;
                load_band = band_main;
                load_fine = fine_main;
            end
            S_BAND, S_FINE, S_CHECK: load = 1'b1;
            S_TRACK: begin
                load      = phase == 2'd0;
                load_band = band_main;
                load_fine = fine_main;
                if (manual) begin
                    load_trim    = trim;
                    load_ofs_acq = '0;
                end
            end
            default: ;
        endcase
    end

    always_comb begin
        inj_on   = (track_on) || (state == S_WAKE && !need_cal);
        ofs_en   = track_on && phase != 2'd0;
        trk_en   = ofs_en && !ofs_search;
        gear     = n_s >= cfg_acq_s;
        hop_en   = trk_en && gear && step_known;
        hop_step = step_q;
    end

    // windows and lock
    always_comb begin
        win_run      = track_on ? phase != 2'd0 : measuring;
        win_len      = track_on ? WIN_W'(cfg_w) : len;
        lock_en      = track_on && phase != 2'd0;
        lock_restart = !lock_en;
        lock_drop    = !(track_on || state == S_SLEEP || state == S_WAKE)
                       || (state == S_TRACK && phase == 2'd0)
                       || ((state == S_SLEEP || state == S_WAKE) && (need_cal || !was_locked));
        preset_ok    = !enable || (track_on && !standby);
    end

    // analog controls
    always_comb begin
        out_en     = state == S_LOCK && locked && !standby;
        lock_valid = state == S_LOCK && locked;
        stop_req   = (state == S_SLEEP && phase != 2'd0) || (state == S_WAKE && timer == '0);
        stop_force = state == S_SLEEP && forced;
        arm        = state == S_WAKE && 32'(timer) < ARM_CYC;
        div_rst    = state == S_IDLE || (state == S_SLEEP && phase == 2'd2);
    end

endmodule
