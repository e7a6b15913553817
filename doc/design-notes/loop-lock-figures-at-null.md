# Loop bench: the phase error and the spur were taken at the null

**What was seen.** The loop bench took `spe_ps`, `spur_dbc` and `dj_pp_ps` from the frozen run, which
started at the null fine code and the trim's mid-code with tracking frozen. At the null the ring's
free drift is zero by construction, so these figures left out the residual of the detector, the
tracking loop's dither of one LSB and the kick at each code change. At ss one LSB drifts the phase
about 0.87 ps a cycle, more than twice the SPE that the frozen run reported (0.35 ps).

**Cause.** The frozen run was placed beside the block runs to save wall time, and at that point the
settled codes were not known yet, so it ran at the null.

**Fix.** The in-lock figures now come from the tracking run: the whole core on transistors with
jw_track running through d_cosim in its tracking gear, from the settled fine and trim codes of the
model's settling run, with one window in eight skipped. The offset loop and the tracking loop move
the codes as they do in lock, so their dither and the kick of every code change are in the run. The
figures are taken over 16 injected reference cycles (windows 8 to 25, two of them skipped) and the
spur at fref/8 over the first two whole skip periods of that span. The same run holds the phase
step and the frequency step (design note on the loop's two-run form). A corner still simulates 34
reference cycles on transistors, as the check and frozen runs did together, now in one run with one
aiming run instead of two.

**Result at tt.** The loop bench at tt on commit cc8d397 (schematic, 2 workers, no retried run)
locked with every check of the tracking run held. Its first window lay 2.3 degrees from the aim, all
34 cycles held 16 phase-0 periods, and it judged 2 clear late and 5 clear early decisions, none of
them wrong. The frozen run's figures at the null are from the CI run of commit 9b55345.

| Figure | Frozen run at the null | Tracking run at the settled codes |
|---|---|---|
| `spe_ps` | 0.78 ps | 0.13 ps |
| `spur_dbc` | -51.3 dBc | -54.1 dBc |
| `dj_pp_ps` | | 2.85 ps |
| `power_mw` | 0.78 mW | 0.78 mW |
| `phase_step_err_pct` | 7.0 % | 6.0 % |
| `freq_step_err_pct` | 15.8 % (+4 LSB) | 5.9 % (-4 LSB) |

The phase error fell because the trim now sits at the settled code (76) instead of mid-code, so the
sampler's offset is taken out. The bench took 91.5 core minutes, 39.1 of them in the tracking run and
its aiming run, against the budget of 25 a corner.
