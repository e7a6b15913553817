# Behavioural loop model (model/jw_loop.py): failures met and fixed

## The phase equation as first written ran the loop away from lock

- Failed: with the drift term written `+ N (f_free - N fref) / f_free` (the form in the plan) and
  the sampler and filter signs of the RTL (late -> fine down -> less C -> faster ring), the loop
  did not lock. Run in a scratch folder, not kept (`literal_sign.py`, beta 0.7, lsb 0.0003, start null + 8,
  phi0 +0.25 UI, A = 12, T = 8, shift_trk 3): fine went 1032 -> 1045, 21 LSB from null, no lock.
- Cause: phi > 0 is a late ring (the sampler's `bb_late = phi + offset > 0`). A fast ring
  (f > N fref) finishes its N cycles early and makes phi smaller, but that term makes it larger:
  the term's sign belongs to a phase that counts a lead.
- Fix: `phi[k+1] = phi[k] + N (N fref - f) / f - PRC(phi[k])`, derived in the module's docstring
  from N/f against 1/fref. The same run then locks (fine 1024 at the end, lock rule met).
  `test_tuning_and_sampler_signs` holds the sign (one LSB above null adds +0.0048 UI a cycle),
  and `test_loop_locks_and_sign_inversion_runs_away` holds the loop's sign both ways.
- The closed-form Adler time has the same trap: `ln(tan(pi phi_end) / tan(pi phi0)) / beta` is
  negative for phi_end < phi0. The model uses `ln(tan(pi |phi0|) / tan(pi tol)) / beta`.

## Hand-counted twin answers were off by one (test fault)

- Failed: `test_twin_known_answers` expected 500 after the 8th early vote of 1/16 LSB from a
  load of 500 + 1/2, and 1023 after the first late group of 1/4 LSB at M = 4. The twin gave 501
  and 1024, and the Icarus runs of jw_track gave the same values.
- Cause: the expectations forgot that the load puts the fraction at 32/64. Eight steps of 4/64
  reach 64/64, so the code turns over at the 8th vote. One step of 16/64 down from 32/64 leaves
  the code where it was.
- Fix: the expectations now count from 32/64 (500 -> 501 at the 8th vote; 1023 at the third late
  group, on edge 2 + 23), and the accumulator is checked directly. The twin was right.

## Open: a sampler offset becomes a fine-code offset, and the +-2 LSB rule sees it

- Seen: beta 1.0, lsb 0.0003. With a sampler offset of +-0.01 UI the fine code settles 2..3 LSB
  from null, at every A, T and shift_trk in the grid (scratch scripts `grid.py` and `robust.py`, not kept). It
  fails from |offset| >= 0.0075 UI, which is 12 of 54 cases.
- Cause: the loop balances its votes at phi = -offset. There the injection supplies a correction of
  beta * offset every cycle, and to pay for it the ring runs a fraction beta * offset / N off
  N fref, which is beta * |offset| / (N lsb) LSB off null (2.1 LSB here). The dither adds one LSB.
- Not fixed here: it depends on the block figures (beta, the sampler's offset, lsb), not on the
  model. The lock rule needs roughly beta * |offset| < 1.5 N lsb.

## The first Adler test of the relock claimed a closer match than the map can give (test fault)

- Failed: `test_relock_agrees_with_adler` first held the fitted model's relock from 90 degrees to
  Adler's closed form within 2 % and one cycle. At beta 0.2 the map gave 12 cycles against 13.8
  from the closed form, and at beta 0.1 it gave 26 against 27.7. From 170 degrees the two agree
  to under one cycle at beta 0.05, 0.1 and 0.2. These are model figures from
  a scratch script (`try.py`, not kept) and the test itself, with a 24-point sine table and no frequency error.
- Cause: the map decays by (1 - beta) a cycle where Adler's flow decays by exp(-beta). Near the
  unstable root it escapes by (1 + beta) where the flow escapes by exp(beta). Each rate differs by
  about beta/2. From 170 degrees the two errors nearly cancel, but from 90 degrees only the decay
  is left. The relock also ends at a window's corrected phase, which saves up to one cycle.
- Fix: the test now allows one cycle plus beta/2 of the closed form. It checks starts of 30, 90,
  150 and +-170 degrees at beta 0.05, 0.1 and 0.2. The model was right.

## At its noise floor the tracking gear was far wider than 2 MHz

- Seen: `track_bw_mhz` with no noise figure linearises the bang-bang gain at the phase wander of
  the loop's own code dither. We ran the model with a sine table at beta 0.95 (model figures from
  a scratch script, `track_gears.py`, not kept, not from a blocks run). The unity-gain frequency in MHz was:

  | Tracking gear (shift) | Floor, 103 ppm | 1 ps, 103 ppm | 2 ps, 103 ppm | 2 ps, 149 ppm |
  |---|---|---|---|---|
  | 2 (loop bench) | 24.7 | 3.44 | 1.72 | 2.49 |
  | 3 | 16.9 | 1.72 | 0.86 | 1.24 |
  | 4 | 14.4 | 0.86 | 0.43 | 0.62 |
  | 6 | 3.63 | 0.22 | 0.11 | 0.16 |

- Cause: the sampler's linearised gain is sqrt(2/pi)/sigma votes a UI. The dither's own wander is
  only 0.06-0.2 ps, so with nothing else the gain is very high. The figure also left out the
  filter's decimation, which holds the code for M reference cycles and acts once on the sign of
  the sum of M votes.
- Fix: the figure now has the decimation. A group of M votes with white timing noise gains
  g(M) times one vote (g = 1, 1, 1.5, 1.5, 1.875 for M = 1..5, about sqrt(2M/pi), because a tie
  moves nothing). On the dither the votes of a group agree, since the code moves only at group
  ends, so the group gains as one vote. The loop gain is taken at the group rate, with the
  group's phases, the half interval on the new code and the injection's pole, and it reduces to
  the old form at M = 1. Slow, it is an integrator of step K N lsb / (beta M) a cycle.
- The tracking gear is now shift 6 in groups of 4 (cfg_shift_trk = 6, cfg_dec = 3). Its floor is
  at most 0.57 MHz over beta 0.7-1.0 and LSB 80-150 ppm, wherever the null falls in its LSB, and
  its dither stays under 0.39 ps. Model figures, sine tables, from a scratch script, `grid.py`, not kept (null
  exactly on its code) and, for the chosen gear, the worst over the null's place in its LSB from
  `fracscan.py`:

  | Gear (shift, M) | Floor, beta 0.7 | Floor, beta 0.85 | Floor, beta 1.0 | Dither, worst |
  |---|---|---|---|---|
  | 6, 1 | 6.35 MHz | 4.63 MHz | 1.62 MHz | 0.19 ps |
  | 6, 2 | 1.79 MHz | 1.39 MHz | 0.56 MHz | 0.27 ps |
  | 6, 3 | 0.90 MHz | 0.70 MHz | 0.29 MHz | 0.35 ps |
  | 6, 4 (chosen) | 0.57 MHz | 0.46 MHz | 0.29 MHz | 0.38 ps |
  | 5, 6 | 0.61 MHz | 0.50 MHz | 0.27 MHz | 0.37 ps |
  | 4, 8 | 0.80 MHz | 0.65 MHz | 0.36 MHz | 0.41 ps |

  The floor hardly moves with the LSB (80, 103 and 150 ppm give the same figure within 8 %),
  because the dither's wander scales with N lsb / beta as the gain does. With 2 ps of white noise
  the chosen gear is at 0.040 MHz (beta 0.95, 103 ppm).

## The linearised bandwidth against the bang-bang loop itself

- We checked the figure on the model's own loop: the filter's twin in its tracking gear, the
  fitted response and tuning, the ring's frequency moved by a small sine. The loop gain is
  -C/U at the sine's frequency, with U the slip the injection sees and C the part the code makes,
  and the crossing is found by bisection (`track_bw_direct_mhz`, seed 1, fixed counts). Model
  figures from the unit tests and scratch scripts `direct.py`, `white64.py` and `amp.py` (not kept):

  | Case (beta, LSB, gear, noise) | Linearised | Measured |
  |---|---|---|
  | 0.95, 103 ppm, (2, 1), 2 ps white | 1.717 MHz | 1.713 MHz |
  | 0.95, 103 ppm, (2, 4), 2 ps white | 0.642 MHz | 0.618 MHz |
  | 0.95, 103 ppm, (4, 4), 2 ps white | 0.160 MHz | 0.153 MHz |
  | 0.95, 103 ppm, (6, 1), 1 ps white | 0.215 MHz | 0.220 MHz |
  | 0.95, 103 ppm, (6, 4), 2 ps white | 0.040 MHz | gain 1.05 there |
  | 0.95, 103 ppm, (6, 4), 1 ps white | 0.079 MHz | 0.042 MHz |
  | 0.7, 150 ppm, (4, 8), 2 ps white | 0.223 MHz | 0.150 MHz |
  | 0.95, 103 ppm, (6, 4), floor | 0.378 MHz | 0.363 MHz |
  | 0.7, 103 ppm, (6, 4), floor | 0.553 MHz | 0.332 MHz |
  | 1.0, 103 ppm, (6, 4), floor | 0.210 MHz | 0.362 MHz |

- The two agree within 5 % when the white noise is well above the phase of one LSB
  (N lsb / beta, 0.43 ps at beta 0.95 and 103 ppm). Nearer to it the code's one-LSB quantum is
  not smoothed by the noise, and the loop is slower than the figure: half of it at 1 ps, and
  0.67 of it for gear (4, 8) at beta 0.7 and 150 ppm, where one LSB is 0.86 ps. At the dither floor
  there is no noise to linearise the sampler. The measured response then depends on beta and on
  where the null falls in its LSB. A quarter LSB off, the dither's own spectral lines give 11 MHz,
  and half an LSB off the code does not answer a 0.2 LSB disturbance at all. The floor is kept as
  a bound from the Gaussian equivalent of the dither's rms, and those cases are listed misses in
  the unit tests.

## The tracking gear follows a slow drift

- With the chosen gear the model ran a ring that drifts 0.1 % in 1 ms, both ways, at beta 0.7
  and 1.0 and LSB 80 and 150 ppm, with no noise and with 2 ps of white noise
  (a scratch script, `drift.py`, not kept). No cycle slipped. The code stayed within 1.2 LSB of the one that
  cancels the drift and the phase within 0.95 ps of the balance, where frozen codes would leave
  4.0-5.7 ps. The gear's slew is 1/256 LSB a cycle, about 80 times the 12.5 LSB a millisecond of
  the drift at 80 ppm.

## The supply's recovery after wake moves the unstable root inside the relock span

- Seen: a linear-near-lock response at beta 1.0 relocks from any error within +-170 degrees in
  16 ns when the wake is quiet. With the ring 2000 ppm slow for the first 20 ns, the slowest start
  was 168.7 degrees and took 48 ns. This is the model, `test_relock_recovery_moves_the_unstable_root_inside`.
- Cause: while the ring runs slow, each window must also remove the slip s, so the unstable root
  sits at 1/2 - s/beta UI (168.5 degrees) instead of 180. Starts close to it escape slowly.
- Fix in the model: the relock grid is 1 degree over the span, then 0.05 degree over the two
  degrees around the slowest point, so a root that moves inside the span is found.
