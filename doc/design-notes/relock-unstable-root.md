# Relock: the wake run was too short and the sweep missed the unstable root

**What was seen.** The sign-off run of commit 7586025 gave a relock of 32 ns (tt), 44 ns (ss) and
32 ns (ff). Its wake run held the core for 1.2 ns with no reference edge, followed the ring for
3.5 ns after release, and the model held the course's last point for ever. At ss that point was
+731 ppm. We ran the same wake deck by hand at ss (band 0, fine 474, schematic) with the
reference running through 8 ns of standby and followed the ring for 12 ns after release. In groups
of eight ring periods the ring ran 890 ppm fast at 3 ns, 550 ppm at 5 ns, 415 ppm at 7 ns and
340 ppm at 9 ns, so the course had not settled when the bench's run ended. VDDR sat within 0.4 mV
of its running value throughout. The null's own free run, carried on to 24 ns, settles 85 ppm
above its null, so most of the error after release belongs to the wake.

The relock sweep took 1 degree steps and refined the slowest one by 0.05 degree steps over the two
degrees around it. With the 12 ns course at ss it gave 84 ns, while a 0.01 degree grid over the whole
span found 104 ns at +167.3 degrees. The slowest start was next to the unstable root, inside the
span, in a peak narrower than one coarse step.

**Cause.** The phase response's unstable root is close to the span's ends. From the sign-off run's
tables with no slip, it sits at -168.7 degrees (tt), +179.7 degrees (ss) and -167.1 degrees (ff)
from the stable point, where the injector was planned with its unstable point at 180 degrees. A
frequency error after release moves both roots, the stable one by the slip over beta and the
unstable one by the slip over the response's slope there, which at ss brings them 1.6 degrees
nearer or further apart per 100 ppm. A start next to the root leaves it slowly, and without bound as it
nears the root. A grid alone then gives whatever its nearest point happens to give.

**Fix (bench and model).** The reference runs through standby, as in use, so the replica keeps
drawing from VDDP. Two reference cycles settle the held core, the third is measured as standby,
and the ring is released by the window after ARM. The course is followed for three reference
cycles after release, in groups of eight ring periods, since the replica's ripple repeats at each
of REF's two edges. The sweep takes every start at 0.05 degree steps (0.035 ps at 4 GHz) over the
whole span. Where two neighbouring starts settle a whole cycle apart, it finds the root between
them by bisection and takes the starts one step either side of it in place of the grid's points
within a step. The blocks bench prints `relock_worst_error_deg`, `relock_roots_in_span` and each
root. A unit test puts the root at a known place (a ring 2000 ppm slow or fast for good on a
triangular response, root at +156.9 or -157.0 degrees).

With this bench the relock is a figure of the design, and it is not met. The hand-run course at ss
gives 80 ns, at a start 0.05 degrees from the root at +167.76 degrees (model).

**Where the error after release comes from.** The wake deck starts the switched-off bank bits'
mid nodes at 0 V, where a long standby leaves them: on a node held high, an off bit's mid node
loses its charge through the off switch, since nothing else holds it. After release that node's
swing takes the mid node below ground, the off switch conducts backwards, and the mid node is
pumped up over tens of ns, with the ring running fast meanwhile. The course does not depend on how
long the deck holds the core (8 or 28 ns of standby gave the same course within 5 ppm). With those
mid nodes started at their running level instead (as the free runs start them), the same deck ran
1200 ppm fast over the first 2 ns and then within 100 to 130 ppm of the null, and the model's
relock at ss came out at 36 ns with no root inside the span (hand runs at ss, schematic; model).

**Both causes at every corner.** The sign-off run of commit 03c10a1 gave 36 ns (tt, no root inside
the span), 80 ns (ss, root at +167.8 degrees) and 60 ns (ff, root at -168.2 degrees). On the same
tables with no error after wake, the model gives 60 ns (tt, root at -169.2 degrees), 32 ns (ss) and
60 ns (ff, root at -167.1 degrees). So the response's own lean fails tt and ff whatever the wake
does, and the wake's error fails ss (model on that run's block tables).

**Attempt 1, the band bank's off mid nodes (hand runs, not kept).** Started at their running level
one bank at a time in the ss wake deck, the band bank's mid nodes alone took the error after release
to -81, 225, 169, 143 and 129 ppm in the five groups (the fine bank's alone left 791 ppm at 3 ns), so
at ss (band 0, every band bit off) the band bank carries it. We then put a 1-fin RVT PMOS from each
band bit's mid node to its bank node, gated by the bit, so that an off bit's mid node follows its node
in standby as it does while running. The ss wake deck then ran -47, 208, 150, 119 and 108 ppm off its
own free run, and the model on the ss tables gave 36 ns with no root inside the span. The keeper
slowed the ring by 0.87 % at the same codes at ss, and its bulk sat on the bank node, since jw_cband
has no supply pin. It is not kept: a real keeper needs that pin, the tuning rows must be run again,
and tt and ff would still miss on the response's lean. Runs: the ss wake and null decks of the
sign-off run of commit 03c10a1 with the changed jw_cband, schematic; model on that run's ss tables.

**Not fixed (design).** Relock from +-170 degrees within 40 ns needs the unstable root outside the
span at every corner, with a margin that also covers the wake's frequency error. The first step is a
defined level for every off bit's mid node (a weak device that holds it while the bit is off), so
that standby leaves it where it runs. That changes the banks' off capacitance and so every tuning
row, and it goes with the hold redesign (a series device in every stage and clamps on stage 0).
An injection whose response is balanced about 180 degrees would add margin. Both stay open (relock
on the pending list).

Runs: hand copies of the ss wake deck of the sign-off run of commit 7586025, 12 ns after release
with 1.2 ns and 9.2 ns of standby, and of its ss null deck to 24 ns; the new wake run with 8 and 28 ns
of standby and with the off bits' mid nodes started at their running level (schematic); the model on
the ss tables of the blocks bench (model).
