# ff step: keepers in jw_sampler and dummy loads with no output node

Two kinds of node rang under trap at ff and stopped it with "timestep too small": the sampler's
losing X node and the outputs of dummy inverters that drive only their wire load. Both are gone, as
listed below. That was not enough for ff to run at the 3 ps step of tt and ss: in the blocks bench
at ff, 8 runs still stopped at 3 ps, and every one of them went through at 2 ps. The stops that
remain come at a sampler decision, as SCLK rises, and not on the tap or phase-buffer nodes that
ring (last section). ff runs at 2 ps, not 4/3 ps (bench figures below).

| Node | Before | Now |
|------|--------|-----|
| jw_sampler, losing X node after a decision | floats near VDD with its input device and latch NMOS off | held at VDD by a 1-fin PMOS keeper gated by the other side's output (Nkxp by OR, Nkxn by OL) |
| jw_sampler, QBD | output of a 3+3-fin dummy inverter, wire load only | gone: the dummy's drains sit on its rails, so only its gates load QB |
| jw_pulse, ZLSP..ZL2N | outputs of 8+8-fin dummy inverters, wire load only | gone: gates of 9+9 fins, drains on the rails |
| jw_pulse, YD0, YD2, YD2B | outputs of 6+6-fin dummy inverters, wire load only | gone: gates of 7+7 fins, drains on the rails |
| blocks bench, BL_* (phase-buffer loads) | 8+8-fin dummy inverters | gates of 9+9 fins, drains on the rails |
| blocks bench, DV (tap load in the detector deck) | 12+12-fin dummy inverter | gates of 14+14 fins, drains on the rails |

The keeper turns on only once the other side's output has fallen, so it plays no part until the
comparator has decided, and then it helps the regeneration on both sides alike. While CLK stays
high it holds the losing X node at VDD against that side's input device when its input rises, a
short static current of one PMOS fin to TAIL. Before, that node was dumped into TAIL in a fraction
of a ps.

A dummy inverter's input takes more charge than its gates alone, because its output swings against
the gate-drain capacitance. We measured the charge drawn by a full input swing of 20 ps at tt and ff
on a hand deck (kit SLVT devices, schematic). A 6+6-fin inverter drew 0.521 and 0.645 fC, its gates
alone with the drains on the rails 0.426 and 0.539 fC, and to the input's 50 % point the two drew
0.227 against 0.211 fC and 0.271 against 0.254 fC. The inverter thus takes 7-8 % more charge to
mid-swing and 20-22 % more to full swing, and 7 fins for 6 (9 for 8, 14 for 12) sits within 8 %
of the inverter at both points. At twice the length (the bench's nx_* loads, 16+20 fins, ff) the
two drew the same charge to mid-swing, so those stay inverters. The sampler's QBD dummy stays at
3 fins, since it only balances the latch's two edges and not the decision.

## Why trap stopped

Trap rings on a node whose time constant is far below the step. At 3 ps a dummy inverter's output
with 0.15 fF and 8 fins settles a hundred times faster than the step, and its value swings from
step to step by tens of mV. Once such a run cuts its step (at any edge), the divided differences
behind the truncation error take in the ringing points and ask for an ever smaller step, down to
ngspice's minimum. The node ngspice names at the stop (refsrc, or a node of the kit inverter on
REF or on a data source) only takes the blame. We listed the nodes that swing in sign from step to
step over the last eight points before each stop (an ASCII raw file of every node).

## What was tried

Every run below is a copy of the blocks bench's ff decks from the CI run of commit 6470a64 (band 19,
fine 1196, sampler decks at prior 0 and 1, step 5), on the schematic, at 3 ps unless named, one
thread. The band-19 free run is stopped at 3 ns where the table says so.

| Change | band-19 free run | sampler deck |
|--------|------------------|--------------|
| none | stop at 0.304 ns (fo4, zlsp, zlsn, xdiv.wb ring) | stop at 0.398 ns (BL_* ring) |
| trap with xmu=0.3 | stop at 0.247 ns | stop at 0.496 ns |
| gear, order 2 | stop at 0.328 ns | through |
| every node 0.1 fF more (cshunt, a diagnostic) | stop at 0.328 ns | stop at 1.373 ns |
| every node 1 fF more (cshunt, a diagnostic) | through 3 ns, 27 s CPU | through |
| 1 fF on the FO4 and logic-input outputs (diagnostic) | stop at 0.376 ns | |
| 1 fF on jw_pulse's dummy outputs (diagnostic) | stop at 0.376 ns | |
| both, 1 fF | stop at 0.376 ns, AP and AN swap in the sampler, QBD rings | |
| both, 1 fF, with the X keepers | through 3 ns | |
| keepers, QBD and jw_pulse dummies as gates only, no extra capacitance | through 3 ns, 28 s CPU | stop at 0.398 ns |
| the same, whole run (12.5 ns) | through, 114 s CPU | |
| the same, band 0 and band 31 (3.5 ns) | through, 40 s and 30 s CPU | |
| the same, and the bench's BL_*, nx_* and DV as gates only | | through (prior 0 and 1) |

Extra capacitance alone needs about 1 fF on every node, which would change the ring and the
pulse timing. The earlier attempt (design note on jw_sampler and trap's stop at ff) loaded the X,
A and B nodes and moved the stops without removing them. The kit inverters that load the phases
(FO4) and the logic's inputs still drive only their own parasitics, and the runs went through
with them.

## Effect on the sampler

The sampler's own balance, from the blocks bench's sampler runs (bisection of the clock at prior 0
and 1, the bench's sampler_offset on hand-made corners with band 19, fine 1196 at ff and band 6,
fine 1098 at tt):

| Sampler | tt, 3 ps | ff, 4/3 ps | ff, 3 ps |
|---------|----------|------------|----------|
| before | -1.139 ps | -1.111 ps | stops |
| with keepers and gate-only dummies | -1.024 ps | -0.991 ps | -1.245 ps |

The circuit moves the balance by +0.12 ps at both corners, and the hysteresis stays under
0.001 ps. The step itself moves the ff figure by -0.25 ps. The before figures equal the CI run's
sampler_own_offset_ps at tt and ff.

## Blocks bench at ff

`signoff sim signoff/jewil.toml blocks --corner ff`, two workers, schematic, on this machine with
other runs beside it, against the CI run of commit 6470a64 (4/3 ps, old circuit):

| Figure | CI, 4/3 ps | 3 ps, retries at 2 ps | 2 ps | 2 ps, later |
|--------|------------|-----------------------|------|-------------|
| core_minutes | 76.06 | 78.24 | 44.11 | 67.26 |
| core_minutes_null | 28.77 | 17.45 | 14.43 | 20.05 |
| core_minutes_prc | 16.05 | 11.44 | 8.90 | 15.10 |
| core_minutes_sampler | 1.03 | 0.50 | 0.73 | 1.02 |
| core_minutes_trim | 0.92 | 0.92 | 0.95 | 1.51 |
| core_minutes_residual | 23.65 | 43.67 | 14.92 | 22.93 |
| core_minutes_other | 5.64 | 4.25 | 4.19 | 6.65 |
| runs_retried | 0 | 8 | 0 | 0 |
| fine_null | 1196 | 1194 | 1193 | 1019 |
| sampler_own_offset_ps | -1.111 | -1.245 | -1.073 | -1.098 |
| sampler_hysteresis_ps | 0.0003 | 0.0004 | 0.024 | 0.076 |
| sampler_balance_ps | 19.21 | 19.16 | 19.33 | 19.32 |
| detector_delta_ps | 3.060 | 3.187 | 3.224 | 3.210 |
| trim_margin_ps | 5.656 | 5.529 | 5.491 | 5.505 |
| residual_ps | 0.124 | 0.146 | 0.146 | 0.134 |
| beta | 0.9039 | 0.9064 | 0.9054 | 0.9057 |
| relock_ns | 60 | 52 | 60 | 60 |

At 3 ps the band-0, band-31 and three band-19 null runs, the phase response, the residual run and
the wake run stopped and ran again at 2 ps. Because null runs were retried, the residual run and
its null were made again on a deck of their own at 2 ps, which is why the residual group doubled.
A hand copy of the bench's band-0 deck stopped at 0.304 ns at 3 ps, with the tap outputs TN2 and
TP2 and nodes of a phase buffer (INBP) ringing. Note that TN2 and TP2 drive nothing: of the eight
taps only TP0 (the divider), TP3 and TN3 (the sampler) have a load beyond their wire. The same
deck with the jw_pulse dummies at 8 and 6 fins (an earlier candidate) ran through, so whether a run
stops at 3 ps follows the exact timing of its edges, and one run that passes shows little.

With every ff run at 2 ps from the start the bench ran with no retry, at 44.1 core minutes against
76.1, and the residual run and its null share the 2 ps step (residual_tstep_ps and null_tstep_ps
both 2). This is still above the 10 core minutes a corner the blocks bench is budgeted, and relock
stays at 60 ns against 40. The loop and tuning benches take the same 2 ps at ff and were not run here.

The last column is the same bench on the design as it now stands, after the null search was
reworked and the whole-bench retry came in, at 2 ps with two workers on a machine shared with other
runs (40 minutes of wall time). Its ff rows hold against the CI run of commit 5080847: relock
60 ns, track_bw_mhz 0.881 against 0.89, beta 0.906, trim_range_ps 17.72 and residual_ps 0.134
against its budget of 0.284. Both 2 ps columns share the step, so the fine null's move from 1193
to 1019 comes from the design's changes between the two runs.

## Where the 3 ps runs stop

We ran the blocks bench at ff with every step at 3 ps twice and stopped each where the bench ended
its first pass to start again at two thirds of the step. As the design stands, the null run at band
19, fine 1019 stopped at 4.3275 ns, after the band-0, band-31 and three band-19 runs had gone
through. With a route load of 0.3 fF (times wire and cscale) on every jw_tap output, the null runs
went through and the residual run stopped at 10.861 ns. Both stops fall 127 to 131 ps after a REF
rising edge, with SCLK halfway up and the comparator about to decide, which is where the design
notes on jw_sampler and trap's stop and on the loop bench's time step found them. Each stop prints
exactly six "singular matrix" warnings, one for every cut step, on a node that changes from deck to
deck (a ring node, a replica node, the internal node of a gate-only dummy).

We then ran hand copies of the two decks, on the schematic, one thread, up to just past the stop.
Most of the load changes, near the sampler or far from it, let the band-19 deck through. The ring's
crossing at 4276.944 ps stayed the same to the fs in those runs, so they changed only the exact
timing about this one decision, and a run that goes through shows only that the stop was missed.

| Change, band 19, fine 1019 deck, to 4.4 ns | Result |
|---------------------------------------------|--------|
| none | stop at 4.3275 ns |
| FO4 outputs each into a 3+3-fin gate load | stop at 4.3275 ns |
| iteration limit itl4 = 50 or 4 | stop at 4.3275 ns |
| Sparse in place of KLU | stop at 4.3275 ns |
| rshunt = 1e12 | stop at 4.3275 ns |
| 1 fF on every FO4 output (diagnostic) | through |
| 0.12 fF on the five unused tap outputs (diagnostic) | through |
| 0.15 fF on TAIL, on XP and XN, or on all of TAIL, XP, XN, OL and OR (diagnostic) | through |
| 0.3 fF on SCLK (diagnostic, SCLK 0.7 ps later) | through |
| route load on every tap output | through |

| Change, residual deck with the tap route load, to 10.9 ns | Result |
|------------------------------------------------------------|--------|
| none | stop at 10.861 ns |
| 0.3 fF (times wire and cscale) more on OL and OR | stop at 10.861 ns |
| Sparse in place of KLU | through |

The route load does take the ringing off the taps. Counting the steps over 0 to 4.32 ns of the
band-19 deck where a node's change exceeds 2 mV and reverses its sign, the tap outputs had 240 such
steps without it and 32 with it, while the sampler's A and B nodes kept about 400 and 370 and AN
still swung 480 mV from one step to the next. It also costs timing at tt. On a hand copy of the
free-running core at tt (band 6, fine 1098, 3 ps, 12.5 ns, schematic), the tap delay from RP3
falling to TP3 rising went from 5.41 to 7.13 ps, REF to SCLK from 122.77 to 125.51 ps, and the
ring's period from 254.681 to 254.624 ps (-223 ppm, about 2 fine LSB). With no stop removed, the
route load was not kept and the taps are as before.

The remaining stops thus belong to the sampler's regeneration at ff, and the remedy belongs in
jw_sampler, not in loads on the taps or the phase buffers. ff stays at 2 ps.
