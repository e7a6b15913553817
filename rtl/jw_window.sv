// jw_window: div_out cycles in a window of len reference cycles, windows back to back while run is
// high. Each window's end sample is the next one's start, so the counts of consecutive windows add
// up to the exact count over their span. A window keeps the length it started with and hands it out
// with its count, so a new len only applies from the next window.

module jw_window #(
    parameter int CNT_W = 14,
    parameter int WIN_W = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,
    input  logic [WIN_W-1:0] len,        // at least 2
    input  logic [CNT_W-1:0] count_now,
    output logic             done,       // one cycle, count valid
    output logic [CNT_W-1:0] count,
    output logic [WIN_W-1:0] count_len   // the length that window ran with
);

    logic             running;
    logic [WIN_W-1:0] left;
    logic [WIN_W-1:0] len_now;
    logic [CNT_W-1:0] base;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            left      <= '0;
            len_now   <= '0;
            base      <= '0;
            done      <= 1'b0;
            count     <= '0;
            count_len <= '0;
        end else begin
            done <= 1'b0;
            if (!run) begin
                running <= 1'b0;
            end else if (!running) begin
                running <= 1'b1;
                base    <= count_now;
                left    <= len - WIN_W'(1);
                len_now <= len;
            end else if (left == '0) begin
                count     <= count_now - base;
                count_len <= len_now;
                base      <= count_now;
                left      <= len - WIN_W'(1);
                len_now   <= len;
                done      <= 1'b1;
            end else begin
                left <= left - WIN_W'(1);
            end
        end
    end

endmodule
