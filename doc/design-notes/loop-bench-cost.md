# Loop bench: the deck ran at a third of its possible speed (sparse solver)

**What was seen.** The first free-running runs of the whole core deck (about 900 transistor
instances with the kit cells around them; tt, `.tran 3p 3.5n`, trap) took 40 s for 1 ns of
simulated time, about 55 ms a time point: far above the 12 us a transistor and time point that a
chain of kit inverters gives. A ring-only deck (216 instances) ran at 10 us an instance and Newton
iteration, at 3.4 iterations a point, and every point was at the maximum step (no rejected points), so
the step control was not the cause.

**Cause.** ngspice's default SPARSE 1.3 solver: the kit cells' extracted parasitic networks and the
banks' ideal capacitors make a large matrix, whose factorisation, not the device evaluation, dominates.

**Fix.** `.option klu` in the loop deck's transient runs: the same 1 ns took 12.9 s (against 39.8 s),
with the same number of points (run in `/tmp`, tt, copies of the bench's `band0` deck). KLU is not used
for `.noise` (it breaks it; see the kit traps), which the loop bench does not run.

**Also measured (ring-only deck, tt, band 8, fine 1024):** the free-running frequency at a maximum step
of 1 ps, 2 ps and 5 ps was 3.7540, 3.7532 and 3.7472 GHz. The bench uses 3 ps: the null code and the
lock run are taken at the same step, so their small offset from the 1 ps frequency cancels.

**The transistor runs beside the block runs.** The frozen run needs only the null, so the loop bench
now starts it (with its aim run) beside the block runs, once the null search ends. At ff the bench
took 38 minutes of wall time against 62 in the sign-off run of commit 7586025, which was CI's longest
job (`signoff sim signoff/jewil.toml loop --corner ff` on a working copy of commit 5dff33e, with every
ff run at 4/3 ps; 65.7 core minutes).
