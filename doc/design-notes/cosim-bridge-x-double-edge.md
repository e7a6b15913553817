# d_cosim: every vote counted twice (adc_bridge x on the clock edge)

**What failed.** The first 20 ns run of the bridge deck (tt; clk_ref 250 MHz and a held
bb_late = 1, both through kit inverters; `rtl/jw_track.sv` in `benches/tb/jw_loop_top.sv` under
d_cosim on Icarus) moved the fine code by 2 LSB a reference cycle in the acquisition gear
(1024 -> 1022 -> 1020 ...) and printed every JWTRACE line twice at the same time.

**Cause.** adc_bridge gives `x` while its input lies between in_low and in_high (0.3 and 0.7 of
vdd). A debug copy of the top that printed each change of `dig_in_n` showed the clock bit going
1 -> x -> 0 within 1 ps. In Verilog both 1 -> x and x -> 0 are falling edges, so the filter
voted twice on one edge.

**Fix.** The top holds the last known level of each input while the bridge says `x`; the bridge
then acts as a Schmitt trigger (rising at 0.7 vdd, falling at 0.3 vdd). The 100 ns run after the fix
(a scratch folder, not kept) took one vote a cycle: all 24 cycles matched the RTL trace on the analog
nodes. `tests/unit/test_cosim.py::test_x_from_the_bridge_is_one_edge` drives an `x` on every
falling clock edge in Icarus and fails without the hold (checked on a copy with the hold removed).
