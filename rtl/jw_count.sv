// jw_count: div_out cycles counted in div_out's own domain in Gray code, carried to clk_ref through
// two flops and turned back into binary there. Only one bit changes a div_out cycle, so a sample
// taken during a change is off by at most one count and never garbled.

module jw_count #(
    parameter int CNT_W = 14
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             div_out,
    input  logic             div_rst,     // the divider's reset, held with it
    output logic [CNT_W-1:0] count_now    // clk_ref domain, binary
);

    // div_out domain
    logic [CNT_W-1:0] bin_div;
    logic [CNT_W-1:0] gray_div;
    logic [CNT_W-1:0] bin_next;
    assign bin_next = bin_div + CNT_W'(1);

    always_ff @(posedge div_out or posedge div_rst) begin
        if (div_rst) begin
            bin_div  <= '0;
            gray_div <= '0;
        end else begin
            bin_div  <= bin_next;
            gray_div <= bin_next ^ (bin_next >> 1);
        end
    end

    // two flops on clk_ref
    logic [CNT_W-1:0] gray_meta;
    logic [CNT_W-1:0] gray_ref;
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_ref  <= '0;
        end else begin
            gray_meta <= gray_div;
            gray_ref  <= gray_meta;
        end
    end

    // Gray to binary
    function automatic logic [CNT_W-1:0] to_binary(input logic [CNT_W-1:0] gray);
        logic [CNT_W-1:0] bin;
        bin[CNT_W-1] = gray[CNT_W-1];
        for (int i = CNT_W - 2; i >= 0; i--) bin[i] = bin[i+1] ^ gray[i];
        return bin;
    endfunction
    assign count_now = to_binary(gray_ref);

endmodule
