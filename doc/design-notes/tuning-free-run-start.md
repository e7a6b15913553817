# Free runs: the ring drifted for 10 ns after a static start

**What was seen.** A free run of the whole core at tt, 25 C, injection off, started as the loop
bench starts it (VDDR and VDDP both at 0.63 V by `.ic`, every other node at 0 V under `uic`), was
still speeding up after 12 ns. Phase 0's period was 580.98 ps at 1.2 ns and 578.61 ps at 11.7 ns in
band 31 at fine 2047, and 141.54 ps and 141.08 ps in band 0 at fine 0. VDDR crept from 0.6726 V to
0.6760 V over the same run.

**Cause.** There are two separate causes.

1. VDDR settles at 0.6817 V at tt, not 0.63 V, and VDDP sits about 1.5 mV under it. Started at
   0.63 V, VDDP charges through the 100 ohm feed with its time constant, then 20 ns (200 pF). The
   0.5 mA it draws at first holds VDDR about 3.5 mV low through the header's ~7 ohm output
   resistance.
   With VDDR and VDDP started at 0.6812 V and 0.6797 V, band 31 settled to 573.2 ps within 1.2 ns
   and then held within 0.05 %.
2. The mid node of every switched-off bank bit floats. Under `uic` it starts at 0 V, while half
   of the ring nodes start at VDDR. The series cap then drives the mid node below ground by up to
   the bit's coupling ratio times VDDR (0.65 V for F10 and the band bits), and the off switch
   conducts backwards. It pumps the node up over nanoseconds through its subthreshold current,
   and while it conducts the bit is partly on. In band 0 at fine 0 (every bit off), with the
   supplies started right, the period still rose from 139.84 ps at 1.0 ns to 139.99 ps at 4.0 ns
   (+0.1 %), and F10's mid node in stage 1 was still moving at 6 ns.

**Fix.** Every free run now starts with VDDR and VDDP at their settled values, and each
switched-off bit's mid node at its coupling ratio, Cs/(Cs + Cp) from the netlist, times its ring
node's start value. The mid node then never goes below ground, which is where it runs once
settled. The shared deck's start now does both (the supply network's part is in the note on the
loop bench's free-run settling). The tuning bench's first end-band runs measure VDDR, and every
later run starts from it.
Started with the mid nodes so (and the supplies as in cause 1), band 0 at fine 0 read 140.07 ps at
0.7 ns, 140.03 ps at 1.0 ns and 140.02-140.03 ps from there to 4.0 ns, and F10's mid node in
stage 1 held still at 0.643 V.

**What is left.** With the shared deck's start, band 8 at fine 0 (tt, 0 C) runs 0.2 % slow at
0.7 ns and 0.1 % slow at 1.2 ns against its period at 4 ns. It still speeds up by 0.05 % a ns at
4 ns while VDDR creeps from 0.6810 V to 0.6813 V. VDDR still dips to 0.654 V in the first 0.1 ns
(the start's kick on the bias mirror), and VDDP recovers from it over a few nanoseconds. The
tuning bench measures each point after 1.5 periods (0.6 ns at least). This is
good enough for its range and overlap figures, which have margins of several percent, and for its
carry steps, which compare runs that share the same start. It prints the worst drift between the
two halves of any run's window (`settle_drift_worst_ppm`, 100-600 ppm in the runs so far).

Runs: hand decks in a private folder (tt, 25 C, whole core on transistors, 3 ps step): 12 ns from
the loop bench's first start, and 6 ns and 4 ns from the settled supplies with and without the
mid-node start. The tuning bench's core and ring decks for 4 ns at tt, 0 C, band 8, fine 0.
