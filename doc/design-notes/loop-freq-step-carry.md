# Frequency step across a fine carry

The loop bench's tracking run writes fine 4 LSB down at window 26 and compares the run's phase after
the write with the model's on the same codes. In the sign-off run of commit 09bf9ed, the first with
the ring's fight-free hold, the step error read 78.5 % at tt against 20 %, with 12.4 % at ss and
19.1 % at ff. The CI run of commit 6f0064f, before the hold, read 6.3, 7.4 and 5.4 %.

The hold's series pair slows the ring by about 3 %, so the null moved (tt: band 6, fine 948 to band 5,
fine 1090; ff: band 19, fine 1019 to band 18, fine 911). The write now lands on a carry:

| Corner | Write | Fine switches that change | Step error | Settled shift, run / model |
|---|---|---|---|---|
| tt | 1091 to 1087 | 5 (F6 off, F2 to F5 on) | 78.5 % | -2.35 / -2.28 ps |
| ss | 237 to 233 | 1 (F2 off) | 12.4 % | -3.84 / -3.96 ps |
| ff | 912 to 908 | 3 (F4 off, F2 and F3 on) | 19.1 % | -1.29 / -1.31 ps |

The settled shift agrees within 3 % at every corner, so the fine LSB that the model takes is right
across the carry. The error is a transient of up to 1.8 ps at tt in the windows after the write, and
it grows with the number of switches that change. A bit that turns on pulls charge from the ring
nodes through its mid node, which is the kick measured on hand decks before (design note on the kick
at a fine code change), and the model has no kick at a code change. That reading of the cause comes
from these three runs only: no hand deck of the 1091 to 1087 write was run.

**Fix.** Not made yet, so the row is pending. Either the model takes a kick for each switch that
changes, measured per bit by the blocks bench, or the fine bank's off mid nodes are held nearer their
running level so that a carry kicks no more than a single bit. Moving the bench's step off the
carry would only hide it, since the tracking loop writes across carries in normal operation.
