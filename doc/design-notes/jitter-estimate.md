# Jitter estimate: the ring's part, and what is not in it yet

**What was built.** ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter is an estimate from simulated sensitivities and device noise (model). The
blocks bench runs the ring alone (jw_ring with jw_bias, the phase buffers' first stages and the
divider's clock gates as loads, injection off) at the null's codes, first for 2.5 ns to place 24
charge kicks of 0.3 fC into P0, one every 4 cycles and 1/24 of a cycle later each time, then with the
kicks. One least-squares fit of every fall of stage 0 gives each kick's added delay, so the impulse
sensitivity g(t) comes out in ps a fC with no charge swing to assume. The drain noise of the four
devices that drive P0 (the stage's pair and the cross-coupled keepers) comes from `.noise` at 24
bias points of the last cycle of the first run, each device held at that point by sources of its own,
and is fitted as W + F/f. With all eight nodes alike,

    S_x(f) = (8 sum_d mean(g^2 W_d) + 8 sum_d mean(g sqrt(F_d))^2 / f) / (2 pi f)^2

is the free ring's timing noise. One window a reference cycle takes phi[k+1] = (1 - beta) phi[k]
plus the ring's own walk, so the lock high-passes the ring's noise and passes the reference's with
beta^2 / |z - (1 - beta)|^2. The tracking loop's dither is the output's timing in the model's own
noiseless tracking run (half of 8192 reference cycles). Each source is integrated from 10 kHz to
125 MHz with a noiseless reference, and a stated reference (a 250 MHz crystal oscillator, -130 dBc/Hz
at 10 kHz, -145 at 100 kHz, -150 from 1 MHz) is integrated beside it.

**What was seen (tt, hand runs of the jitter part at band 6, fine 948, beta 0.905).** The
sensitivity peaks at 1.44 ps a fC just before P0 falls and at -1.21 ps a fC before it rises, with
bumps where the other stages switch through the keepers. The free ring's cycle jitter is 146 fs,
about -95 dBc/Hz at 2 MHz from 4 GHz. Locked, the ring gives 0.60 ps: with beta near 0.9 every
window removes most of the phase error, and what is left is the walk of the 16 free cycles between
windows, which the lock can't remove. The stated reference adds 0.29 ps. The two runs of the ring
took 1.1 CPU minutes.

**What is not in it yet.** The pulse path's noise (the reference buffer, the shaping stage and the
replica stages up to d1, which the lock passes whole at low offsets), the sampler's timing noise
(which only reaches the output through the tracking loop's votes, but which the settling run still
takes as an assumed 0.3 ps), the supply's noise on VDDR through the header, and the bank switches'
and the off injectors' noise on the ring nodes. Until the pulse path and the sampler are measured
the bench prints each source and the sum of those measured as jitter_measured_ps, but no jitter_ps.
