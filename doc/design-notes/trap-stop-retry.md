# Runs that stop with "timestep too small" at a sampler decision

**What was seen.** The blocks bench's phase-response run at tt (band 6, fine 1099, 3 ps step)
stopped at 81 ns of 104 with trap's "timestep too small", as the sampler regenerated on a window
near its balance; ngspice named the reference source's node (refsrc). Two earlier runs of the same
deck at tt and one at ss ran through. At ff, 0 C a copy of that deck at 3 ps stopped within 0.6 ns
with singular-matrix warnings (on a device's internal node, then on a ring node) before the same
message, also with a 2 fF load added on refsrc. Trap's xmu at 0.49 moved the tt stop from 81 ns to
101 ns.

**Cause.** Not found. The stops come where the StrongARM regenerates or where the matrix is nearly
singular, and the message names a node that only takes the blame. ff already runs at a 2 ps step for
the same kind of stop.

**Fix.** A workaround, not a cure: Deck.run makes a run that stops this way once more at two thirds
of its step, and every bench prints `runs_retried` with a note naming each run made again. A run
that stops again fails the bench. The step of a retried run is then finer than the bench's other
runs, which moves a free-running frequency by at most about 0.1 % (a 2 ps against a 3 ps step on
the ring deck), so a null and its lock deck should not be compared across a retry.

Runs: the blocks bench's dev run at tt, hand copies of its phase-response deck at tt (xmu) and ff
(3 ps, with and without the 2 fF load), schematic.
