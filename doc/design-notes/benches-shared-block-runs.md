# Blocks and loop benches: block runs made once, tracking run split in two

**What was seen.** The clean-clone CI of commit 1cc6d66 passed in 117 minutes against CI's limit of
120. In the sign-off run of commit 09bf9ed the loop bench at ff was the longest job: 49 minutes of
its block runs, then 50 minutes of its one 34-cycle tracking run. Its block runs were exactly those
of the blocks bench at the same corner (the decks of every block run compared equal, title line
aside), so the machine ran each of them twice, 165 CPU minutes over the three corners. With both
benches' runs side by side the first hour held up to 18 ngspice processes (three a bench and corner)
on 8 cores, and at tt the block runs took 42 minutes of wall time for 51 CPU minutes on three
workers.

**Fix 1, the block runs made once.** In a sign-off run every bench's folder lies under one spec
folder, which signoff empties at the start. The first of the two benches to reach a corner creates a
mailbox there (`spec/shared/CORNER/null_and_blocks_n16`), makes the null search and the block runs,
and posts the result with its netlist, header and step scale (module `benches/shared.py`). The other
waits for the result while the owner's process lives, and takes it only when its own netlist and
header match and its pass runs at the same step. An owner that fails posts why, and the other fails
with that reason. A bench run alone (`signoff sim`) finds no other bench and makes its own runs.
Each bench prints the CPU time of the runs it made, and a note names the folder the others came
from.

**Fix 2, two tracking runs side by side.** The lock run starts 90 degrees late of the model's locked
phase and runs 26 reference cycles, the phase step and then 16 injected cycles in lock. The step run
starts at the locked phase, and the logic writes fine 4 LSB down at its fifth falling edge, then runs
8 more cycles with the skip three windows after the write, as before. The lock run's start gives
the clear late decisions and the step run's write the clear early ones, so the votes are judged
over both runs together, and a sampler stuck at either level or inverted still fails.

**Result.** `signoff sim signoff/jewil.toml loop --corner tt` on commit 7d01fa6 (schematic,
JEWIL_CORES=3): the block runs took 21 minutes of wall time (43.1 CPU minutes), the lock run 31 and
the step run 16, side by side. Locked, SPE 0.28 ps, spur -52.5 dBc, dj_pp 2.76 ps, power 0.76 mW,
phase step 4.8 %, frequency step 78.6 %, the same as the sign-off run of commit 09bf9ed. The two runs
cost 52.3 CPU minutes against 39.6 for the one run, because each has its own aiming run and start.
Clear decisions were 2 late and 7 early, none against its phase. The blocks bench, started by hand
in the same spec folder, took that run's results and printed beta 0.913, relock 68 ns and 5 cold
starts in 1.2 CPU minutes.

The CI run of commit 01c5a63 (`.ci/run` on a clean clone, 8 cores) took 86 minutes, against 117 for
commit 1cc6d66. The loop bench made the block runs at every corner (43.7, 42.5 and 57.6 CPU minutes
at tt, ss and ff) and the blocks bench took them, then ran the jitter estimate and the cold starts
in 4.7, 4.5 and 6.7. At ff the block runs took 29 minutes of wall time against 49 in the sign-off
run of commit 09bf9ed, and the lock run 40 against 50 for the one run. Every lock figure was that
of commit 09bf9ed at every corner.
