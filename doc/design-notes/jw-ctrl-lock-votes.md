# Lock detection: lock was claimed from the counts alone

jw_lock claimed lock after eight good windows, judged only by their counts. Inside the hold range
the injection pulls the ring to exactly N fref whatever its free-running error, so the count is
exact there and says nothing about where fine sits. A fine code written 1.2 % off while locked at
N = 12 was claimed again within a few microseconds, cold starts were claimed with fine well off the
null, and a dead injector with a sampler giving random decisions was claimed too.

A claim now needs three things in the tracking gear. Sixteen good windows in a row, so that two
disjoint eight-window sums are exact. The late share of class S decisions, and of the class I
decisions in the same span, between a quarter and three quarters over the last 16 class S
decisions. No one-sided run of more than 20 class I votes inside the claim's windows. Loss of lock
is still judged on the counts alone. The sequencer also ends its fine search with a second
bisection over 2048-cycle windows, since the 256-cycle check alone left fine up to 29 LSB from the
null (behavioural ring at 159.2 ps), beyond the 16 LSB that the acquisition gear's 16 class S
decisions cover. The long windows resolve 1/2048 of the count, which is 2 to 9 LSB of the bank
(53 to 219 ppm an LSB over the corners) and 10 LSB of the behavioural ring.

The cap of 20 sits between the two cases it must tell apart. A free ring whose counts stay exact
over sixteen windows of the shortest W (4N) drifts at most 1/64 of its period a reference cycle, so
a sampler that sees its phase stays on one side for at least 32 cycles, about 24 class I votes at
K = 8. A locked loop gave at most 19 in the model's settling runs with 0.3 ps of sampler noise (the
model's unit-test parameters, four sets and two seeds, 1572 class I votes each, run by hand), and 7
without noise. At small K or with much more sampler noise the two cases come closer.

Results in Icarus on the behavioural ring (make unit, tests/unit/test_ctrl.py):

| Case | Result |
|---|---|
| fine_off: fine written 1.2 % fast at N = 12, hold range 1.5 % | counts exact after 1024 cycles, claim after 42,624 cycles at fine 945 (null 944.4) |
| cal: cold start at 160.0 and 159.2 ps | fine 10 and 0.7 LSB off the null at injection, claim within 3 LSB |
| i_runs: class I votes balanced but in runs of 48 | no claim until the runs are short |
| dead_phase: dead injector, sampler sees the free ring's phase | no claim |
| dead: dead injector, random sampler | claimed (listed miss) |

The last case stays open. A free ring within about 1/(16 W) of N fref gives exact counts over
sixteen windows, and random votes meet both the vote condition and the run cap, so no rule on these
counts and votes can tell it from lock. It was claimed 204 µs into the run with fine 11 LSB off the
null, and the test stays in as an expected failure with that reason.
