`timescale 1ps / 1ps
// Replays stim.hex (one word an edge) into jw_track and writes its outputs after every falling edge.
module tb_track #(
    parameter int K          = 8,
    parameter int EDGES      = 16,
    parameter int RESET_BAND = 0,
    parameter int RESET_FINE = 0,
    parameter int RESET_TRIM = 128,
    parameter int RESET_SKIP = 0
);
    localparam int SKIP_W = $clog2(K);

    logic [127:0] stim [EDGES];

    logic clk = 1'b1;
    logic rst_n = 1'b1;
    logic bb_late, inj_on, trk_en, ofs_en, gear, load;
    logic [4:0] preset_band;
    logic [10:0] preset_fine;
    logic [7:0] preset_trim;
    logic [SKIP_W-1:0] preset_skip;
    logic [2:0] cfg_shift_acq, cfg_shift_trk, cfg_ofs_acq;
    logic [3:0] cfg_dec;
    logic [SKIP_W-1:0] cfg_skip_end;
    logic hop_en;
    logic [10:0] hop_step;

    logic [4:0] band;
    logic [10:0] fine;
    logic [7:0] trim;
    logic inj_en, fine_rail, last_late, last_s, last_i, upd, ofs_search, hopped;
    logic signed [7:0] bal_s, bal_i;

    jw_track #(
        .K          (K),
        .RESET_BAND (5'(RESET_BAND)),
        .RESET_FINE (11'(RESET_FINE)),
        .RESET_TRIM (8'(RESET_TRIM)),
        .RESET_SKIP (SKIP_W'(RESET_SKIP))
    ) dut (.*);

    // word: rst, then the inputs from bit 0 up
    integer out, i;
    initial begin
        $readmemh("stim.hex", stim);
        out = $fopen("codes.txt", "w");
        for (i = 0; i < EDGES; i = i + 1) begin
            {bb_late, inj_on, trk_en, ofs_en, gear, load} = {stim[i][0], stim[i][1], stim[i][2],
                                                           stim[i][3], stim[i][4], stim[i][5]};
            preset_band   = stim[i][10:6];
            preset_fine   = stim[i][21:11];
            preset_trim   = stim[i][29:22];
            preset_skip   = SKIP_W'(stim[i][37:30]);
            cfg_shift_acq = stim[i][40:38];
            cfg_shift_trk = stim[i][43:41];
            cfg_dec       = stim[i][47:44];
            cfg_ofs_acq   = stim[i][50:48];
            hop_en        = stim[i][51];
            hop_step      = stim[i][62:52];
            cfg_skip_end  = SKIP_W'(stim[i][71:64]);
            if (stim[i][63]) begin
                rst_n = 1'b0;
                #100 rst_n = 1'b1;
            end else begin
                rst_n = 1'b1;
                #100;
            end
            #1900 clk = 1'b0;
            #500 $fwrite(out, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", band, fine,
                         trim, inj_en, fine_rail, last_late, last_s, last_i, upd, ofs_search,
                         bal_s, bal_i, hopped);
            #1500 clk = 1'b1;
        end
        $fclose(out);
        $finish;
    end
endmodule
