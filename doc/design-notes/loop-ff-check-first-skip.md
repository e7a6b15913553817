# ff check run: the first skip moves the phase a tenth of the model's

In the CI run of commit 5080847 the loop bench locked at tt and ss and missed at ff on one check of
the check run. The model's settling run at ff locked (fine 1020 against the null 1019, trim 85, 7 of
16 class S decisions late), and the check run started on transistors at fine 1024 with skips at its
windows 2 and 6. The first skip moved the phase 0.11 ps where the model gave 1.41 ps, and the
second, once fine had stepped to 1023, 0.95 ps against 1.12 ps. Both class S decisions moved fine
toward the settled code, and every cycle held 16 periods. So in its first windows the ring ran
close to the null's frequency, not 5 LSB slow.

Code 1024 is the fine bank's largest carry: bit 10 on and bits 0 to 9 off, so ten off bits' mid
nodes are held by their leakers. The decks start those mid nodes at their bank node's level, and
the leakers are weak, so a start that is not where the running ring leaves them would settle over
tens of ns, longer than the check run. The tuning bench finds the fine code monotonic with every
carry at least 0.95 LSB, which argues against the carry alone, since 1023 ran at the model's
frequency.

We ran that run's check deck again by hand (ngspice at ff, the CI run's deck of commit 5080847
with stage 0's P node's mid nodes m0, m5, m9 and m10 written out, schematic, about 13 CPU minutes).
From 1 ns on, while fine holds 1024, every mid node repeats the same swing each ring period (m9, off,
between 0.003 and 0.462 V, m10, on, within 13 mV of VSS), and after the step to 1023 at about 25 ns
m10 swings between -0.18 and +0.49 V. So the held mid nodes start where they run, and the start is
not the cause. That leaves the bank's step at the 1023 to 1024 carry at ff, where an off bit's mid
node follows its node only part of the way and the ten off bits together may load the node more
than one MSB predicts. The run to make next is a free run at 1024 and at 1023 at ff, which gives the
carry's true size.

## Cause and fix

The free run was not needed in the end. We read the ring's periods straight from that run's waves
(the CI run of commit 5080847, stage 0's falls). Over the skipped cycle after window 2 the ring ran
250.08 ps a period, which drifts 1.3 ps, as the model says. At the code change from 1024 to 1023 on
clk_ref's fall at 24.76 ns, one period came out 246.0 ps and the next 251.0 ps, so the change itself
kicked the phase by about -3 ps. The change from 1023 to 1022 at 40.76 ns moved it by about +0.1 ps.

The bench's fit was at fault. Each window's phase comes from one line fitted through stage 0's
falls before and after it, and window 3's falls after it ran past the change at 24.76 ns. The kick
then bent the fitted period, and the phase read at window 3 came out 1.2 ps early, which is the
shortfall of the first skip's jump. The residual run already stopped its fits at a code change.
The loop bench now does the same in the check and frozen runs (`residual.window_span`, with the
ring's code changes read from the logic's trace). On the same waves the first skip then moves the
phase 1.30 ps against the model's 1.41 ps and the second 1.00 against 1.12, and both corrections
keep their sign.

The kick is real and is a fault of its own. At a carry the bank turns on a large share of its
capacitance at once, and the phase jumps by a few ps before the next window pulls it back (design
note on the kick at a fine code change).
