# Loop bench: the free runs measured the supplies' start, not the ring

**What was seen.** The loop bench took its null fine code from 2.8 ns free runs whose VDDR and VDDP
started at a guess by `.ic`, and its lock run parked on a ring that ran 0.1 % fast. Hand decks of the
whole core at tt (band 7, fine 1130, injection off, 3 ps step) showed the frequency moving for tens of
nanoseconds even with VDDR and VDDP started near their running levels. With the 200 pF replica
decoupling, VDDP was still falling at 28 ns (0.6777 V to 0.6769 V), and the frequency in 1 ns windows
fell from 4.0045 GHz to 4.0012 GHz.

**Cause.** Three things were tested one at a time. Only the supply network moved the frequency by
more than an LSB.

1. VDDP settles with Rp*Cdp = 20 ns. Any start away from its running level takes about 100 ns to
   settle, and it pulls VDDR through the header. The ring's frequency follows VDDR at about
   1500 ppm a mV.
2. Under `uic` the kit's devices start with no charge. The first time step kicks the bias mirror's
   gate to 0.94 V (with or without an `.ic` on it), so the header turns off and VDDR sags from
   0.6805 V to 0.653 V at 0.1 ns and is back by 0.5 ns. VDDP follows through Rp and then recovers
   at its own time constant. Without `uic` the operating point starts clean at tt (after source
   stepping, for the CPU time of 4 ns of transient), but at ss gmin and source stepping both failed
   and at ff it took five minutes, so the runs keep `uic`.
3. The mid node of every switched-off bank bit floats. Started at 0 V, it is driven below ground
   and pumped up through the off switch over tens of nanoseconds (band bit 3's minimum went from
   −0.10 V at 1 ns to −0.05 V at 25 ns). Started at the levels a 20 ns run had reached, the ring ran
   at the same frequency as from 0 V, within the ±100 ppm scatter of 2 ns windows.

With VDDR, VDDP and the mirror's gate started right and the 200 pF decoupling holding VDDP through
the start, the ring was flat from 1 ns (3.9906, 3.9900, 3.9907, 3.9899 and 3.9904 GHz in successive
2 ns windows). The ring itself has no slow mode; the ~10 ns seen in the first closed loop was the
supply network.

**Fix.** Cdp is now 20 pF, so Rp*Cdp is 2 ns (area in the datasheet). `Deck.initial` starts VDDR,
VDDP, the replica at rest and every switched-off bit's mid node at its coupling ratio times its
node's start. The `uic` kick remains and leaves VDDP about 2.5 mV low. In the 20 pF deck started so,
VDDR read 0.68017, 0.68036, 0.68045 and 0.68048 V in 2 ns windows from 1, 3, 5 and 7 ns, and in the
loop bench's own fine runs (tt, band 7) the frequency still rose by about 100 ppm between 5 and 7 ns.
The fine runs therefore measure the reference cycle that starts just after 8 ns, where the remaining
VDDP error is worth about 20 ppm, and the lock run's first window also comes after 8 ns. The bench
prints the worst drift between the halves of a fine run's window (`free_run_drift_ppm`) and the
in-lock free-period error, and the null must agree with the latter within 2 LSB for lock.

**Result.** In the loop bench at tt with 5 ns of settling, the null was 1107 and the in-lock free
periods gave 1108.5 (`null_error_lsb` = -1.5, free periods 750 ppm fast at fine 1101.5). Most of
that is VDDR: 0.68047 V over the null's check run against 0.68055 V throughout the lock run, about
1.2 LSB, which the settling of 8 ns is set to remove (tt not rerun yet). At ss, already with 8 ns,
the null (948) was 3.6 LSB below the in-lock code (free periods 1237 ppm fast at fine 943.5, LSB
148 ppm), which is open: VDDR still rose by 0.1 mV over the fine runs' window (about 1 LSB), and the
lock deck's codes read all ones for the first 11 ps (the co-simulation's time-zero outputs), which
grounds the mid nodes that the free runs start settled; at band 0 every band bit is off. The loop
itself parked 6 LSB below the null, where the injection corrects 3.0 ps a cycle: that offset is the
sampler's balance against the injection's zero-work point, not the null.

Runs: hand decks at tt, whole core on transistors (schematic), 10-30 ns each, with the replica
decoupling at 200 pF and 20 pF and the three start states above.
