# Review table

The findings of the design review of the architecture (R1-R11), each with the test or run that covers
it and its latest result. "Not built yet" means that the test or run does not exist yet; such items
stand on `signoff/pending`. Figures name their run; all transistor figures are from the schematic.

| Finding | Test or run | Latest result |
|---|---|---|
| R1 one-polarity injection | Structure: gated bipolar window from the replica's d0, d1, d2 (`analog/jw_pulse.sp`), the same cell `analog/jw_inj.sp` on every stage, sampler on stage 3 at d0 through a tap-matched SCLK. Runs: the blocks bench's 24-point phase response; relock from -170..+170 degrees in the model; `loop.spe_ps` | Structure built. The 24-point phase response and the model's relock are not built yet. `loop.spe_ps`: 3.69 ps at tt, 3.51 ps at ss (loop bench, schematic) |
| R2 loads and mismatch on the spacing | Structure: jw_inj on every stage (tied off on 1-3), one jw_tap on every node, one header for the ring, keepers at 20-25 % of the drivers, two-stage buffers, fine bits F0-F2 on one pair only. Runs: the mismatch bench (16 seeds at ss); the loop bench's nominal spacing | Structure built. Mismatch bench not built yet. Nominal spacing from the loop bench: 9.0 ps at tt in lock at the FO4 loads, over the 3 ps limit before any mismatch (open, on `signoff/pending`) |
| R3 overlap direction | Unit test on a tuning table with a 2 % gap in both code orders (must print -2 %) | Not built yet (comes with the tuning bench) |
| R4 the loop bench must show the tracking loop acting | The loop bench: null code found on the same deck with injection off, preset null + 8 LSB, 90 degree output phase error, acquisition then tracking gear, lock needs fine within +-2 LSB of the null code and balanced votes; fine-code trace | At tt the loop converged from null + 8 LSB and 64 degrees to the null code (1123-1124 against 1123) with 8 late votes of 16: `loop.locked` = 1. At ss it held phase with the code 5-6 LSB above null (pending). A sign inversion that must not lock is not planted yet (the [[fault]] comes with its own step); the behavioural model shows an inverted sampler running away from the null code (`tests/unit/test_model_loop.py`) |
| R5 temperature drift to a rail | The tuning bench's 0-100 C drift; a cocotb ramp through band hops | Not built yet |
| R6 band search beyond the hold range | Cold start at N = 12..16 at every corner; a cocotb case with the target between bands; the divider at the ring's highest frequency | Not built yet (sequencer). The divider's own run at ff, 0 C, 7.5 GHz counts N = 12 and 16 (block run outside the sign-off, schematic) |
| R7 lock detection across clock domains | cocotb cases: div_out at the sampling edge, N +- 1, every field out of range | Not built yet |
| R8 runts at mode changes | Structure: a glitch-free enable in each jw_buf (EN taken only while the input is low), STOP only in stage 0's stopped state, wake released by the pulse path. Run: transistor standby and wake, shortest output pulse | Structure of the enable built; the standby-and-wake run and the standby logic are not built yet |
| R9 fine bank codes and margins | Structure: 11-bit fine bank, LSB target 0.03 % at ss 4 GHz. Run: the tuning bench's LSB, range and monotonicity | Structure built. The loop bench prints the LSB at its band at each corner it runs: 103 ppm at tt (band 7), 149 ppm at ss (band 0). Tuning bench not built yet |
| R10 simulation cost | Each bench prints its CPU minutes (`core_minutes`) | 37.1 CPU minutes at tt, 35.4 at ss (target 12; over, on `signoff/pending`) |
| R11 codes on the injection window | The codes leave the logic on clk_ref's falling edge (`rtl/jw_track.sv`); the loop bench prints when the fine code lines move against d0 (`fine_move_after_d0_ns_min`, `_max`) | 2.015-2.018 ns after d0 at tt, 2.017-2.020 ns at ss |
