`timescale 1ps / 1fs
// jw_ctrl around a behavioural ring whose period is linear in band and fine; one case a run.
module tb_ctrl;
    localparam int CAL = 0, FAIL_LOW = 1, FAIL_HIGH = 2, ACQ_FAIL = 3, HOP = 4, LOL = 5, STANDBY = 6,
                   NDIV = 7, REGS = 8, BAND_WRITE = 9, W_WRITE = 10, FINE_OFF = 11, DEAD = 12,
                   HOP_TOP = 13, HOP_BOTTOM = 14, WAKE_STANDBY = 15, FAIL_STANDBY = 16,
                   DEAD_PHASE = 17, I_RUNS = 18, STOP_FORCED = 19;
    parameter int  CASE = CAL;
    parameter real   T0_PS = 160.0;      // ring period at band 0, fine 0
    parameter int    DELTA_WIN = 2048;

    localparam real BAND_PS = 6.0;       // period step a band
    localparam real FINE_PS = 0.012;     // period step a fine LSB
    localparam real T_REF   = 4000.0;

    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b0;
    logic        div_out = 1'b0;
    logic        bb_late = 1'b0;
    logic        bus_sel = 1'b0;
    logic        bus_we  = 1'b0;
    logic [2:0]  bus_addr = '0;
    logic [31:0] bus_wdata = '0;
    logic [31:0] bus_rdata;
    logic [4:0]  band;
    logic [10:0] fine;
    logic [7:0]  trim;
    logic        inj_en, stop, arm, div_rst, out_en;
    logic [4:0]  n_div;

    jw_ctrl #(.DELTA_WIN (DELTA_WIN)) dut (.*);

    always #(T_REF / 2) clk_ref = ~clk_ref;

    // ring
    real    t0 = T0_PS;
    real    push = 0.0;                  // broken injection: the ring runs this far off
    real    pull = 0.0045;               // injection pulls the ring within this relative error
    logic   dead = 1'b0;                 // dead injector and a sampler giving random decisions
    logic   sees_phase = 1'b0;           // with dead: the sampler sees the free ring's phase
    real    phase_ui = 0.0;
    int     i_block = 0;                 // >0: class I votes in one-sided blocks of this length
    int     i_votes = 0;
    logic   div_dead = 1'b0;             // the divider gives no edge
    int     n_err = 0;
    real    t_ring, t_target, t_div;
    logic   pulled = 1'b0;
    int     inj_windows = 0;
    always @* begin
        t_ring   = t0 + BAND_PS * band + FINE_PS * fine;
        t_target = T_REF / n_div;
    end
    // a single skipped window keeps the ring pulled; two in a row let it go
    int     off_windows = 2;
    always @(posedge clk_ref) begin
        off_windows = inj_en ? 0 : off_windows + 1;
        if (off_windows >= 2) inj_windows = 0;
        else if (inj_windows < 100) inj_windows = inj_windows + 1;
        pulled = inj_windows >= 4 && push == 0.0 && !dead
                 && (t_ring / t_target - 1.0 < pull) && (1.0 - t_ring / t_target < pull);
    end
    always begin
        t_div = n_div * (pulled ? t_target : t_ring * (1.0 + (inj_en ? push : 0.0)));
        if (!(t_div > 100.0 && t_div < 100000.0)) t_div = 4000.0;
        #(t_div / 2);
        if (div_rst) div_out = 1'b0;
        else if (!stop && !div_dead) div_out = ~div_out;
    end

    realtime t_div_rise = 0;
    always @(posedge div_out) t_div_rise = $realtime;

    // sampler: class S sees the frequency error, class I the trim against its balance at 100
    logic skip_now, skip_before;
    initial begin skip_now = 1'b0; skip_before = 1'b0; end
    always @(posedge clk_ref) begin
        skip_before = skip_now;
        skip_now    = !inj_en;
        phase_ui = phase_ui + T_REF / t_ring - n_div;
        phase_ui = phase_ui - $floor(phase_ui);
        if (dead && sees_phase)            bb_late = phase_ui < 0.5;
        else if (push != 0.0 || dead)      bb_late = $urandom(n_err) % 2;
        else if (!skip_now && skip_before) bb_late = t_ring > t_target;
        else if (i_block > 0 && !skip_now) begin
            bb_late = (i_votes / i_block) % 2;
            i_votes++;
        end else                           bb_late = trim < 8'd100;
    end

    // bus
    task automatic wr(input logic [2:0] a, input logic [31:0] d);
        @(posedge clk_ref);
        #100 bus_sel = 1'b1; bus_we = 1'b1; bus_addr = a; bus_wdata = d;
        @(posedge clk_ref);
        #100 bus_sel = 1'b0; bus_we = 1'b0;
    endtask
    task automatic rd(input logic [2:0] a, output logic [31:0] d);
        @(posedge clk_ref);
        #100 bus_addr = a;
        #10 d = bus_rdata;
    endtask

    localparam logic [2:0] CTRL = 0, CFG0 = 1, CFG1 = 2, BAND = 3, FINE = 4, STATUS = 5, COUNT = 6;
    function automatic logic [31:0] ctrl_word(input bit en, input bit sb, input bit ar, input int n);
        return (32'(n) << 8) | {29'd0, ar, sb, en};
    endfunction
    function automatic logic [31:0] cfg0_word(input int sh_trk, input int sh_acq, input int m,
                                              input int k, input int acq_s);
        return (32'(acq_s) << 24) | (32'(k) << 16) | (32'(m) << 8) | (32'(sh_acq) << 4) | 32'(sh_trk);
    endfunction
    function automatic logic [31:0] cfg1_word(input int w, input int blank, input int ofs);
        return (32'(ofs) << 24) | (32'(blank) << 12) | 32'(w);
    endfunction

    int errors = 0;
    task automatic check(input bit ok, input string what);
        if (!ok) begin
            errors++;
            $display("FAIL %s at %0t", what, $realtime);
        end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk_ref);
    endtask

    localparam int LOCKED = 0, CAL_DONE = 1, CAL_FAIL = 2, LOL_STICKY = 3, STBY_ACK = 4, OUT_EN = 5;
    function automatic logic probe(input int name);
        case (name)
            LOCKED:     return dut.locked;
            CAL_DONE:   return dut.cal_done;
            CAL_FAIL:   return dut.cal_fail;
            LOL_STICKY: return dut.lol_sticky;
            STBY_ACK:   return dut.stby_ack;
            OUT_EN:     return out_en;
            default:    return 1'bx;
        endcase
    endfunction

    task automatic wait_for(input string what, input int name, input int limit);
        int i;
        for (i = 0; i < limit && probe(name) !== 1'b1; i++) @(posedge clk_ref);
        check(probe(name) === 1'b1, what);
    endtask

    // status bits
    logic locked_s, cal_done_s, cal_fail_s, lol_s, stby_s, cfg_err_s;
    always_comb begin
        locked_s   = dut.locked;
        cal_done_s = dut.cal_done;
        cal_fail_s = dut.cal_fail;
        lol_s      = dut.lol_sticky;
        stby_s     = dut.stby_ack;
        cfg_err_s  = dut.cfg_err;
    end

    // the codes and the ring's error when injection first comes on
    real  err_at_inj = 1.0;
    int   band_at_inj = -1;
    real  fine_off_at_inj = 1.0e9;       // fine at injection less the null, LSB
    logic inj_seen = 1'b0;
    always @(negedge clk_ref) begin
        #1;
        if (inj_en && !inj_seen && rst_n) begin
            inj_seen    = 1'b1;
            band_at_inj = band;
            err_at_inj  = t_ring / t_target - 1.0;
            fine_off_at_inj = fine - null_fine();
        end
    end

    // every change of band is a hop of exactly hop_step on the same falling edge
    int   hops = 0;
    logic [4:0]  band_last;
    logic [10:0] fine_last;
    always @(negedge clk_ref) begin
        band_last = band;
        fine_last = fine;
        #1;
        if ((dut.u_seq.state == dut.u_seq.S_TRACK || dut.u_seq.state == dut.u_seq.S_LOCK) && band !== band_last
            && dut.u_track.hopped) begin
            hops++;
            check((band == band_last - 1 && fine == fine_last + dut.hop_step) ||
                  (band == band_last + 1 && fine == fine_last - dut.hop_step), "hop on one edge");
        end
    end

    function automatic bit falling(input realtime t);
        return $rtoi(t) % $rtoi(T_REF) == 0;
    endfunction

    // skips (windows without injection) while the wake blanks tracking, and after it
    int skips_blank = 0;
    int skips_after = 0;
    always @(negedge clk_ref) begin
        #1;
        if (dut.u_seq.state == dut.u_seq.S_WAKE && !dut.u_seq.need_cal && !inj_en) skips_blank++;
        if (dut.u_seq.state == dut.u_seq.S_LOCK && !inj_en) skips_after++;
    end

    task automatic start(input int n, input int acq_s);
        rst_n = 1'b0;
        cycles(3);
        #100 rst_n = 1'b1;
        wr(CFG0, cfg0_word(4, 0, 1, 8, acq_s));
        wr(CTRL, ctrl_word(1'b0, 1'b0, 1'b0, n));
        wr(CTRL, ctrl_word(1'b1, 1'b0, 1'b0, n));
    endtask

    // the band whose count at mid fine is nearer the target
    function automatic int band_nearest(input int n);
        int b;
        real best, e;
        band_nearest = 0;
        best = 1.0e9;
        for (b = 0; b < 32; b++) begin
            e = (t0 + BAND_PS * b + FINE_PS * 1024) / (T_REF / n) - 1.0;
            e = e < 0 ? -e : e;
            if (e < best) begin best = e; band_nearest = b; end
        end
    endfunction

    // the fine code at which the free-running ring is exactly at N fref, in the current band
    function automatic real null_fine();
        return (t_target - t0 - BAND_PS * band) / FINE_PS;
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // longest one-sided run of class I votes since injection came on
    int   i_run = 0, i_run_max = 0;
    logic i_run_late = 1'b0;
    always @(posedge clk_ref) begin
        if (dut.last_i && inj_seen) begin
            if (i_run > 0 && dut.last_late == i_run_late) i_run++;
            else i_run = 1;
            i_run_late = dut.last_late;
            if (i_run > i_run_max) i_run_max = i_run;
        end
    end

    // outputs on only with the ring pulled, over n cycles
    task automatic outputs_pulled(input int n, input string what);
        int bad_cycles;
        bad_cycles = 0;
        repeat (n) begin
            @(negedge clk_ref);
            #1 if (out_en && !pulled) bad_cycles++;
        end
        check(bad_cycles == 0, $sformatf("%s: %0d cycles of outputs on with the ring unpulled", what,
                                         bad_cycles));
    endtask

    // drift the ring until a hop or a loss of lock, then a little longer
    task automatic drift(input real step, input int steps);
        repeat (steps) begin
            cycles(16);
            t0 = t0 + step;
        end
    endtask

    task automatic lock_at(input int n);
        start(n, 16);
        wait_for("locked", LOCKED, 200000);
        cycles(2);
        check(out_en === 1'b1, "outputs on in lock");
    endtask

    initial begin
        logic [31:0] d;
        $timeformat(-12, 0, " ps", 0);
        case (CASE)
            CAL: begin
                start(16, 16);
                wait_for("cal_done", CAL_DONE, 200000);
                wait_for("locked", LOCKED, 20000);
                check(distance(fine, null_fine()) <= 3.0, $sformatf("fine %0d at the claim, null %f",
                      fine, null_fine()));
                cycles(2);
                check(band_at_inj == band_nearest(16), $sformatf("band %0d, nearest %0d", band_at_inj,
                      band_nearest(16)));
                check(err_at_inj < 0.004 && err_at_inj > -0.004, $sformatf("error %f at injection",
                      err_at_inj));
                // the acquisition gear's reach: 16 class S decisions of 1 LSB
                check(fine_off_at_inj <= 16.0 && fine_off_at_inj >= -16.0,
                      $sformatf("fine %f LSB off the null at injection", fine_off_at_inj));
                check(out_en === 1'b1 && inj_en !== 1'bx && !cal_fail_s, "outputs on, no failure");
                check(dut.hop_step > 450 && dut.hop_step < 550, $sformatf("band step %0d LSB",
                      dut.hop_step));
                rd(STATUS, d);
                check(d[3:0] == 4'b0111, $sformatf("STATUS %h", d));
                $display("INFO band %0d fine %0d step %0d err %f off %f", band, fine, dut.hop_step,
                         err_at_inj, fine_off_at_inj);
            end

            FAIL_LOW, FAIL_HIGH: begin
                start(16, 16);
                wait_for(CAL_FAIL, CAL_FAIL, 200000);
                repeat (2000) begin
                    @(negedge clk_ref);
                    #1 check(!locked_s && inj_en === 1'b0 && out_en === 1'b0, "fail holds");
                end
                if (CASE == FAIL_LOW) check(band == 0 && fine == 0, "codes at the fast rail");
                else check(band == 31 && fine == 2047, "codes at the slow rail");
                rd(STATUS, d);
                check(d[3] && !d[0] && !d[1], $sformatf("STATUS %h", d));
            end

            ACQ_FAIL: begin
                push = 0.006;
                start(16, 16);
                wait_for(CAL_FAIL, CAL_FAIL, 400000);
                check(dut.u_seq.acq_failed, "two acquisitions");
                repeat (500) begin
                    @(negedge clk_ref);
                    #1 check(!locked_s && inj_en === 1'b0 && out_en === 1'b0, "fail holds");
                end
            end

            HOP: begin
                wr(CFG0, cfg0_word(0, 0, 1, 8, 16));
                lock_at(16);
                wr(CFG0, cfg0_word(0, 0, 1, 8, 16));
                repeat (1600) begin
                    cycles(16);
                    t0 = t0 + 0.01;
                end
                check(hops >= 1, $sformatf("%0d hops", hops));
                check(locked_s && out_en === 1'b1 && !lol_s, "lock kept through the hop");
                $display("INFO hops %0d band %0d fine %0d", hops, band, fine);
            end

            LOL: begin
                lock_at(16);
                wr(CTRL, ctrl_word(1'b1, 1'b0, 1'b1, 16));
                t0 = t0 + 3.0;
                wait_for("lol", LOL_STICKY, 5000);
                cycles(2);
                check(!locked_s && out_en === 1'b0, "lock dropped, outputs off");
                check(dut.u_seq.state == dut.u_seq.S_FINE, "fine search again");
                wait_for("relock", LOCKED, 200000);
                rd(STATUS, d);
                check(d[4] && d[0], $sformatf("lol sticky in STATUS %h", d));
                wr(STATUS, 32'h10);
                rd(STATUS, d);
                check(!d[4], "lol cleared");
            end

            STANDBY, NDIV: begin
                realtime t_inj, t_out, t_stop, t_rst, t_arm, t_stop_off, t_rst_off, t_out_on, t_div;
                logic [4:0] b;
                logic [10:0] f;
                logic [7:0] tr;
                lock_at(16);
                cycles(40);
                wr(CTRL, ctrl_word(1'b1, 1'b1, 1'b0, 16));
                b = band; f = fine; tr = trim;
                t_inj = 0; t_out = 0; t_stop = 0; t_rst = 0; t_div = 0;
                fork
                    begin @(negedge inj_en); t_inj = $realtime; end
                    begin @(negedge out_en); t_out = $realtime; end
                    begin @(posedge stop); t_stop = $realtime; end
                    begin @(posedge div_rst); t_rst = $realtime; end
                join_none
                wait_for("stby_ack", STBY_ACK, 200);
                check(t_inj > 0 && t_out > 0 && t_stop > 0 && t_rst > 0, "standby edges seen");
                check(t_inj <= t_stop && t_out <= t_stop && t_stop < t_rst, "standby order");
                check(t_stop == t_div_rise, "STOP on a div_out edge");
                check(falling(t_inj) && falling(t_out) && falling(t_rst), "standby on falling edges");
                check(band == b && fine == f && trim == tr, "codes held");
                $display("INFO standby inj %0t out %0t stop %0t rst %0t", t_inj, t_out, t_stop, t_rst);
                cycles(50);
                check(stop && div_rst && !inj_en && !out_en && band == b && fine == f, "asleep");
                if (CASE == NDIV) begin
                    wr(CTRL, ctrl_word(1'b1, 1'b1, 1'b0, 12));
                    cycles(4);
                    check(!cfg_err_s && n_div == 12, "n_div written in standby");
                    check(!locked_s, "no lock claim at a new n_div");
                end
                t_arm = 0; t_stop_off = 0; t_rst_off = 0; t_out_on = 0;
                fork
                    begin @(posedge arm); t_arm = $realtime; end
                    begin @(negedge stop); t_stop_off = $realtime; end
                    begin @(negedge div_rst); t_rst_off = $realtime; end
                    begin @(posedge out_en); t_out_on = $realtime; end
                join_none
                if (CASE == NDIV) wr(CTRL, ctrl_word(1'b1, 1'b0, 1'b0, 12));
                else wr(CTRL, ctrl_word(1'b1, 1'b0, 1'b0, 16));
                if (CASE == STANDBY) begin
                    wait_for("outputs on after the wake", OUT_EN, 200);
                    check(t_arm > 0 && t_rst_off == t_arm && t_stop_off > t_arm, "wake order");
                    check(falling(t_arm) && falling(t_rst_off), "wake on a falling edge");
                    check(t_out_on - t_arm >= 16 * T_REF, "outputs after the blanking");
                    check(skips_blank == 0, $sformatf("%0d skips in the blanking", skips_blank));
                    check(locked_s && band == b && fine == f, "codes kept through the sleep");
                    cycles(40);
                    check(skips_after > 0, "skips after the blanking");
                    $display("INFO wake arm %0t stop off %0t outputs %0t", t_arm, t_stop_off, t_out_on);
                end else begin
                    for (int i = 0; i < 10 && dut.u_seq.state != dut.u_seq.S_BAND; i++) cycles(1);
                    check(dut.u_seq.state == dut.u_seq.S_BAND, "band search after the wake");
                    fork
                        begin
                            wait_for("lock at the new n_div", LOCKED, 300000);
                            check(band != b, "a full calibration");
                        end
                        begin
                            while (!locked_s) begin
                                @(negedge clk_ref);
                                #1 check(!out_en, "outputs low until lock");
                            end
                        end
                    join
                end
            end

            REGS: begin
                rst_n = 1'b0;
                cycles(3);
                #100 rst_n = 1'b1;
                // bad writes, each from a clean cfg_err
                bad(CTRL, ctrl_word(0, 0, 0, 11), "n_div 11");
                bad(CTRL, ctrl_word(0, 0, 0, 17), "n_div 17");
                bad(CTRL, ctrl_word(0, 0, 0, 16) | 32'h8000_0000, "CTRL reserved bit");
                bad(CFG0, cfg0_word(7, 0, 1, 8, 16), "tracking shift 7");
                bad(CFG0, cfg0_word(4, 7, 1, 8, 16), "acquisition shift 7");
                bad(CFG0, cfg0_word(4, 0, 0, 8, 16), "M 0");
                bad(CFG0, cfg0_word(4, 0, 17, 8, 16), "M 17");
                bad(CFG0, cfg0_word(4, 0, 1, 2, 16), "K 2");
                bad(CFG0, cfg0_word(4, 0, 1, 17, 16), "K 17");
                bad(CFG0, cfg0_word(4, 0, 1, 8, 0), "no acquisition gear");
                bad(CFG1, cfg1_word(63, 16, 7), "W below 4 N");
                bad(CFG1, cfg1_word(64, 7, 7), "blanking below K");
                bad(CFG1, cfg1_word(64, 16, 7) | 32'h0000_0800, "CFG1 reserved bit");
                bad(BAND, 32, "band 32");
                bad(FINE, 2048, "fine 2048");
                bad(COUNT, 1, "COUNT is read-only");
                bad(3'd7, 1, "no register at 7");
                bad(STATUS, 32'h1, "STATUS read-only bit");
                // good writes and cross checks
                good(CFG1, cfg1_word(100, 10, 5), "W 100, blanking 10");
                bad(CFG0, cfg0_word(4, 0, 1, 12, 16), "K above the blanking");
                good(CFG1, cfg1_word(100, 20, 5), "blanking 20");
                good(CFG0, cfg0_word(3, 2, 4, 16, 16), "K 16 below the blanking");
                bad(CFG1, cfg1_word(100, 15, 5), "blanking below K 16");
                bad(CFG1, cfg1_word(48, 20, 5), "W 48 at n_div 16");
                good(CTRL, ctrl_word(0, 0, 0, 12), "n_div 12 while disabled");
                good(CFG1, cfg1_word(48, 20, 5), "W 48 at n_div 12");
                bad(CTRL, ctrl_word(0, 0, 0, 13), "W below 4 N at n_div 13");
                good(BAND, 9, "band preset while disabled");
                good(FINE, 77, "fine preset while disabled");
                cycles(2);
                check(band == 9 && fine == 77, "presets reach the codes");
                good(CTRL, ctrl_word(1, 0, 0, 12), "enable");
                bad(CTRL, ctrl_word(1, 0, 0, 14), "n_div while running");
                bad(BAND, 3, "band preset while searching");
                rd(CTRL, d);
                check(d == ctrl_word(1, 0, 0, 12), "CTRL kept");
            end

            // class I votes balanced over the span but in one-sided runs of 48: no new claim
            I_RUNS: begin
                lock_at(16);
                cycles(100);
                i_block = 48;
                wr(FINE, fine);
                cycles(4);
                check(!locked_s, "lock dropped by the write");
                repeat (8000) begin
                    @(negedge clk_ref);
                    #1 check(!locked_s && out_en === 1'b0, "no claim with one-sided class I runs");
                    if (errors > 0) break;
                end
                i_block = 0;
                wait_for("lock claimed with short runs", LOCKED, 20000);
            end

            // a band written while locked: outputs off until a claim with the ring pulled
            BAND_WRITE: begin
                lock_at(16);
                cycles(100);
                wr(BAND, band + 1);
                cycles(4);
                check(!locked_s && out_en === 1'b0, "lock and outputs dropped by the write");
                check(dut.u_seq.state != dut.u_seq.S_LOCK, "not back in the locked state");
                outputs_pulled(8000, "band write");
                check(!lol_s, "no loss-of-lock event for a write");
                wait_for("lock claimed again", LOCKED, 120000);
                check(distance(fine, null_fine()) <= 3.0, $sformatf("fine %0d at the claim, null %f",
                      fine, null_fine()));
                outputs_pulled(1000, "after the claim");
                check(out_en === 1'b1, "outputs on again");
            end

            // W written while locked: the window in flight keeps its length
            W_WRITE: begin
                lock_at(16);
                cycles(100);
                wr(CFG1, cfg1_word(100, 16, 7));
                cycles(3000);
                wr(CFG1, cfg1_word(64, 16, 7));
                cycles(3000);
                check(!lol_s && locked_s && out_en === 1'b1, "lock kept through W writes");
                check(!cfg_err_s, "W writes legal");
            end

            // fine written 1.2 % fast while locked at N = 12, inside a 1.5 % hold range: the counts
            // are exact at once, the class S votes are not until fine is back at the null
            FINE_OFF: begin
                int counts_only, claim_at;
                pull = 0.015;
                lock_at(12);
                cycles(100);
                wr(FINE, fine - $rtoi(0.012 * t_target / FINE_PS));
                cycles(4);
                check(!locked_s && out_en === 1'b0, "lock and outputs dropped by the write");
                counts_only = -1;
                claim_at = -1;
                for (int i = 0; i < 120000 && !locked_s; i++) begin
                    @(posedge clk_ref);
                    if (counts_only < 0 && dut.u_lock.n_good == 16) counts_only = i;
                    claim_at = i;
                end
                check(counts_only >= 0 && counts_only < 8000,
                      $sformatf("counts exact %0d cycles after the write", counts_only));
                check(locked_s, "lock claimed again once fine is back");
                check(distance(fine, null_fine()) <= 3.0, $sformatf("fine %0d at the claim, null %f",
                      fine, null_fine()));
                $display("INFO fine_off counts exact after %0d cycles, claim after %0d at fine %0d null %f",
                         counts_only, claim_at, fine, null_fine());
            end

            // a dead injector from a cold start, with a random sampler or one that sees the free
            // ring's phase: no lock claim
            DEAD, DEAD_PHASE: begin
                dead = 1'b1;
                sees_phase = CASE == DEAD_PHASE;
                start(16, 16);
                wait_for("injection", CAL_DONE, 400000);
                repeat (CASE == DEAD ? 100000 : 20000) begin
                    @(negedge clk_ref);
                    #1 check(!locked_s && out_en === 1'b0, "no lock claim with a dead injector");
                    if (errors > 0) break;
                end
                $display("INFO dead fine %0d null %f, longest class I run %0d", fine, null_fine(),
                         i_run_max);
            end

            // lock at band 31 (N = 12, fine above mid-code) or band 0 (N = 16, below it), then
            // drift towards the inner band: a hop, not fine onto a rail
            HOP_TOP, HOP_BOTTOM: begin
                t0 = CASE == HOP_TOP ? 132.93 : 240.4;
                wr(CFG0, cfg0_word(0, 0, 1, 8, 16));
                lock_at(CASE == HOP_TOP ? 12 : 16);
                wr(CFG0, cfg0_word(0, 0, 1, 8, 16));
                check(CASE == HOP_TOP ? band == 31 && fine >= 1024 : band == 0 && fine < 1024,
                      $sformatf("lock at band %0d fine %0d", band, fine));
                check(dut.hop_step > 450 && dut.hop_step < 550, $sformatf("band step %0d LSB",
                      dut.hop_step));
                drift(CASE == HOP_TOP ? 0.01 : -0.01, 1600);
                check(hops >= 1, $sformatf("%0d hops", hops));
                check(locked_s && out_en === 1'b1 && !lol_s, "lock kept through the hop");
                $display("INFO hops %0d band %0d fine %0d", hops, band, fine);
            end

            // standby written again during the wake's blanking: no burst, asleep again
            WAKE_STANDBY: begin
                int on_cycles;
                lock_at(16);
                cycles(40);
                wr(CTRL, ctrl_word(1'b1, 1'b1, 1'b0, 16));
                wait_for("stby_ack", STBY_ACK, 200);
                rd(STATUS, d);
                check(!d[0] && !d[1] && d[5], $sformatf("STATUS %h asleep: not locked, no clock", d));
                wr(CTRL, ctrl_word(1'b1, 1'b0, 1'b0, 16));
                cycles(4);
                check(dut.u_seq.state == dut.u_seq.S_WAKE, "in the blanking");
                wr(CTRL, ctrl_word(1'b1, 1'b1, 1'b0, 16));
                cycles(2);
                check(dut.u_seq.state == dut.u_seq.S_SLEEP && !inj_en,
                      "injection off and asleep 2 cycles after a standby in the blanking");
                on_cycles = 0;
                repeat (400) begin
                    @(negedge clk_ref);
                    #1 if (out_en) on_cycles++;
                end
                check(on_cycles == 0, $sformatf("%0d output cycles after a standby in the blanking",
                                                on_cycles));
                check(stby_s && stop && div_rst && !inj_en, "asleep again");
                rd(STATUS, d);
                check(!d[0] && !d[1] && d[5], $sformatf("STATUS %h asleep again", d));
                wr(CTRL, ctrl_word(1'b1, 1'b0, 1'b0, 16));
                wait_for("outputs on after the second wake", OUT_EN, 200);
                check(locked_s && !lol_s, "lock after the second wake");
            end

            // standby after a failed calibration: asleep and acknowledged, calibrated at the wake
            FAIL_STANDBY: begin
                t0 = 400.0;
                start(16, 16);
                wait_for("cal_fail", CAL_FAIL, 200000);
                wr(CTRL, ctrl_word(1'b1, 1'b1, 1'b0, 16));
                wait_for("stby_ack after cal_fail", STBY_ACK, 200);
                cycles(10);
                check(!cfg_err_s && stop && div_rst && !inj_en && !out_en, "asleep");
                t0 = 160.0;
                wr(CTRL, ctrl_word(1'b1, 1'b0, 1'b0, 16));
                for (int i = 0; i < 10 && dut.u_seq.state != dut.u_seq.S_BAND; i++) cycles(1);
                check(dut.u_seq.state == dut.u_seq.S_BAND, "band search after the wake");
                check(!cal_fail_s, "cal_fail cleared by the new calibration");
                wait_for("lock after the wake", LOCKED, 300000);
            end

            // standby with a divider that gives no edge: STOP forced from clk_ref, released at the wake
            STOP_FORCED: begin
                lock_at(16);
                cycles(40);
                div_dead = 1'b1;
                wr(CTRL, ctrl_word(1'b1, 1'b1, 1'b0, 16));
                wait_for("stby_ack without a div_out edge", STBY_ACK, 200);
                cycles(2);
                check(stop === 1'b1 && div_rst && !inj_en && !out_en, "forced stop, asleep");
                div_dead = 1'b0;
                cycles(20);
                check(stop === 1'b1, "forced stop held in standby");
                wr(CTRL, ctrl_word(1'b1, 1'b0, 1'b0, 16));
                cycles(4);
                check(stop === 1'b0, "forced stop released at the wake");
                wait_for("outputs on after the wake", OUT_EN, 200);
            end

            default: check(1'b0, "unknown case");
        endcase
        $display("DONE case %0d errors=%0d", CASE, errors);
        $finish;
    end

    // A bad write must set cfg_err and leave the register as it was; a good one changes it.
    task automatic bad(input logic [2:0] a, input logic [31:0] d, input string what);
        logic [31:0] old_val, new_val, st;
        wr(STATUS, 32'h80);
        rd(a, old_val);
        check(!cfg_err_s, {what, ": cfg_err clear before"});
        wr(a, d);
        rd(a, new_val);
        rd(STATUS, st);
        check(st[7] && cfg_err_s, {what, ": cfg_err set"});
        // STATUS shows the new cfg_err itself
        if (a == STATUS) new_val[7] = 1'b0;
        check(new_val == old_val, $sformatf("%s: %h kept, read %h", what, old_val, new_val));
    endtask

    task automatic good(input logic [2:0] a, input logic [31:0] d, input string what);
        logic [31:0] new_val;
        wr(STATUS, 32'h80);
        wr(a, d);
        rd(a, new_val);
        check(!cfg_err_s, {what, ": accepted"});
        if (a != BAND && a != FINE) check(new_val == d, $sformatf("%s: read %h", what, new_val));
    endtask

    // The count crosses in Gray code: one bit a div_out edge, and on clk_ref it never runs
    // backwards nor steps by more than the div_out edges of a reference cycle and one.
    function automatic real min4(input real a, input real b, input real c, input real d);
        real m;
        m = a < b ? a : b;
        m = m < c ? m : c;
        return m < d ? m : d;
    endfunction

    logic [13:0] cnt_last = '0;
    logic [13:0] gray_last = '0;
    int          count_checks = 0;
    real         t_fast [4] = '{4000.0, 4000.0, 4000.0, 4000.0};   // fastest div_out period, last cycles
    real         t_fast_now = 4000.0;
    always @(posedge div_out) if (t_div < t_fast_now) t_fast_now = t_div;
    always @(posedge clk_ref) begin
        #1;
        t_fast[3] = t_fast[2];
        t_fast[2] = t_fast[1];
        t_fast[1] = t_fast[0];
        t_fast[0] = t_fast_now;
        t_fast_now = t_div;
        if (rst_n && !div_rst) begin
            check(14'(dut.count_now - cnt_last) <=
                  14'($rtoi(T_REF / min4(t_fast[0], t_fast[1], t_fast[2], t_fast[3])) + 2),
                  $sformatf("count step %0d to %0d", cnt_last, dut.count_now));
            count_checks++;
        end
        cnt_last = dut.count_now;
    end
    logic [13:0] gray_step;
    always @(posedge div_out) begin
        #1;
        gray_step = dut.u_count.gray_div ^ gray_last;
        if (rst_n && !div_rst) check(gray_step != '0 && (gray_step & (gray_step - 14'd1)) == '0,
                                     $sformatf("one Gray bit, %b to %b", gray_last, dut.u_count.gray_div));
        gray_last = dut.u_count.gray_div;
    end
    always @(posedge div_rst) begin
        #1 gray_last = '0;
    end

    initial begin
        #2s;
        $display("FAIL time-out");
        $display("DONE case %0d errors=%0d", CASE, errors + 1);
        $finish;
    end
endmodule
