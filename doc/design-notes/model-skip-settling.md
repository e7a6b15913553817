# Settling run with skips: the offset search runs at the preset's drift

The model's settling run (model/settle.py) starts at the null + 8 LSB with the trim at mid-code, and
the offset loop's binary search runs first, in the first eight skip periods, with tracking off. At
+8 LSB the ring drifts about 3.3 ps a reference cycle, so the class I phase sits about d/β late of
the zero-work point and the search puts the balance there. On a sampler 6 ps early with a 0.1 ps
trim step the search ended near code 222 against 188 for the null.

With a 24-decision acquisition gear the loop did not lock in the model: the trim walks back one step a
skip period, the tracking loop follows it at d = b·β/(1 + β), and the tracking gear (1/64 LSB a group
of four class S decisions) froze fine 2 LSB off the null with every class S decision late. The
acquisition gear now lasts 48 class S decisions, which lets the trim return before the tracking gear
starts; the run then takes 634 reference cycles and locks (unit test at β = 0.95 and 0.7). The
tracking gear alone moves too little over a lock window to bring d onto r, so a residual is tracked
within the acquisition gear's dither only. A search taken after the acquisition gear, or a second
search when the gears change, would shorten the run; that is the logic's choice.

## At tt with the measured detector

The loop bench at tt (`signoff sim` on commit fee8ba9) fitted the model to its block runs (beta
0.903, the first form's offset +3.65 ps at trim code 128, r = +0.23 ps, trim step 0.070 ps) and the
settling run did not lock: fine ended at the null + 2 and the trim at 96, with 16 of 16 class S
decisions late in the judged span. The trim's search at +8 LSB lands about 60 codes from the null's
balance, and 48 class S decisions of the acquisition gear are about 380 reference cycles, fewer
than the 60 skip periods the trim needs to walk back.

We ran the settling run again with that run's figures and a sine response of the same beta (model
only, `model.settle.settle`, seed 1), changing only the schedule:

| Acquisition gear (class S decisions) | Tracking gear | Locked | Fine, trim | Cycles |
|---|---|---|---|---|
| 48 | 1/64 LSB a group of 4, 24 decisions | no, 16 of 16 late | null + 2, 93 | 634 |
| 48 | 1/64 LSB a group of 4, 256 decisions | no, 14 of 16 late | null + 1, 83 | 2490 |
| 300 | 1/64 LSB a group of 4, 24 decisions | yes, 5 of 16 late | null, 75 | 2650 |
| 48 | 1/8 LSB a decision, 128 decisions | yes, 8 of 16 late | null + 1, 78 | 1466 |
| 48 | 1/16 LSB a decision, 512 decisions | yes, 8 of 16 late | null + 1, 80 | 4538 |

So the detector's parts allow lock at tt, and what is missing is a schedule in which the trim has
come back before the fine code is judged. The choice belongs with the sequencer (a second offset
search after the acquisition gear would save most of the walk), and it must be carried into the RTL
and its twin together, so it was not changed here; the sign-off run of commit 6470a64 runs the
schedule in the first row.

## Second attempt: a tracking gear that follows the trim

The settling run now keeps the 48-decision acquisition gear and runs the tracking gear at 1/8 LSB a
class S decision (cfg_shift_trk 3, M = 1) for 128 decisions, so fine follows the trim while it walks
back from its search, and the lock rule judges the last 16 of them. The filter already takes both
settings as inputs, so the RTL and its twin are unchanged. A run takes 1466 reference cycles.

We ran the settling run (model only, `model.settle.settle`) on the block figures of three sign-off
runs: tt and ff from the CI run of commit 6470a64 (loop bench's beta, fine LSB, first-form offset,
trim step, residual and null, with the blocks bench's 24-point phase response), and ss from the loop
and blocks benches at ss on commit ec8389e. Seeds 1, 2 and 3 each:

| Corner | Old schedule (tracking 1/64 LSB a group of 4, 24 decisions) | New schedule | Fine, trim (new) |
|---|---|---|---|
| tt | not locked at seeds 1, 2, 3 (16, 1 and 16 of 16 class S late) | locked at 1, 2, 3 | null + 1, 78-79 |
| ss | not locked at seeds 1, 2, 3 (6, 1 and 0 of 90 class I late) | locked at 1, 2, 3 | null + 1, 83 |
| ff | locked at 1, 2, 3 | locked at 1, 2, 3 | null or null + 1, 85-88 |

Longer tracking stretches (192 and 256 decisions) and a 64-decision acquisition gear locked at
every corner and seed as well. Fine sits one code above the null at tt and ss because the loop
settles the drift at the residual r, which is about half an LSB's slip there. The unit test
`test_long_trim_walk_still_locks` holds the case of a trim that walks back about 50 codes.

The tracking gear's bandwidth rises with its step. The blocks bench now prints it for the
skip-referenced filter (one vote a skip period, `model.bandwidth.skip_track_bw_mhz`): on the same
figures it is 0.82 (tt), 0.94 (ss) and 0.91 MHz (ff) for this gear, against 0.03 MHz for the old
one, and within the 2 MHz limit. These are model figures, not a sign-off run.

In the CI run of commit 5080847 the settling run locked at every corner on the loop bench's own
fitted model (11, 8 and 7 of 16 class S decisions late at tt, ss and ff, fine one code above the
null), and the whole loop locked at tt and ss. At ff the check run on transistors missed (design
note on the ff check run's first skip).

## The lock rested on an assumed sampler noise

The settling run added 0.3 ps rms of sampler noise that no bench measures, and it was judged with
that noise only. On a made-up corner (beta 0.9, LSB 150 ppm, sampler 6 ps early, 0.1 ps trim step)
the noiseless run misses the lock rule that the noisy run meets at r = +1.0 ps, and the other way
round at r = -1.5 ps. Fine parks 3 LSB from the null in the run that misses. The model's schedule
was also its own list of stages, with an eight-period offset search, while the logic's bench top
searches for ofs_acq = 7 periods after a reset cycle and counts its gears in class S decisions as
jw_loop_top.sv does.

The settling run now drives the bench top's twin (model/track.py's LoopTop) configured with the
keywords that the loop bench's closed deck writes into the logic (SETTLING_LOGIC in
benches/loop.py, built from the gear constants in model/settle.py, SKIP_K and cosim.OFS_ACQ_MAX),
and a unit test holds the two equal. It runs noiseless and with 0.3 ps (seed 1), and both must
lock for model_locked. With the offset loop held there is no logic setting, so that unjudged SPE
figure still comes from the filter's twin driven stage by stage with the same gears. A run now
takes 1459 reference cycles.

We print the margin in whole LSB for each run: the lock rule's 2 LSB less the largest distance of
fine from the null over the 16 judged cycles. A margin of 0 means one more code of offset fails the
rule, and a negative margin is a miss. The bench also prints each run's mean fine offset over those
cycles, in fractional LSB, and model_margin_lsb, the smaller of the two margins.

Without noise the tracking gear's limit cycle is one whole LSB wide (fine alternates at every class
S decision), so the noiseless run's code sits between two codes, and a residual of about half an
LSB's slip moves it to null + 1 and null + 2. We ran the settling run on the detector figures of the
CI run of commit 5080847 (fine LSB, first form's offset, trim step as range/255, r) with a sine
response of assumed beta 0.7 and 0.9, seeds 1 to 3 (model only, not a bench run):

| Corner | Noiseless | 0.3 ps noise | Fine, trim (noisy) |
|---|---|---|---|
| tt (125 ppm, +3.71 ps, r +0.20 ps) | locked, margin 0 | locked, margin 1 | null + 1, 77-80 |
| ss (215 ppm, +4.15 ps, r +0.50 ps) | locked, margin 0 | locked, margin 1 | null + 1, 80-89 |
| ff (70 ppm, +3.21 ps, r +0.13 ps) | locked, margin 0 | locked, margin 1 or 2 | null or null + 1, 83-85 |

So every corner would still lock, but the noiseless run has no code of margin: one LSB more of
residual slip fails it. The loop bench has not yet been run with this judgement.
