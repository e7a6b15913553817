# jw_sampler: a decision near balance reversed itself while CLK was high

**What was seen.** The blocks bench finds the sampler's own balance by bisecting the clock's time
against a stage-3-like data crossing (two ring stages loaded as ring nodes, jw_tap on each, CLK
through a jw_tap). At tt the flip moved with CLK's high time: +0.65 ps (data crossing after the
clock's 50 % point) with a 150 ps pulse, +1.0 ps with 400 ps, +1.9 ps with 1.8 ns. Within about 2 ps
of balance Q changed 1.6-1.8 ns after the clock edge. The waveforms showed the comparator parked
half-way, OL at 0.28 V and OR at 0.65 V, for over a nanosecond.

**Cause.** The data keep moving through the decision. The side that wins first pulls its output
down only through its own input device, and that device turns off once the data have crossed, so
its output stops at 0.28 V. The losing side's input is now fully on, and it slowly pulls the other
output down through its latch NMOS, whose gate sits at 0.28 V. The decision then reverses late in
the CLK-high half, which in the core is when the logic takes bb_late (clk_ref's falling edge).

**Fix.** A 1-fin cross-coupled NMOS pair from OL and OR straight to the tail (Ntl, Ntr), so the latch
finishes whatever the inputs do. Decisions now settle about 25 ps after the clock. Same deck at tt:
the flip is at -1.26 ps with the previous decision late and -1.14 ps with it early, for both a
400 ps and a 1.8 ns high time (schematic). The balance moved, which the detector budget has to
take up (design note on SCLK as a copy of the boundary).
