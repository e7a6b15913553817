# Loop bench: "timestep too small" when the sampler fires at ff

**What was seen.** With trap at a 3 ps maximum step, the ff free-running runs of the loop deck stopped
at about 1.09 ns with "Timestep too small" (ngspice names a node of the reference driver), at band 0
and at band 8 alike: the moment jw_sampler's SCLK edge arrives and the comparator regenerates. The
same band-0 deck ran at 2.5 ps, 2 ps and 1 ps, but the band-31 deck stopped at 2.5 ps as well; neither
KLU off, nor gear, nor gmin, rshunt, a higher iteration limit (itl4) or looser tolerances made the 3 ps
run pass (copies of the bench's ff `band0` deck, run in `/tmp`). At tt and ss
the 3 ps runs went through. A 4 ps step stopped at tt too, and the kit's schematic (.cdl) cells in place
of its extracted ones stopped in the first nanosecond at tt and ff.

**Cause.** At ff, 0 C the StrongARM regenerates in a few ps, faster than trap at a 3 ps step can follow;
ngspice then fails to converge at any smaller step it tries.

**Fix.** The bench's maximum step is set by corner: 3 ps at tt and ss, 2 ps at ff (`TSTEPS` in
`benches/deck.py`; the ff run costs half as much again), the extracted kit cells stay, and the reference source drives its kit inverters
through 200 ohm. A corner with no step set fails the bench.

**Checked again with the sampler's clock tied off.** The same ff free run (band 0, fine 1024, 3.5 ns,
whole core on the current blocks) stopped at 1.0735 ns at a 3 ps step, 58 ps after the first REF edge,
and ran through at 2 ps. Removing the replica's dummy DNB load in jw_pulse (a jw_inj whose PMOS has
drain, source and bulk on one node, which gives singular-matrix warnings) did not help. With
jw_sampler's CLK gates tied to VSS (tail off, precharge on) the run went through at 3 ps. The 2 ps
step is therefore the sampler's regeneration alone; it costs the ff loop run half as much again, and
the remedy belongs in jw_sampler, not in the bench. Runs: hand decks at ff, 0 C (schematic).

**Every ff run at 4/3 ps.** The long ff runs (the phase response and the frozen run) still stopped at
2 ps and were run again at 4/3 ps, so the null's free runs and the frozen run sat on different steps
and 203 ppm apart (design note on the frequency step). Every ff run now takes 4/3 ps from the start.
The loop bench at ff then ran with no stop, 65.7 core minutes against 68.7, and its frozen run sat
35 ppm off its null against 250 before (`signoff sim signoff/jewil.toml loop --corner ff` on a
working copy of commit 5dff33e with this change, schematic). Why trap stops at ff is traced in the
design note on jw_sampler and trap's stop at ff: a larger step would buy little there.
