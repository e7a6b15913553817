# Closed loop: the fine code settles off its null by the sampler's offset from zero work

**What was run.** The loop bench (schematic, every block as transistors, the RTL filter through
d_cosim) at tt and ss with the blocks as they stood after the 640-fin header and the 32-fin injectors,
SCLK trim inverter of 10 fins in `jw_pulse`.

**What was seen.**
- tt: the ring pulled in from 68 degrees and held (delay span 0.38 ps over the last 16 cycles, settled
  22 ns after the first edge, static phase error 2.8 ps, spur -39.0 dBc, 8 late votes of 16), but the
  fine code settled at 1125-1126 against a null of 1123: 3 LSB off, one more than `loop.locked` allows.
- ss: held (delay span 0.93 ps, SPE 2.2 ps, spur -41.9 dBc) with the fine code 6 to 8 LSB above its
  null of 961 and the votes 5 late to 11 early.

**Cause.** In a noiseless loop the votes balance where the sampler balances, not where the injection
does no work. A fine code k LSB above the null leaves the ring slow by k LSB (103 ppm a LSB at tt,
149 ppm at ss), which the injection makes up each reference cycle, so the ring sits late by about
k x 0.4 ps at tt. The sampler therefore balanced about 1.1 ps (tt) and some 3 ps (ss) later than the
zero-work point. The trim that sets SCLK was made at tt on the ring core's own phase-response bench,
not in the closed loop, and nothing trims it at ss.

**Fix (tt).** The trim inverter on SCLK's last node went from 10 to 7 fins; a sweep of that inverter on
the pulse block alone (tt, band 6) moved SCLK 0.38 ps earlier a fin removed. The ss offset is not
fixed: a trim that holds over corners (or a sampler whose balance follows the window) is still to
come, and the row `lock` stays on `signoff/pending` until it holds at every corner.

**Result.** With the 7-fin trim the loop bench at tt gave `locked = 1`: fine code 1123-1124 over the
last 16 cycles against a null of 1123, 8 late votes of 16, delay span 0.03 ps, static phase error
3.69 ps, spur -36.6 dBc. At ss the code settled 5-6 LSB above its null of 961 (votes 5 late, 11 early).
