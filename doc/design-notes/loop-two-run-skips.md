# Loop bench: the two-run form with the skip-referenced detector

The loop bench judges lock in two runs, because a closed transistor run long enough for the lock
rule (16 class S decisions at K = 8 is 128 reference cycles, after the offset search and both gears)
would cost hours a corner. Both runs use what the same bench measured at the corner: the null search,
then every block run of the blocks bench (phase response, sampler, trim, residual, wake and the rest),
then the model fitted from them.

## Settling run (model)

The model (phase response, tuning line, trim step and residual r from this bench's block runs) runs
with the filter's bit-exact twin from the null + 8 LSB, the trim at mid-code (128) and stage 0 90
degrees late of the zero-work point, through the offset search and both gears, whose lengths are
counted in class S decisions. It is judged by the lock rule over the last 16 class S decisions and
the class I decisions of the same span, and it prints the counts it judged (`model_lock_*`), the
codes it settled at (`settled_fine`, `settled_trim`) and the cycles it ran (`settling_cycles`). The
same run with the offset loop held at mid-code prints `model_spe_trim_mid_ps`, which is not judged.

The blocks bench hands the model the residual r but not the trim's step, so the loop bench takes
it from the trim's figures: the chord of SCLK's delay from the code of the phase-response run (128)
to the code whose SCLK meets the zero-work point (`trim_needed_code`), which is the stretch the
offset loop walks. Where those two codes lie within 8 of each other the chord over the whole range
serves instead. The bench prints the step it used (`model_trim_step_ps`).

## Check run (schematic with the logic)

The whole core with jw_track through d_cosim runs ten reference cycles from the settled trim and
4 LSB above the settled fine code, started at the model's locked phase for that code. The logic is
built with K = 4 and its skip phase preset, so that its third and seventh windows are skipped and
two class S decisions fall inside the ten cycles (at K = 8 the run would hold one). The bench judges:

| Check | Pass |
|---|---|
| Phase-0 periods | exactly N in every cycle |
| Skipped windows | INJEN low at windows 2 and 6 (counted from 0), no others |
| Class S decisions | at windows 3 and 7, each moving fine toward the settled code |
| Jump over each skip | the model's sign, at least half its size |
| Phase removed by the window after it | the model's sign, at least half its size |

The model's jump comes from the codes the logic put out, and its correction is the phase response at
the measured phase, against the phase the window removed on transistors (the same fit that gives
the phase response's table). A wrong sign anywhere in the chain (the ring's drift, the injection's
pull, the sampler, the filter) fails the run. `locked` is 1 only when the settling run and the check run both hold.

## Frozen run (schematic, tracking frozen)

The step comparison's run now starts at the settled fine and trim codes, with INJEN low one window
in eight (windows 3, 11 and 19), driven through a kit inverter in the middle of REF's low half. It
holds 16 windows from a 90 degree start, then 8 after a +4 LSB step. The model it is compared with
skips the same windows (a skipped window removes nothing), and for the frequency step it first runs
16 skip periods at the settled code so that it starts from its own periodic state. The windows 8 to
15 are one whole skip period in lock, over which `spe_ps`, `spur_dbc`, `dj_pp_ps`, `power_mw` and
the spur at fref/8 (`spur_fref_k_dbc`, each phase's worse sideband at 31.25 MHz, the worst phase)
are taken. The SPE averages every cycle of the period, the skipped one included, since that is the
correction the output sees once a reference cycle. The phase step gained four windows for this
(from 12), so that no run was added.

## Windows referred to the reference edge

The replica's d1 comes about 2 ps early in a skipped window at tt, because the stopped gate chains
load its tap less (found in the residual run; see the note on the detector's residual). The ring
does not move with it, so a phase read against that window's own d1 would shorten the jump over
every skip by 2 ps, about the whole drift at 4 LSB off the null at tt, and the check run's sign
would be left to chance. Both transistor runs therefore refer every window to its reference edge
plus the injected windows' median lag to d1, as the residual run does, and print the skipped
windows' shift (`check_skip_d1_shift_ps`, `frozen_skip_d1_shift_ps`).

## The logic's first decision in the deck

**What was seen.** The first check run at tt skipped windows 1 and 5 instead of 2 and 6, and its
class S decisions fell at windows 2 and 6. The bench top releases its reset on clk_ref's second
rising edge, and the skip preset had been set for a first decision in window 1.

**Cause.** In the deck the bridge gives clk_ref one rising edge at time zero, before the first
reference edge, so the logic's first decision falls in window 0.

**Fix.** The skip preset is set for a first decision in window 0, and the check run fails when a
window 0 decision is missing from the trace or the skipped windows read from INJEN differ from the
planned ones. Read again by hand with the skips where they fell, the same waveforms gave the phase
jumping +2.41 ps (later) over both skips, as a ring 2 to 4 LSB slow must, and the windows after
them moving it back by 0.41 and 2.43 ps.

## Cost

Both transistor runs need the settled codes, which need the model, which needs every block run, so
they run side by side after the block runs rather than beside them. The bench prints
`core_minutes_null`, `_blocks`, `_check`, `_frozen` and `_total`. The sign-off sim of the loop
bench at tt on commit fee8ba9 (schematic and model) took 74.6 core minutes: null 14.0, block runs
26.2, check run 13.8 and frozen run 20.6, against a budget of 25. Its check run held (both class S
decisions moved fine toward the settled code, jumps of +2.83 and +2.41 ps against the model's +3.19
and +2.68, corrections of 4.92 and 4.62 ps against 4.84 and 4.45), while the settling run on the
model did not lock (16 late of 16 class S decisions at fine null + 2), so `locked` read 0.

The closed form (`make loop-closed`, `make loop-n12`) was removed: its lock rule read the last 16
reference cycles, which at K = 8 hold two class S decisions.
