# Jitter estimate: a kick's breakpoints move the ring's phase

**What was built.** ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter is an estimate from simulated sensitivities and device noise (model). It
has four sources, each integrated from 10 kHz to 125 MHz with a noiseless reference: the locked
ring, the pulse path that places the injected edge, the tracking loop's dither, and the sampler's
timing noise as it reaches the output through the tracking loop's votes. The blocks bench makes
these runs after the model is fitted, at the null's codes and both supplies' running levels, so in
a sign-off run they run beside the loop bench's tracking run.

The ring runs alone (jw_ring with jw_bias, the phase buffers' first stages and the divider's clock
gates as loads, injection off), first for 2.5 ns to place 24 charge kicks into P0, one every 4
cycles and 1/24 of a cycle later each time, then with the kicks. One least-squares fit of every
fall of stage 0 gives each kick's added delay, so the impulse sensitivity g(t) comes out in ps a fC
with no charge swing to assume. The drain noise of the stage's devices comes from `.noise` at 24
bias points of the last cycle of the first run, each device held at its point by sources of its
own, and is fitted as W + F/f. With all eight nodes alike,

    S_x(f) = (8 sum_d mean(g^2 W_d) + 8 sum_d mean(g sqrt(F_d))^2 / f) / (2 pi f)^2

is the free ring's timing noise. One window a reference cycle gives phi[k+1] = (1 - beta) phi[k]
plus the ring's own walk, so the lock high-passes the ring's noise and passes an injected edge's
timing with beta^2 / |z - (1 - beta)|^2.

The pulse path is the reference buffer (jw_refbuf), jw_pulse's input inverters, its shaping stage
and the replica stages up to d1, run alone on VDDP with the reference through the benches' two kit
inverters and 200 ohm. A first run of one reference edge gives each of the 12 path nodes its
switching window, from 10 % of its swing to its half swing. Then node j gets a triangle of 0.1 fC
in the middle of its window on reference edge j + 1, once with +q and once with -q, and the change
of d1's rising edge over 2q is that node's sensitivity. The drivers of each node are held at four
bias points of its window for `.noise`. A white current W over a window w leaves a charge of
variance W w / 2, so the edge's variance is the sum over nodes of g^2 W w / 2, and its flicker part
is taken as constant over the window. The edge is made once a reference cycle, and the lock passes
it as it passes the reference. The edges are 0.4 ns apart: at tt a kick on INB, R0N or D1 moved the
next edge's d1 by less than 0.001 fs against 0.16 to 1.4 ps on its own edge (hand runs of three
edges), so no kick reaches the edge after it.

The sampler runs alone with CLK and both data inputs as ramps of the slope of the ring's tap TN3,
the data crossing at CLK's half swing. Each device in the data's path (the two buffers on each side
and the comparator's input pair) is held at its bias where the data crosses its gate, and its noise
referred to that gate is integrated up to 1/(2 t_int), t_int being the comparator's integration
time from CLK's half swing to the X nodes' mean at VDD/2. Divided by the data's slope at each gate
and summed, it gives the decision's timing noise. The model's tracking run takes it as seeded white
noise on every vote, and the sampler's share is what that run's output timing holds beyond the
noiseless run's dither.

**What was seen (1).** The first kick run of the ring (0.3 fC, tt, 3 ps step) gave a smooth
sensitivity of 0.74 ps a fC rms, but the same deck run again from a supply start 1 mV apart gave
0.82. Hand runs of the kick deck at tt with 0.15, 0.6 and -0.3 fC at the same times showed why:
each kick's shift is g q + c(t), and c, up to 0.2 ps, does not follow the charge. The kick's
breakpoints cut trap's step, and that alone moves the phase. The same deck at a 1.25 ps step gave
the same c, so a finer step does not remove it.

**Fix.** The kicks run twice at the same times, with +q and -q, and the sensitivity is the
difference over 2q. The part both runs share is printed as isf_step_shift_max_fs. The 0.6 fC and
0.3 fC runs give the same sensitivity as the pair, so 0.3 fC is still a small kick. The pulse path's
kicks are made the same way, and a first edge without a kick must land at the same time in both.

**What was seen (2).** The pulse path's deck at the ring's 3 ps step stopped at a reference edge
with "timestep too small" on the reference buffer's node INB (tt). It runs at half the corner's
step (1.5 ps at tt and ss, 1 ps at ff). At tt a run at 1 ps gave the same sensitivities within
1 % and an edge noise of 104.5 fs against 105.3 fs at 1.5 ps, for 2.2 against 1.5 core minutes.

**Result (the jitter part of the blocks bench alone on commit 6aab21a, JEWIL_PART=jitter, at the
codes, supplies and beta of the sign-off run of commit 09bf9ed).**

| | tt | ss | ff |
|---|---|---|---|
| ring's sensitivity, rms / peak | 0.58 / 1.08 ps a fC | 0.88 / 1.68 ps a fC | 0.40 / 0.77 ps a fC |
| free ring's cycle jitter | 112 fs | 152 fs | 87 fs |
| ring, locked | 0.458 ps | 0.621 ps | 0.360 ps |
| pulse path's edge, white, one edge | 105 fs | 146 fs | 85 fs |
| pulse path, passed by the lock | 0.097 ps | 0.133 ps | 0.078 ps |
| sampler's decision, rms | 55 fs | 78 fs | 39 fs |
| ring and pulse path, noiseless reference | 0.468 ps | 0.635 ps | 0.368 ps |
| stated reference, passed | 0.294 ps | 0.293 ps | 0.294 ps |
| core minutes of the jitter runs | 3.6 | 4.0 | 5.2 |

The ring is about 96 % of the variance of the two. With beta near 0.9 every window removes most of
the phase error, and what stays is the walk of the 16 free cycles between windows, which the lock
can't remove. In the pulse path the d1 tap's own node (g = -13.8 ps a fC over a 10.8 ps window) holds 57 % of
the edge's variance at tt and the replica's second stage 13 %. The same runs took 4.6 core minutes at
tt in the hand run below, on a busier machine.

The whole blocks bench with these runs first ran in the CI run of commit 01c5a63 (each corner on its
own null and model): jitter_ps 0.57 (tt), 0.83 (ss) and 0.41 ps (ff), the same as the figures below.
Before that, a hand run of its last part at tt (commit
e0e283e), with the null and the model's parameters taken from the blocks figures of the sign-off
run of commit 09bf9ed in place of its own block runs and without the cold starts, printed
jitter_ps = 0.57 ps and jitter_ref_ps = 0.64 ps: the ring 0.458 ps (65 % of the variance), the
tracking loop's dither 0.322 ps (32 %), the pulse path 0.097 ps (3 %) and the sampler through the
votes 0.008 ps. The sampler's 55 fs turns some votes over, but the tracking run's output stays
within 0.01 ps of the noiseless run's. The same sum by hand from the ss and ff runs above and the
models of that sign-off run gives 0.83 ps (ss, dither 0.54 ps) and 0.41 ps (ff, dither 0.19 ps),
where the noisy run's output was no wider than the noiseless one, which gives the sampler a share
of zero.

**What is not in it.** The noise on VDDR and VDDP from jw_bias (both are held ideal in these decks),
the bank switches' and the off injectors' noise on the ring and replica nodes, and the buffers after
the ring.
