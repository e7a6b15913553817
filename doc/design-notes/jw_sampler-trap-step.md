# jw_sampler and trap's stop at ff

**What was seen.** At ff (0 C, 0.735 V) hand copies of the loop bench's decks stop with trap's
"timestep too small" at a 3 ps maximum step, and some of them at 2.5 ps. At 2.5 ps the stops come
where jw_sampler decides. The free run (band 19, fine 1193, 12.5 ns) stopped at 0.376 ns and the
phase-response deck at 1.134 ns, and with the sampler's clock gates tied to VSS the free run went
through. At each stop one of two things was happening. Either the sampler had just decided and its
inputs swapped while CLK was still high, or CLK rose while the inputs swapped. Before the stop trap
rang from step to step on AP and AN (up to 40 mV beyond the rails), on TAIL, on the winning X node
and on SCLK.

At 3 ps the decks stop before the sampler ever decides, and at the same time with the sampler
removed: the free run at 0.30 ns, the phase-response deck at 0.20 ns and the sampler decks at
0.40 ns. The nodes that jump at these stops are outputs of inverters that drive nothing but their
wire load. These are jw_pulse's dummy loads (YD0, YD2, YD2B and ZLSP to ZL2N) and the testbench's
buffer and detector loads (BL_*, nx_* and DV). With 1 fF on those nodes in hand copies, the stops
move on to the sampler.

**Cause.** After a decision the losing X node floats near VDD, because its input device and its latch
NMOS are both off. When its input rises, the node is dumped into TAIL, which the tail device holds
at VSS. X, TAIL, AP and AN carry only a wire load and their junctions, a few tenths of a fF, and the
devices on them settle them in a fraction of a ps. Trap does not damp such nodes at a 3 ps step.
Once a dump or a clock edge lands in that ringing, ngspice finds no step small enough to go on. The
node it names (refsrc or a node of the reference driver's kit cell) only takes the blame. The
load-only inverter outputs elsewhere are the same kind of node.

**Not fixed.** Extra capacitance in the sampler moves the stops but does not remove them. The best
candidate puts 0.35 fF (times cscale) on XP and XN, on AP and AN and on BP and BN. The X load delays
the decision and the A and B loads delay the data by as much, so the balance stays within 0.2 ps.
With it the ff decks as the bench has them ran at 2.5 ps: five free runs (two of which had stopped
with the old sampler) and the first 20 ns of the phase response. The whole phase response stopped at
23.0 ns, where the testbench's DV load jumped. With the other load-only nodes at 1 fF, the 3 ps free
run went through. The 3 ps phase response, though, still stopped at 9.1 ns or 45 ns depending on
which of those nodes carried the extra load. These stops come where SCLK rises together with UP and
with a data swap at the sampler. With the sampler's clock tied low that deck ran through 46 ns. A
candidate with smaller loads (0.25, 0.35 and 0.15 fF) kept the balance better but stopped the band-0
free run at 2.5 ps at the first clock edge, where the old sampler ran through. The stops follow the
exact timing of coinciding edges, so one passing run shows little. Note also that the step buys
little at ff. The band-19 free run took 127 s of CPU time at 2 ps, 125 s at 2.5 ps and 116 s at 3 ps
(candidate, other loads at 1 fF), against 89 s at tt and 3 ps, because trap works harder at every ff
step. Every ff run stays at 4/3 ps (design note on the loop bench's time step) and the sampler is
unchanged.

| Sampler deck, blocks bench form | tt before | tt candidate | ff before | ff candidate |
|---------------------------------|-----------|--------------|-----------|--------------|
| own balance, ps | -1.139 | -1.248 | -1.181 | -1.367 |
| CLK to Q, 15 ps from balance, Q falling / rising, ps | 18.6 / 26.2 | 22.2 / 29.8 | 14.7 / 20.8 | 16.9 / 22.9 |
| CLK to Q, slowest decision of the bisection, ps | 31.6 | 39.5 | 24.4 | 28.4 |

Loads tried one at a time at tt: X alone moved the balance by +0.8 ps (0.15 fF) and +2.2 ps
(0.3 fF), and at 1 fF the comparator lost its first decision. 1 fF on TAIL moved it by +2.8 ps.
Neither loads on QM and QBM nor a precharge device on TAIL kept the ff runs going.

Runs (hand decks from the loop bench's ff folder, schematic, one thread, candidate with 0.35 fF):

| Deck at ff | Step | Before | Candidate |
|------------|------|--------|-----------|
| free run, band 19, fine 1193, 12.5 ns | 2.5 ps | stop at 0.376 ns | through, 125 s CPU |
| free run, band 19, fine 511, 12.5 ns | 2.5 ps | stop at 8.33 ns | through, 103 s CPU |
| free runs, band 0 and band 31 (3.5 ns), band 20 (12.5 ns) | 2.5 ps | through | through |
| phase response, 92 ns | 2.5 ps | stop at 1.134 ns | stop at 23.0 ns |
| phase response, first 20 ns | 2.5 ps | stop at 1.134 ns | through, 93 s CPU |
| free run, band 19, pulse loads at 1 fF | 3 ps | stop at 0.376 ns | through, 116 s CPU |
| phase response, pulse and testbench loads at 1 fF | 3 ps | stop at 1.137 ns | through 20 ns, stop at 45.0 ns |
| the same, DV at 1 fF too | 3 ps | | stop at 9.1 ns |
| free run, band 19, as the bench has it | 3 ps | stop at 0.304 ns | stop at 0.304 ns |
| free run, band 19, as the bench has it | 2 ps | through, 121 s CPU | through, 127 s CPU |
