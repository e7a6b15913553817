# Residual run: a first window after 4 ns let the start into the first code

**What was seen.** We moved the residual's aim run and first window from 8 ns to 4 ns after the
start, to save 4 ns in each of the two runs. At tt only the first code's phi_S - phi_I moved, by
+0.030 ps, and the residual by -0.004 ps. At ss the first code (null - 3) moved by +0.156 ps
(-3.298 against -3.454 ps), the other three by 0.018 ps or less, and the residual went from +0.516
to +0.488 ps (budget 0.87).

**Cause.** The first skip then falls in the fourth reference cycle after the start. We had put the
start's VDDP deficit there at about 4 ppm, extrapolated from free runs at tt. At ss the first code's
shift is worth about 39 ppm of the ring's frequency, so the supplies recover more slowly there than
that estimate. A ring still running slow drifts late, and the first code's difference reads high.
Because the codes run in rising order, the line tilts and the residual reads smaller.

**Fix.** The aim run takes stage 0's falls after 8 ns again, as the free runs do, and stops 1 ns
later. Only the shorter aim run (1 ns after the settling instead of 3) is kept.

Runs: `signoff sim signoff/jewil.toml blocks` at tt and ss on commits 2390ddd (8 ns) and 6f403f5
(4 ns), schematic.
