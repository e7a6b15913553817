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
