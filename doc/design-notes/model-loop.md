# Behavioural loop model (model/jw_loop.py): failures met and fixed

## The phase equation as first written ran the loop away from lock

- Failed: with the drift term written `+ N (f_free - N fref) / f_free` (the form in the plan) and
  the sampler and filter signs of the RTL (late -> fine down -> less C -> faster ring), the loop
  did not lock. Run in `/tmp/jw/model` (`literal_sign.py`, beta 0.7, lsb 0.0003, start null + 8,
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
  from null, at every A, T and shift_trk in the grid (`/tmp/jw/model/grid.py`, `robust.py`). It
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
  `/tmp/jw_model/try.py` and the test itself, with a 24-point sine table and no frequency error.
- Cause: the map decays by (1 - beta) a cycle where Adler's flow decays by exp(-beta). Near the
  unstable root it escapes by (1 + beta) where the flow escapes by exp(beta). Each rate differs by
  about beta/2. From 170 degrees the two errors nearly cancel, but from 90 degrees only the decay
  is left. The relock also ends at a window's corrected phase, which saves up to one cycle.
- Fix: the test now allows one cycle plus beta/2 of the closed form. It checks starts of 30, 90,
  150 and +-170 degrees at beta 0.05, 0.1 and 0.2. The model was right.

## Open: at its noise floor the tracking gear is far wider than 2 MHz

- Seen: `track_bw_mhz` with no noise figure linearises the bang-bang gain at the phase wander of
  the loop's own code dither. We ran the model with a sine table at beta 0.95 (model figures from
  `/tmp/jw_model/track_gears.py`, not from a blocks run). The unity-gain frequency in MHz was:

  | Tracking gear (shift) | Floor, 103 ppm | 1 ps, 103 ppm | 2 ps, 103 ppm | 2 ps, 149 ppm |
  |---|---|---|---|---|
  | 2 (loop bench) | 24.7 | 3.44 | 1.72 | 2.49 |
  | 3 | 16.9 | 1.72 | 0.86 | 1.24 |
  | 4 | 14.4 | 0.86 | 0.43 | 0.62 |
  | 6 | 3.63 | 0.22 | 0.11 | 0.16 |

- Cause: the sampler's linearised gain is sqrt(2/pi)/sigma votes a UI. The dither's own wander is
  only 0.06-0.2 ps, so with nothing else the gain is very high. Random timing noise of 1-2 ps
  lowers it 10-20 times.
- Not fixed here: the figure needs the jitter estimate's noiseless-reference figure as noise_ps.
  Until that figure exists, blocks.track_bw_mhz prints the floor, which is an upper bound.
  Even at 2 ps the loop bench's gear 2 is over 2 MHz at an ss-like 149 ppm LSB.

## The supply's recovery after wake moves the unstable root inside the relock span

- Seen: a linear-near-lock response at beta 1.0 relocks from any error within +-170 degrees in
  16 ns when the wake is quiet. With the ring 2000 ppm slow for the first 20 ns, the slowest start
  was 168.7 degrees and took 48 ns. This is the model, `test_relock_recovery_moves_the_unstable_root_inside`.
- Cause: while the ring runs slow, each window must also remove the slip s, so the unstable root
  sits at 1/2 - s/beta UI (168.5 degrees) instead of 180. Starts close to it escape slowly.
- Fix in the model: the relock grid is 1 degree over the span, then 0.05 degree over the two
  degrees around the slowest point, so a root that moves inside the span is found.
