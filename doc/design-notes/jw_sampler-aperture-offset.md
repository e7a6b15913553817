# jw_sampler: balance point 7-9 ps after the clock edge

**What failed.** The first cut put the ring taps straight on the StrongARM input pair (tail 4 fins,
pair 3 fins). In a hand-run ngspice deck at tt (CLK through two kit INVx1 with a 2 fF load, 11.7 ps
20-80 % edge; INP and INN from kit INVxp67 "taps", 22 ps rise and 17 ps fall; the crossing moved
against CLK and the balance found by bisection), Q flipped for a crossing 7.3 ps (INP rising) and
8.9 ps (INP falling) after CLK's 50 % point. Target: |balance| < 1 ps.

**Cause.** The comparator weighs its inputs over its first few ps after the tail turns on (its
aperture), not at CLK's 50 % crossing; with a 12 ps clock edge that centre lies ~8 ps late. A 3 ps
clock edge gave ~6 ps: the offset follows the clock edge and the comparator's speed.

**Fix.** Two inverters in front of each input (non-inverting), sized so their delay matches the
aperture: first 3+3 fins (the tap's fixed load), second 2+2 fins, tail 3 fins. They also keep the
comparator's kickback off the taps. Same deck, after the latch fix (design note on the latch's hysteresis):
balance -0.08..+0.01 ps at tt, +0.42..+0.77 ps at ss, -0.22..-0.17 ps at ff (transistor schematic).
Sensitivity at tt: CLK edge 7 -> 20 ps moves it -0.28 -> +0.32 ps; input edge 14 -> 43 ps moves it
+0.80 -> -1.14 ps. A 16-seed mismatch run at tt (10 mV on every transistor) gave mean -0.03 ps,
sigma 0.42 ps, worst -1.10 ps.
