# Loop bench: the check run passed with a dead detector

**What was seen.** The check run always started 4 LSB above the settled fine code. There a working
sampler votes late after every skip and the tracking loop moves fine down, which is the check's
pass. A sampler stuck at late gives the same votes, so it passed too (the filter's twin fed a
constant late through the check's judge gave no reason). The bench top also held the last known
level of bb_late when the bridge read an unknown value, and the start phase was not held.

**Cause.** The check judged the direction of fine's moves, which one stuck level reproduces when the
run only ever needs that level.

**Fix.** The tracking run judges every decision against the sign that its own measured phase gives.
For each class S and class I decision the bench takes stage 0's phase at that window (the same fit
that gives the phase response's table) and the sampler's threshold at the trim of that window, from
the model fitted at this corner: the balance from the sampler's measured trim figures, plus the
measured residual for a class S decision. Where the two lie more than 2 ps apart the vote must be
late above the threshold and early below it. The run is laid out so that both signs occur clearly.
It starts 90 degrees late of the model's locked phase, so its first decisions are late, and at its
26th window the logic writes fine 4 LSB below the settled code, so the ring runs fast and the
decisions after the next skip are early. The run fails unless it holds at least one clear late and
one clear early decision, so a sampler stuck at late fails on the early ones, one stuck at early
fails on the late ones, and an inverted one fails on both. The unit tests feed the judge each of
the three, from the model and the filter's twin, and a working sampler, which passes.

The other checks stay: every one of the 34 cycles must hold N phase-0 periods, INJEN must be low at
exactly the planned windows, and the class S decisions must fall after the skips. The first window
must lie within 10 degrees of the aimed start. The bench top reports an unknown level of bb_late at
a decision edge (a `JWERROR` line), and the bench fails the run on it instead of holding the last
level. clk_ref still holds its last level through an unknown value, since every edge passes one.
