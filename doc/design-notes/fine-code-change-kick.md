# Fine code change: the phase kick and the mid nodes' start

A change of the fine code kicked the ring's phase in the loop bench's transistor runs. In the CI run of
commit 5080847 the ff check run stepped fine 1024 -> 1023 (band 19, 0 C) and one ring period came out
about 3 ps short (249.95, 246.03, 250.97 ps). The frozen runs' +4 LSB steps kicked -1.0 ps at ss
(348 -> 352, band 0), -0.35 ps at tt and -0.2 ps at ff. The ss kick is most of the loop bench's
frequency-step error at ss (26.5 % against 20 %).

Most of this kick comes from the way the decks start the banks, not from the banks themselves. The
decks started every switched-off fine bit's mid node at its bank node's first level. That is where a
long standby leaves it, but not where the running ring keeps it, and under the four nodes that start
low the wrong level holds for microseconds. The banks then differ around the ring, and a bit that
turns on pulls unequal charge from the eight nodes. Started at their running levels, the same
changes kick the ring by 0.1 ps at ss, 0.04 ps at tt and 0.2-0.3 ps at ff (1024 -> 1023). The one
change that still kicks is F10 turning on at ff (1023 -> 1024, -0.9 ps).

## The hand deck

The deck is the tuning bench's ring deck: the ring with jw_bias, its banks and taps, codes from kit
tie cells, no injection. The bits that change are driven by INVx2 kit inverters from sources that step
in 20 ps, all at one time. Corners and temperatures are those of the loop bench (ss 0.665 V 100 C,
tt 0.70 V 25 C, ff 0.735 V 0 C), trap with a 1 ps maximum step, 9.5 ns in all.

The change comes at 5 ns plus j/8 of a ring period (j = 0..7), since its effect depends on where in
the cycle it lands. Every run has a companion that holds the old code throughout, identical up to the
change. The kick is read from stage 0's falls (at half of VDDR): the difference, fall by fall, between
the two runs, fitted with a line from 1 ns after the change to the end and read at the change. This is
the phase that the change added beyond the new period's drift. The companion takes out the free run's
start-up drift (at ss the periods still shorten by 0.08 ps over 2 ns around the change), which a fit of
one run alone takes partly for the kick (-0.10 ps for ss 348 -> 352 at j = 0, against -0.16 ps read
against the companion).

## What happens at the mid node

An off bit's mid node is coupled to its bank node by Cs and to VSS by Cp. Its leaker (the off SLVT
PMOS to the bank node) lifts it until the top of its swing sits at the node's high level. At ss the
mid node of F5 runs between 0.51 and 0.62 V, and at ff that of F9 between 0.22 and 0.67 V. Its
swing is Cs/(Cs + Cp) of VDDR, and its bottom is far above VSS, not held near VSS by the off switch.
Turning the bit on grounds the mid node through the 20-fin switch within about 40 ps (F5 at ss: 0.52 V
at the change, 0.12 V 40 ps later, 0.004 V after 80 ps). The charge leaves through Cs, from the bank
node.

In the decks, the off mid nodes under the nodes that start low began at 0 V. The swing then sits on the
off switch, and the leaker lifts it only by about 0.5 mV/ns.

| F5's mid node, ss, fine 348 | 0.5-1.0 ns | 4.5-5.0 ns | 9.0-9.5 ns |
|---|---|---|---|
| under P0, started at 0 V | 0.001-0.107 V | 0.003-0.109 V | 0.005-0.112 V |
| under N0, started at VDDR | 0.512-0.619 V | 0.511-0.618 V | 0.509-0.616 V |
| under P0, started at its running level | 0.513-0.620 V | 0.512-0.619 V | 0.510-0.617 V |

Half the banks thus held their off mid nodes about 0.5 V lower than the other half through every
run, the loop bench's 107 ns runs included. A bit that turns on then pulls far more charge from the
nodes that started high. The disturbance is unequal around the ring, so the kick swings with the
change's place in the cycle.

## Kicks measured

Kick in ps, negative when the ring's falls come early. "Deck start" is the start used until now,
"running start" the one now in the decks. Phases 1 and 5, and every tt run, use
`bank_start(..., running=True)` itself, and the other phases a first copy of its rule in the hand
deck (r taken as Cs / 4.82 fF).

| Change | Deck start, j = 0..7 | Worst | Running start, j = 0, 1, 2, 4, 5, 6 | Worst | Cut |
|---|---|---|---|---|---|
| ss, band 0, 348 -> 352 | -0.16, +0.96, +1.20, +1.06, -0.06, -1.25, -1.37, -1.23 | 1.37 | -0.10, -0.10, -0.06, -0.09, -0.10, -0.03 | 0.10 | 14x |
| ff, band 19, 1024 -> 1023 | -3.59, -1.11, +2.92, +3.69, +3.39, +1.45, -3.45, -4.03 | 4.03 | -0.07, -0.21, -0.30, -0.34, -0.21, -0.07 | 0.34 | 12x |
| tt, band 6, 948 -> 952 (25 C; j = 0, 2, 4, 6 only) | -0.35, +0.35, +0.26, -0.41 | 0.41 | -0.03, -0.03, -0.04, -0.02 | 0.04 | 12x |
| ff, band 19, 1023 -> 1024 | -0.93, -0.89, -0.78, -0.73, -0.75, -0.81, -0.92, -0.92 | 0.93 | -0.73, -0.86, -0.98, -0.99, -0.86, -0.77 | 0.99 | none |

With the inverters, every kick settled within 0.4 ns: after that, no fall is off the fitted line by
more than 0.05 ps. With the deck start, the hand deck's kicks for ss and for ff 1024 -> 1023 cover the CI
run's figures (-1.0 and about -3 ps).

The change 1023 -> 1024 turns F10 on and F0..F9 off, and it kicks by about -0.9 ps with either start.
F10 has no Cp, so its mid node follows the bank node almost fully (r = 0.97), and grounding it moves
the most charge of any bit. This kick is not cut.

## What was tried

**A slow edge on the bit lines.** The idea was that a switch turning on over several ring periods
lets the mid node's charge leave while the stages hold their nodes. Linear ramps from ideal sources on
the bit lines, in place of the inverters:

| Change, ps of kick | Inverter | Ramp 0.1 ns | Ramp 0.3 ns | Ramp 1.0 ns |
|---|---|---|---|---|
| ss 348 -> 352, j = 0 / 4 (deck start) | -0.16 / -0.06 | | -0.74 / +0.27 | -0.78 / +0.25 |
| ff 1024 -> 1023, j = 0, 2, 4, 6 (deck start) | -3.6 to +3.7 | | +5.1, -1.1, -1.2, +4.8 | +7.1, +5.9, +10.0, +11.4 |
| ff 1023 -> 1024, j = 0, 2, 4, 6 (deck start) | -0.73 to -0.93 | | +1.30 to +1.45 | +8.8 to +8.9 |
| ss 348 -> 352, j = 0 / 4 (running start) | -0.10 / -0.09 | -0.17 / -0.17 | | |
| ff 1024 -> 1023 / 1023 -> 1024, j = 0 (running start) | -0.07 / -0.73 | -0.26 / -0.88 | | |

A slow edge makes it worse. While a switch is half on, its bit is a capacitor behind a resistance
near 1/(ωC) of the mid node, a lossy load that slows the ring for as long as it lasts: up to +11 ps
over a 1 ns ramp at ff. At 0.1 ns the ramp changes nothing. No slew-limited driver was built.

**No leakers** (jw_cfine's leakers taken out, deck start, j = 0, 2, 4, 6): ss +1.21, -0.17, -1.37,
+0.02 ps and ff 1024 -> 1023 -0.83, +3.74, +1.06, -4.03 ps. The kicks keep their size, so the level to
which the leakers lift the mid nodes is not their cause.

**F0..F2 on all eight nodes** at a quarter of their per-node step (Cs halved, Cp raised to keep the
total, deck start), to make every bit the same on every node: ss -1.24, -1.16, +1.07, +0.92 ps and ff
1024 -> 1023 +1.41, +3.72, -1.91 ps. The stage-0-only bits are not what makes the kick depend on the
change's place in the cycle, so this was dropped.

## The fix

`bank_start(cells, parent, path, nodes, codes, running=True)` starts each switched-off bit's mid node
at its running level. The top of the swing is the node's high level (the highest of the start
levels), so under a node that starts low the mid node starts (1 - r) of that level up, with r =
Cs / (Cs + the mid node's capacitors to VSS) read from the bank's netlist (`mid_ratios`). For the fine
bank r runs from 0.06 (F0) to 0.97 (F10). For the band bank it is 0.92 to 0.99, so its bits hardly
move. The core deck's `initial` and the tuning bench's ring deck use it for the ring. The replica in
jw_pulse rests between reference edges, and the standby run starts from a held ring, so both keep
the held start.

Nothing in the circuit changed. The tuning bench at ss on this change
(`signoff sim -j 2 signoff/jewil.toml tuning --corner ss`, schematic, 6.7 core minutes) met every
row. Its range and overlap rows equal the
CI run of commit 5080847 to within 0.01 %, and the rest equals the last tuning run in the note on the
banks' held mid nodes:

| Figure, ss | 0 C | 100 C |
|---|---|---|
| fastest code (band 0, fine 0) | 4.862 GHz | 4.321 GHz |
| slowest code (band 31, fine 2047) | 1.112 GHz | 0.995 GHz |
| worst band overlap | 24.99 % | 27.89 % |
| fine LSB at 4 GHz | 195.6 ppm | 218.4 ppm |
| least fine carry | 0.956 LSB | 0.978 LSB |
| worst settling drift of a free run | 244 ppm | 300 ppm |

In the loop bench's frozen run at ss (band 0, 348 -> 352), stage 0's periods around the step were
249.93, 249.90, 248.87, 250.28 and 250.26 ps in the CI run of commit 5080847, and are 249.93, 249.90,
249.85, 250.28 and 250.27 ps with the running start (`signoff sim -j 2 signoff/jewil.toml loop
--corner ss` on commit 166118a, schematic, 78 core minutes). The short period is gone.

| Loop bench, ss | CI run of commit 5080847 | Running start (commit 166118a) |
|---|---|---|
| frequency-step error against the model (limit 20 %) | 26.5 % | 8.3 % |
| frozen run's final shift | 3.98 ps | 3.97 ps |
| phase-step error against the model (limit 20 %) | 8.6 % | 9.4 % |
| lock | yes | yes |

Every row of that run was met. The other corners' loop benches were not rerun.

## What is left

The F10 kick at ff (about -0.9 ps for 1023 -> 1024) stays. A slow edge does not help it.

A bit that turns off keeps its mid node at 0 V, the same slow state as the old deck start. For the
first microseconds the new code then runs off its settled frequency. At ff, 1023 -> 1024 stepped
+47 ppm in the 4 ns after the change against +72 ppm between the two codes' settled free runs, and
1024 -> 1023 stepped -84 ppm against -72 ppm. This happens in
the circuit, not only in the decks. It is a slow frequency error of a fraction of an LSB, which the
tracking loop has to follow, not a kick.

## Runs

Hand decks (transistor schematic of the ring with its bias, banks and taps), run one ngspice thread
each in a private folder of this worktree, about 100 runs of 50 to 65 s each (about 90 core minutes).
Four ss ramp runs (0.3 and 1.0 ns at j = 2 and 6) aborted near their end and were not rerun.
The tuning and loop benches at ss above, 7 and 78 core minutes.

## Not in use yet

With the running start the residual run at ff stopped at 2 ps and was retried at 4/3 ps, which reruns
its null at that step too. In the CI run of commit 8da4a86 that took the ff blocks and loop benches
past their time-outs of 100 and 115 minutes, so that run ended SIGNOFF FAIL. The decks keep the held
start (`RING_RUNNING_START` in benches/deck.py) until the ff residual run holds 2 ps with the running
start, and the frequency step at ss stays on pending.
