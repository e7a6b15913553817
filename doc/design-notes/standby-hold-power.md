# Standby: the hold draws more than the running core

**What was seen.** The blocks bench's standby-and-wake run holds the core with ARM low (REL high,
so jw_inj's STOP devices hold stage 0), then raises ARM through a kit inverter, and the first
reference edge releases the ring. Injection is off, so the free-running ring is seen after release.
In standby the core draws more from VDD than while it runs:

| Corner, band | Standby (mW) | Running (mW) | P0, N0 held (V) | VDDR standby / after release / running (V) | First edge (UI) |
|---|---|---|---|---|---|
| tt, 7 | 1.01 | 0.77 | 0.32, 0.14 | 0.6810 / 0.6807 / 0.6805 | +0.027 (+9.7 deg) |
| ss, 0 | 0.68 | 0.54 | 0.30, 0.12 | 0.6452 / 0.6451 / 0.6448 | +0.057 (+20.5 deg) |
| ff, 20 | 1.58 | 1.14 | 0.34, 0.17 | 0.7146 / 0.7147 / 0.7148 | +0.010 (+3.7 deg) |

The first wake edge is stage 0's first fall (its two nodes crossing) after REL falls, against d1 of
the releasing window, in output UI at 4 GHz (> 0: late). The first four periods after release run
2.6 % (tt), 5.1 % (ss) and 0.7 % (ff) slower than the ones after them, which puts stage 0 a further
26, 51 and 7 ps late within the first nanosecond. The relock model takes this from the frequency
course after release, which the run returns with the first edge.

The first fall is taken where P0 and N0 cross. The held P0 is already below VDDR/2, so the first
run, which timed P0 at VDDR/2, missed that fall and reported the next one (1.10 UI).

**Cause.** The STOP devices hold stage 0 against its own drivers, and the held nodes sit between
the rails (P0 near 0.32 V, N0 near 0.14 V at tt). Stage 1, the taps on stage 0 and the first stage
of its phase buffer see inputs near their thresholds and conduct through both devices. Since the tap
threshold moved up to the stage crossing (0.33 V at tt), the tap on P0 sits right on it. VDDR stays
at its running level only because of this current.

**Fix.** Not made here: the hold is redesigned in a later step (a series device in every stage's
drivers, opened on stage 0 by STOP, with small clamps to the rails), and this run measures that
design as it is. The relock figure takes the run's first edge and its frequency course after release. The redesign is
described in the design note on the ring hold (stage 0 opened by a series pair, held by its own
keepers).

Runs: blocks bench standby_wake at tt, ss and ff in a development configuration, fine 1024, whole
core on transistors (schematic); 1.1, 1.1 and 2.1 CPU minutes.
