# Loop bench: the two-run form at every corner

**What was seen.** With the null taken from settled runs, the closed lock run (35 reference
cycles, 12 in the acquisition gear, 6 in the tracking gear and 16 measured, preceded by 8 ns of
settling) cost 47 of the loop bench's 62 CPU minutes at tt on a loaded machine. The bench must also
run the blocks bench's runs (about 30 CPU minutes) and the frozen run for the model comparison
(20 windows, about 25), and ff needs a 2 ps step. Run side by side at three corners with the blocks
and tuning benches, that is over two hours of wall time on eight cores.

**Fix.** CI runs the specification's two-run form at every corner. The settling run is the loop on
the model fitted from the same bench's block runs (phase response, tuning slope, sampler balance),
with the filter's bit-exact twin, from null + 8 LSB and 90 degrees late of the zero-work point through
the lock run's gears and cycle counts, judged by the same lock rule. The transistor run is the
tracking run: the whole core with jw_track through d_cosim at the settled fine and trim codes, in
the tracking gear with the offset loop running and one window in eight skipped (windows 5, 13, 21
and 29). It runs 34 reference cycles in three parts:

| Windows | Part | Figures |
|---|---|---|
| 0-11 | phase step: the first window 90 degrees late of the model's locked phase | `phase_step_err_pct` |
| 8-25 | in lock, 16 injected cycles | `spe_ps`, `spur_dbc`, `dj_pp_ps`, `power_mw`, `spur_fref_k_dbc` (windows 8-23) |
| 26-33 | frequency step: the logic writes fine 4 LSB down on window 26's falling edge | `freq_step_err_pct` |

The model is run through the same sequence on the codes the logic put out, window by window, and
with the same skips. For the phase step it starts at the transistors' first phase. For the frequency
step it first runs 16 skip periods from its settled phase on the code before the write, and each
side's phase is taken against its own at the write. The write goes below the settled code so that
the decisions after it are early, against the late ones of the start: the run judges every clear
decision against its measured phase (design note on the check with a dead detector). `locked` is 1
only when the settling run locks and every check of the tracking run holds, and the in-lock figures
print under their row names only then (with `_unlocked` appended otherwise). `make loop-closed` runs
the whole closed loop from the settling run's start.

The phase step and the lock span share windows 8 to 11. In the model a start 90 degrees off settles to
well under a tenth of a degree in seven injected windows, and a separate lock span would add 12 cycles.
