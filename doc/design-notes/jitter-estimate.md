# Jitter estimate: a kick's breakpoints move the ring's phase

**What was built.** ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter is an estimate from simulated sensitivities and device noise (model). The
blocks bench runs the ring alone (jw_ring with jw_bias, the phase buffers' first stages and the
divider's clock gates as loads, injection off) at the null's codes, first for 2.5 ns to place 24
charge kicks into P0, one every 4 cycles and 1/24 of a cycle later each time, then with the kicks.
One least-squares fit of every fall of stage 0 gives each kick's added delay, so the impulse
sensitivity g(t) comes out in ps a fC with no charge swing to assume. The drain noise of the four
devices that drive P0 (the stage's pair and the cross-coupled keepers) comes from `.noise` at 24
bias points of the last cycle of the first run, each device held at its point by sources of its
own, and is fitted as W + F/f. With all eight nodes alike,

    S_x(f) = (8 sum_d mean(g^2 W_d) + 8 sum_d mean(g sqrt(F_d))^2 / f) / (2 pi f)^2

is the free ring's timing noise. One window a reference cycle gives phi[k+1] = (1 - beta) phi[k]
plus the ring's own walk, so the lock high-passes the ring's noise and passes the reference's with
beta^2 / |z - (1 - beta)|^2. The tracking loop's dither is the output's timing in the model's own
noiseless tracking run (the second half of 8192 reference cycles). Each source is integrated from
10 kHz to 125 MHz with a noiseless reference. A stated reference (a 250 MHz crystal oscillator at
-130 dBc/Hz at 10 kHz, -145 at 100 kHz and -150 from 1 MHz on) is integrated beside it.

**What was seen.** The first kick run (0.3 fC, tt, 3 ps step) gave a smooth sensitivity of 0.74 ps a
fC rms, but the same deck run again from a supply start 1 mV apart gave 0.82. Hand runs of the kick
deck at tt with 0.15, 0.6 and -0.3 fC at the same times showed why: each kick's shift is
g q + c(t), and c, up to 0.2 ps, does not follow the charge. The kick's breakpoints cut trap's
step, and that alone moves the phase. The same deck at a 1.25 ps step gave the same c, so a finer
step does not remove it.

**Fix.** The kicks run twice at the same times, with +0.3 fC and -0.3 fC, and the sensitivity is
the difference over 2q. The part both runs share is printed as isf_step_shift_max_fs. The 0.6 fC
and 0.3 fC runs give the same sensitivity as the pair, so 0.3 fC is still a small kick.

**Result (hand runs of the jitter part, JEWIL_PART=jitter, at the CI run's codes and beta).**

| | tt | ss | ff |
|---|---|---|---|
| sensitivity, rms / peak | 0.56 / 1.05 ps a fC | 0.85 / 1.64 ps a fC | 0.38 / 0.70 ps a fC |
| free ring's cycle jitter | 110 fs | 151 fs | 86 fs |
| ring, locked, 10 kHz-125 MHz | 0.45 ps | 0.62 ps | 0.36 ps |
| stated reference, passed | 0.29 ps | 0.29 ps | 0.29 ps |
| CPU time of the jitter runs | 2.5 min | 2.3 min | 3.5 min |

With beta near 0.9 every window removes most of the phase error, and what stays is the walk of the
16 free cycles between windows, which the lock can't remove. The tracking loop's dither is 0.30 ps
at tt in the model (blocks bench at tt).

**What is not in it yet.** The pulse path's noise (the reference buffer, the shaping stage and the
replica stages up to d1, which the lock passes whole at low offsets), the sampler's timing noise
(which reaches the output only through the tracking loop's votes, and which the settling run still
takes as an assumed 0.3 ps), the noise on VDDR from the header and its mirror, and the bank
switches' and the off injectors' noise on the ring nodes. Until the pulse path and the sampler are
in, the bench prints each source and the sum of those measured (jitter_measured_ps), and no
jitter_ps.
