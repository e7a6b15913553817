`timescale 1ps / 1ps
// Reset of jw_ctrl with every input held at LEVEL: no output unknown or floating, the core safe
// (outputs and injection off, no arm, divider in reset) in reset and after it, and the release
// taken through two flops on each clk_ref edge.
module tb_reset;
    parameter bit LEVEL = 1'b0;

    logic        clk_ref = 1'b0;
    logic        rst_n;                // unknown at power-up until the reset is driven
    logic        div_out = LEVEL;
    logic        bb_late = LEVEL;
    logic        bus_sel = LEVEL;
    logic        bus_we  = LEVEL;
    logic [2:0]  bus_addr = {3{LEVEL}};
    logic [31:0] bus_wdata = {32{LEVEL}};
    logic [31:0] bus_rdata;
    logic [4:0]  band;
    logic [10:0] fine;
    logic [7:0]  trim;
    logic        inj_en, stop, arm, div_rst, out_en;
    logic [4:0]  n_div;

    jw_ctrl dut (.*);

    always #2000 clk_ref = ~clk_ref;

    int bad = 0;
    task automatic look(input string when);
        if (^{bus_rdata, band, fine, trim, inj_en, stop, arm, div_rst, out_en, n_div} === 1'bx) begin
            bad++;
            $display("FAIL unknown output %s at %0t: rdata %b band %b fine %b trim %b inj %b stop %b arm %b div_rst %b out_en %b n_div %b",
                     when, $time, bus_rdata, band, fine, trim, inj_en, stop, arm, div_rst, out_en,
                     n_div);
        end
        if (out_en !== 1'b0 || inj_en !== 1'b0 || arm !== 1'b0 || div_rst !== 1'b1) begin
            bad++;
            $display("FAIL unsafe output %s at %0t: out_en %b inj %b arm %b div_rst %b", when, $time,
                     out_en, inj_en, arm, div_rst);
        end
    endtask

    task automatic release_seen(input logic got, input logic want, input string what);
        if (got !== want) begin
            bad++;
            $display("FAIL reset %s at %0t: %b, expected %b", what, $time, got, want);
        end
    endtask

    initial begin
        #100 rst_n = 1'b0;
        #1 look("at reset");
        repeat (4) begin
            @(posedge clk_ref) #1 look("in reset");
            @(negedge clk_ref) #1 look("in reset");
        end
        rst_n = 1'b1;

        // release through two flops on each clk_ref edge
        @(posedge clk_ref) #1 look("after reset");
        release_seen(dut.u_seq.rst_n, 1'b0, "rising-edge logic after one rising edge");
        @(negedge clk_ref) #1 look("after reset");
        release_seen(dut.u_track.rst_n, 1'b0, "falling-edge logic after one falling edge");
        @(posedge clk_ref) #1 look("after reset");
        release_seen(dut.u_seq.rst_n, 1'b1, "rising-edge logic after two rising edges");
        @(negedge clk_ref) #1 look("after reset");
        release_seen(dut.u_track.rst_n, 1'b1, "falling-edge logic after two falling edges");

        repeat (200) begin
            @(posedge clk_ref) #1 look("after reset");
            @(negedge clk_ref) #1 look("after reset");
        end
        $display("DONE reset level %0d errors=%0d", LEVEL, bad);
        $finish;
    end
endmodule
