// jw_regs: the register block on a small synchronous bus (write on the rising edge with sel and we,
// read data combinational from addr). Every write is checked field by field, reserved bits
// included; a bad write changes nothing but sets the sticky cfg_err. n_div may change only while
// the core is disabled or asleep, and a change made asleep is flagged to the sequencer.

module jw_regs #(
    parameter int BAND_W  = 5,
    parameter int FINE_W  = 11,
    parameter int CNT_W   = 14,
    parameter int N_W     = 5,
    parameter int SH_W    = 3,
    parameter int LW_W    = 10,
    parameter int BLANK_W = 8,
    parameter int ACQS_W  = 8,
    parameter int ACQ_W   = 3,
    parameter int KF_W    = 5,
    parameter int FRAC_W  = 6,     // largest gain shift
    parameter int K_MAX   = 16,    // largest skip period
    parameter int N_MIN   = 12,
    parameter int N_MAX   = 16
) (
    input  logic               clk,
    input  logic               rst_n,

    // bus
    input  logic               sel,
    input  logic               we,
    input  logic [2:0]         addr,
    input  logic [31:0]        wdata,
    output logic [31:0]        rdata,

    // CTRL
    output logic               enable,
    output logic               standby,
    output logic               auto_recal,
    output logic [N_W-1:0]     n_div,
    output logic               ndiv_new,      // one cycle: n_div changed while asleep

    // CFG0, CFG1
    output logic [SH_W-1:0]    shift_trk,
    output logic [SH_W-1:0]    shift_acq,
    output logic [KF_W-1:0]    m,             // decimation, 1..16
    output logic [KF_W-1:0]    k,             // skip period
    output logic [ACQS_W-1:0]  acq_s,         // class S decisions in the acquisition gear
    output logic [LW_W-1:0]    w,             // lock window, reference cycles
    output logic [BLANK_W-1:0] blank,         // wake blanking, reference cycles
    output logic [ACQ_W-1:0]   ofs_acq,       // offset loop's binary-search periods

    // BAND, FINE
    input  logic [BAND_W-1:0]  band,
    input  logic [FINE_W-1:0]  fine,
    input  logic               preset_ok,
    output logic               band_wr,
    output logic               fine_wr,
    output logic [BAND_W-1:0]  band_val,
    output logic [FINE_W-1:0]  fine_val,

    // STATUS, COUNT
    input  logic               locked,
    input  logic               clk_valid,
    input  logic               cal_done,
    input  logic               cal_fail,
    input  logic               lol_event,
    input  logic               stby_ack,
    input  logic               fine_rail,
    input  logic [CNT_W-1:0]   count,
    output logic               lol,
    output logic               cfg_err
);

    localparam logic [2:0] A_CTRL = 3'd0, A_CFG0 = 3'd1, A_CFG1 = 3'd2, A_BAND = 3'd3,
                           A_FINE = 3'd4, A_STATUS = 3'd5, A_COUNT = 3'd6;

    // write fields
    logic               w_enable, w_standby, w_auto;
    logic [N_W-1:0]     w_ndiv;
    logic [SH_W-1:0]    w_shift_trk, w_shift_acq;
    logic [KF_W-1:0]    w_m, w_k;
    logic [ACQS_W-1:0]  w_acq_s;
    logic [LW_W-1:0]    w_w;
    logic [BLANK_W-1:0] w_blank;
    logic [ACQ_W-1:0]   w_ofs_acq;
    assign w_enable    = wdata[0];
    assign w_standby   = wdata[1];
    assign w_auto      = wdata[2];
    assign w_ndiv      = wdata[8 +: N_W];
    assign w_shift_trk = wdata[0 +: SH_W];
    assign w_shift_acq = wdata[4 +: SH_W];
    assign w_m         = wdata[8 +: KF_W];
    assign w_k         = wdata[16 +: KF_W];
    assign w_acq_s     = wdata[24 +: ACQS_W];
    assign w_w         = wdata[0 +: LW_W];
    assign w_blank     = wdata[12 +: BLANK_W];
    assign w_ofs_acq   = wdata[24 +: ACQ_W];

    // reserved bits of each register
    localparam logic [31:0] M_CTRL   = 32'h7 | (((32'd1 << N_W) - 1) << 8);
    localparam logic [31:0] M_CFG0   = ((32'd1 << SH_W) - 1) | (((32'd1 << SH_W) - 1) << 4)
                                     | (((32'd1 << KF_W) - 1) << 8) | (((32'd1 << KF_W) - 1) << 16)
                                     | (((32'd1 << ACQS_W) - 1) << 24);
    localparam logic [31:0] M_CFG1   = ((32'd1 << LW_W) - 1) | (((32'd1 << BLANK_W) - 1) << 12)
                                     | (((32'd1 << ACQ_W) - 1) << 24);
    localparam logic [31:0] M_BAND   = (32'd1 << BAND_W) - 1;
    localparam logic [31:0] M_FINE   = (32'd1 << FINE_W) - 1;
    localparam logic [31:0] M_STATUS = 32'h90;

    // lock window at least 4 N, blanking at least K
    function automatic logic w_fits(input logic [LW_W-1:0] win, input logic [N_W-1:0] n);
        return 32'(win) >= 4 * 32'(n);
    endfunction

    logic ok;
    always_comb begin
        ok = 1'b0;
        case (addr)
            A_CTRL: ok = (wdata & ~M_CTRL) == '0
                         && 32'(w_ndiv) >= N_MIN && 32'(w_ndiv) <= N_MAX
                         && (w_ndiv == n_div || !enable || (standby && stby_ack))
                         && w_fits(w, w_ndiv);
            A_CFG0: ok = (wdata & ~M_CFG0) == '0
                         && 32'(w_shift_trk) <= FRAC_W && 32'(w_shift_acq) <= FRAC_W
                         && w_m >= KF_W'(1) && 32'(w_m) <= 16
                         && w_k >= KF_W'(3) && 32'(w_k) <= K_MAX
                         && 32'(blank) >= 32'(w_k)
                         && w_acq_s != '0;
            A_CFG1: ok = (wdata & ~M_CFG1) == '0
                         && w_fits(w_w, n_div)
                         && 32'(w_blank) >= 32'(k);
            A_BAND: ok = (wdata & ~M_BAND) == '0 && preset_ok;
            A_FINE: ok = (wdata & ~M_FINE) == '0 && preset_ok;
            A_STATUS: ok = (wdata & ~M_STATUS) == '0;
            default: ok = 1'b0;
        endcase
    end

    logic wr;
    assign wr = sel && we;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable     <= 1'b0;
            standby    <= 1'b0;
            auto_recal <= 1'b0;
            n_div      <= N_W'(16);
            ndiv_new   <= 1'b0;
            shift_trk  <= SH_W'(4);
            shift_acq  <= '0;
            m          <= KF_W'(1);
            k          <= KF_W'(8);
            acq_s      <= ACQS_W'(16);
            w          <= LW_W'(64);
            blank      <= BLANK_W'(16);
            ofs_acq    <= ACQ_W'(7);
            band_wr    <= 1'b0;
            fine_wr    <= 1'b0;
            band_val   <= '0;
            fine_val   <= '0;
            lol        <= 1'b0;
            cfg_err    <= 1'b0;
        end else begin
            ndiv_new <= 1'b0;
            band_wr  <= 1'b0;
            fine_wr  <= 1'b0;
            if (lol_event) lol <= 1'b1;

            if (wr && !ok) begin
                cfg_err <= 1'b1;
            end else if (wr) begin
                case (addr)
                    A_CTRL: begin
                        enable     <= w_enable;
                        standby    <= w_standby;
                        auto_recal <= w_auto;
                        n_div      <= w_ndiv;
                        ndiv_new   <= enable && w_ndiv != n_div;
                    end
                    A_CFG0: begin
                        shift_trk <= w_shift_trk;
                        shift_acq <= w_shift_acq;
                        m         <= w_m;
                        k         <= w_k;
                        acq_s     <= w_acq_s;
                    end
                    A_CFG1: begin
                        w       <= w_w;
                        blank   <= w_blank;
                        ofs_acq <= w_ofs_acq;
                    end
                    A_BAND: begin
                        band_wr  <= 1'b1;
                        band_val <= wdata[BAND_W-1:0];
                    end
                    A_FINE: begin
                        fine_wr  <= 1'b1;
                        fine_val <= wdata[FINE_W-1:0];
                    end
                    A_STATUS: begin
                        // write one to clear; a clear loses to a new event on the same edge
                        if (wdata[4] && !lol_event) lol <= 1'b0;
                        if (wdata[7]) cfg_err <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // read
    always_comb begin
        rdata = '0;
        case (addr)
            A_CTRL:   rdata = (32'(n_div) << 8) | {29'd0, auto_recal, standby, enable};
            A_CFG0:   rdata = (32'(acq_s) << 24) | (32'(k) << 16) | (32'(m) << 8)
                            | (32'(shift_acq) << 4) | 32'(shift_trk);
            A_CFG1:   rdata = (32'(ofs_acq) << 24) | (32'(blank) << 12) | 32'(w);
            A_BAND:   rdata = 32'(band);
            A_FINE:   rdata = 32'(fine);
            A_STATUS: rdata = {24'd0, cfg_err, fine_rail, stby_ack, lol, cal_fail, cal_done,
                               clk_valid, locked};
            A_COUNT:  rdata = 32'(count);
            default:  rdata = '0;
        endcase
    end

endmodule
