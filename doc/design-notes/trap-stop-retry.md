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

**Fix.** A workaround, not a cure. At first Deck.run made a run that stopped this way once more
alone at two thirds of its step. That mixed steps inside one bench: a residual run retried at the
finer step found its own null and r, while the model's null, LSB, phase response and the check and
frozen runs stayed at the coarser step, and at ff the step alone moves the ring's frequency by about
200 ppm between 2 and 4/3 ps.

Now a run that stops with "timestep too small" ends the bench's pass. The runs still going beside it
are ended, and main() starts the whole bench again from the top with every run's step at two thirds
of its own, so every figure and everything the model takes come from one step. A run that stops in
that second pass fails the bench. Only the last pass's output is printed. After it the bench prints
a note for each run that stopped, a note for each step with the runs taken at it, `runs_retried`,
`bench_passes` and `tstep_scale`. A retried bench costs its first pass up to the stop on top of the
whole second pass. tests/unit/test_deck_retry.py runs a bench of four runs on a fake ngspice that
stops one of them. It checks that every run of the second pass is at the finer step, that a stop in
the second pass fails the bench, and that a run still going beside the stop is ended.

Runs: the blocks bench's dev run at tt, hand copies of its phase-response deck at tt (xmu) and ff
(3 ps, with and without the 2 fF load), schematic. The rerun of the whole bench has been run only on
the fake simulator of the unit tests, not on a sign-off run that stopped.
