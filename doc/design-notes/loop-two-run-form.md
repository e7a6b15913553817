# Loop bench: the two-run form at every corner

**What was seen.** With the null taken from settled runs, the closed lock run (35 reference
cycles, 12 in the acquisition gear, 6 in the tracking gear and 16 measured, preceded by 8 ns of
settling) cost 47 of the loop bench's 62 CPU minutes at tt on a loaded machine. The bench must also
run the blocks bench's runs (about 30 CPU minutes) and the frozen run for the model comparison
(20 windows, about 25), and ff needs a 2 ps step. Run side by side at three corners with the blocks
and tuning benches, that is over two hours of wall time on eight cores.

**Fix.** CI runs the specification's two-run form at every corner. The settling run is the loop on
the model fitted from the same bench's block runs (phase response, tuning slope, sampler balance),
with the filter's bit-exact twin, from null + 8 LSB and 90 degrees late of the zero-work point through
the lock run's gears and cycle counts, judged by the same lock rule. The transistor run is the frozen
run: its cycles from the eighth window on sit in lock at the null (12 cycles), each must hold N
phase-0 periods, and its +4 LSB step must move the phase the model's way by at least half the
model's shift and settle (the injection's correction). `locked` is 1 only when both hold. `make
loop-closed` runs the whole closed loop beside the frozen run, and `make loop-n12` does so at N = 12.

The in-lock figures (SPE, spur, dj_pp) of the two-run form come from the frozen run's four cycles in
lock before the step, at the null code rather than where the loop would park, and print under
their row names only when the loop is locked.
