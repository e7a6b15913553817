# jw_ctrl timing constraints (ASAP7: ps and fF)

# clocks
create_clock -name clk_ref -period 4000 [get_ports clk_ref]

# div_out runs at fref in lock, but during the band search it can reach the fastest code over 12
# (9.9 GHz at ff, band 0), so its own paths are timed at 1200 ps.
create_clock -name div_out -period 1200 [get_ports div_out]

# STOP: the div_out flop at the pin and its OR gate must reach the injector within half an output
# period at 4 GHz (125 ps), less 5 % at the slow corner. The flop takes a branch of div_out of its own,
# so no buffer of the counter's tree sits in this path.
set_max_delay 118.75 -from [get_clocks div_out] -to [get_ports stop]

# Gray count into clk_ref: every bit must land within half the fastest div_out period, so that a
# sample never sees two codes in flight. Hold is meaningless across the two clocks.
set_max_delay 600 -from [get_clocks div_out] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks div_out] -to [get_clocks clk_ref]

# clk_ref into the div_out flops is only asynchronous clears: div_rst holds the divider in reset, so
# no div_out edge comes near its release, and stop_clr is taken in through two flops.
set_false_path -from [get_clocks clk_ref] -to [get_clocks div_out]

# reset: asserted at once, released through a synchroniser on each clk_ref edge
set_false_path -from [get_ports rst_n]

# sampler decision: latched just after the injection window on clk_ref's rising edge and taken on
# the falling edge; we budget it half of that half cycle
set_input_delay -clock clk_ref -max 1000 [get_ports bb_late]
set_input_delay -clock clk_ref -min 0 [get_ports bb_late]

# register bus, taken on the rising edge
set_input_delay -clock clk_ref -max 1000 [get_ports {bus_sel bus_we bus_addr[*] bus_wdata[*]}]
set_input_delay -clock clk_ref -min 0 [get_ports {bus_sel bus_we bus_addr[*] bus_wdata[*]}]
set_output_delay -clock clk_ref -max 1000 [get_ports {bus_rdata[*]}]
set_output_delay -clock clk_ref -min 0 [get_ports {bus_rdata[*]}]

# codes and controls leave on the falling edge and must settle 1 ns before the injection window
set_output_delay -clock clk_ref -max 1000 \
    [get_ports {band[*] fine[*] trim[*] inj_en arm div_rst n_div[*] out_en}]
set_output_delay -clock clk_ref -min 0 \
    [get_ports {band[*] fine[*] trim[*] inj_en arm div_rst n_div[*] out_en}]
