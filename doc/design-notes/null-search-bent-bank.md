# Null search: the ss null came from a chord of the whole fine bank

**What was seen.** In the loop bench at ss (band 0, null 449) the frozen run did not hold at the
model's start. Its in-lock cycles showed 22.0 ps of phase error and 23.6 ps dj_pp (0.37 and 2.6 ps at
tt), and the step comparisons read 65.4 % and 744 % against a limit of 20 %. The same run printed
`free_period_error_ppm` = -5511, so between windows the ring ran 0.55 % fast at its own null.

**Cause.** The null was never run. At ss band 0 is the only band that reaches 4 GHz, and the null
sits low on the fine bank. Fine 511 and 1535 ran 3.9678 and 3.2435 GHz, both slow, so the search ran
fine 0 and 2047 (4.4586 and 2.9703 GHz) and took their chord, -0.727 MHz a code. It checked fine 631
(3.8674 GHz) and then moved 182 codes along the same chord to 449. The bank's frequency bends with
the code (roughly f = f0 / (1 + k code)), so near fine 500 its slope is -0.88 MHz a code, 20 % steeper
than the chord, and the step overshot by about 25 codes. A free run of the bench's own deck at fine
449 ran 4.0219 GHz (+5464 ppm), and at fine 472 it ran 4.0017 GHz (+417 ppm). The injection then had
to remove 16 x 0.546 % = 0.087 UI, or 21.9 ps, every reference cycle, which is the frozen run's
22.0 ps phase error. Most of its dj_pp is the same correction. The model made it worse because it was
fitted with the null's frequency set to exactly 4 GHz and with the chord as its LSB (182 ppm against
217 ppm locally), so its start, its settled phase and its +4 LSB shift were all off.

At tt the search brackets the target with fine 511 and 1535, and the last correction is only a few
codes, so the chord costs much less there. It is still not the local slope.

**Fix.** `find_null` now measures the code it returns. After the bracket, it fits a line to the runs
within 48 codes of the run nearest N x fref, runs the code that line gives, and repeats until that
code has already been run (at most four checks). A check with no run 24 to 48 codes away gets a
companion run 24 codes off, run beside it, so the line always spans at least 24 codes. The LSB
(`slope_hz_per_code`) is that local line's slope, and `f_null_hz` is its value at the null. The bench
fails if the free run at the null is more than 2 LSB from N x fref. At ss this costs no more runs
than before (five fine runs). Unit tests cover a bank bent like the ss one, where the old search
lands 27 codes low and takes a slope 18 % shallow.

**Result.** Loop bench at ss after the fix, schematic against the model (`signoff sim
signoff/jewil.toml loop --corner ss`). The null is now fine 474 (fine runs 0, 511, 1535, 478 and 474),
where the free run reads 3.99998 GHz, and the LSB is 217 ppm. The frozen run's in-lock cycles read
`free_period_error_ppm` = -47 (0.2 LSB), 0.19 ps of phase error and 2.34 ps dj_pp, and the spur is at
-51.6 dBc. The phase step reads 9.5 % and the frequency step 20.6 %. The rest of the frequency-step
figure is in the note on judging the frequency step by its response. At tt the search gives fine 1098
(band 6, LSB 126 ppm). The old search gives 1099 from the same runs, as in the sign-off run,
with the chord's LSB of 129 ppm. It costs three more fine runs
there (511, 1535, 1130 with its companion 1154, 1097 and 1098).

At tt the loop bench after the fix reads 7.1 % for the phase step, and its in-lock cycles read
`free_period_error_ppm` = -73 (0.6 LSB), 0.29 ps of phase error and 2.78 ps dj_pp.

Runs: the loop bench at ss before and after the fix and at tt after it, and hand free runs of the same deck at fine 449
and 472 (ss, band 0) and a search run alone at tt, all schematic.
