# JEWIL: injection-locked clock multiplier on ASAP7

JEWIL generates the fabric clock of a network-on-chip switch: a 250 MHz reference multiplied by
N = 12..16 gives 3.0 to 4.0 GHz in eight phases, at 0.7 V +-5 % and 0 to 100 C, on the ASAP7 predictive
FinFET models (pre-layout). A four-stage pseudo-differential ring is pulled into phase once a reference
cycle by gated bipolar injection: a window of T/4, made from the reference edge by two replica ring
stages, pulls stage 0 one way in its first half (UP) and the other way in its second (DN), so the
injection does no work when stage 0 falls at the middle of the window. A digital tracking loop, fed by a
bang-bang sampler on stage 3, keeps the ring's free-running frequency at N * fref by its 11-bit fine
capacitor bank, so that in steady state the injection hardly corrects at all.

The sampler's own offset is cancelled by comparing the ring with itself. The logic drops the injection
of one window in eight. A decision taken after a skipped window (class S) has seen two reference cycles
of free drift, every other one (class I) one cycle. An offset loop moves an 8-bit trim on SCLK until the
class I decisions balance, and the tracking loop moves the fine code until the class S decisions
balance, which puts the free drift at zero whatever the sampler's and SCLK's offsets are.

```
 ref ─► jw_refbuf ─┬──────────────────────────────────────────────► clk_ref (logic)
                   └► jw_pulse: 2 replica stages (same codes), d0 d1 d2
                        ├─ UP = d0·!d1 ─┐  ├─ DN = d1·!d2 ─┐  └─ SCLK (gate copy, 8-bit trim, tap)
 jw_bias ─ VDDR ─►┌─────────────────────▼───────────────────▼──────── jw_ring ───────────────┐
                  │ 4 × jw_stage on one header; jw_inj on every stage (live on stage 0);     │
                  │ jw_cband (5 b) and jw_cfine (11 b) on the nodes; jw_tap on all 8 nodes    │
                  └──────┬───────────────────────┬────────────────────────┬─────────────────┘
                  stage 3 taps             phase-0 tap                 8 nodes
                  jw_sampler ◄─ SCLK       jw_div ÷N                   jw_buf ×4 pairs ─► ph[7:0], FO4
                      │ bb_late                │ div_out
                      ▼                        ▼
  rtl/jw_track (skip pattern, offset and tracking loops on clk_ref; codes leave on its falling edge)
      ─► band[4:0], fine[10:0], trim[7:0], inj_en (one window in 8 skipped)
```

## Results

Each figure names the run that made it and whether it comes from the model or the schematic
(transistors). Nothing analog is drawn on ASAP7, so no figure here comes from an extracted layout.
"Dev run" means the bench named, run from a private copy of the configuration while its part was
built; the full figures of every bench at every corner are in the sign-off run's spec tables
(`build/signoff/jewil/spec/`).

| Row (limit) | Figure | Run |
|---|---|---|
| range_low (<= 3.0 GHz) | fmin 1.77 GHz (tt, 0 C), 1.58 (tt, 100 C), 1.12 (ss, 0 C), 1.00 (ss, 100 C), 2.88 (ff, 0 C), 2.56 (ff, 100 C) | CI run of commit 6470a64 (tuning), schematic |
| range_high (>= 4.0 GHz) | fmax 7.11 GHz (tt, 0 C), 6.30 (tt, 100 C), 5.01 (ss, 0 C), 4.45 (ss, 100 C), 9.88 (ff, 0 C), 8.75 (ff, 100 C) | CI run of commit 6470a64 (tuning), schematic |
| band_overlap (>= 5 %) | 15.2 % (tt, 0 C), 16.8 % (tt, 100 C), 24.0 % (ss, 0 C), 26.8 % (ss, 100 C), 9.5 % (ff, 0 C), 9.9 % (ff, 100 C) | CI run of commit 6470a64 (tuning), schematic |
| lock_tt, lock | met at ff (the model's settling run locks on the null with 8 of 16 class S decisions late, the check run and the frozen run's cycles hold); not met at tt, where the settling run ends at fine null + 2 with 16 of 16 class S decisions late, or at ss, where 6 of 90 class I decisions are late: the trim's walk back from its search outlasts the acquisition gear (design note on the model's settling with skips); the check run holds at every corner | CI run of commit 6470a64 (loop, tt and ff) and loop bench at ss on commit ec8389e, schematic and model |
| static_phase_error (<= 6 ps), ref_spur (<= -32 dBc) | 0.14 ps and -54.0 dBc at ff, locked (fref/8: -68.4 dBc); no value at tt and ss, which do not lock (0.30 ps, -54.2 dBc at tt and 0.23 ps, -52.2 dBc at ss, unlocked) | same runs, frozen run at the null with skips, schematic |
| power (<= 12 mW, tt) | 0.78 mW (frozen run at the null with skips, not a locked run) | CI run of commit 6470a64 (loop, tt), schematic |
| relock (<= 40 ns), tracking_bandwidth (<= 2 MHz) | relock 36 ns (tt), 84 ns (ss, not met, root at +164.0 degrees inside the span), 60 ns (ff, not met, root at -169.5 degrees); the response's kick 0.132, 0.103 and 0.142 of its first harmonic; bandwidth 0.25, 0.24 and 0.21 MHz, computed with the first filter's twin (pending track_bw_filter) | CI run of commit 6470a64 (blocks, tt and ff) and blocks bench at ss on commit ec8389e, model |
| model_phase_step, model_freq_step (<= 20 %) | phase 7.1 % (tt), 9.6 % (ss), 5.1 % (ff); frequency 10.6 %, 13.1 %, 4.2 %; against the frozen run at the null with skips | same runs, model against schematic |

The CI run of commit 6470a64 stopped the blocks and loop benches at ss on a phase-response window
with no stage 3 crossing near SCLK (design note on that window). Commit ec8389e mends it, and the ss
figures come from those two benches run at ss on that commit.

Detector figures (schematic, blocks bench of that CI run): the SCLK trim spans 17.6 ps (tt) and
17.7 ps (ff) with its largest step 0.076 and 0.077 ps, monotonic, and the code that puts the
sampler's balance on the zero-work point lies 5.05 and 5.66 ps inside its range; the residual is
+0.23 ps (tt) and +0.12 ps (ff) against budgets of 0.50 and 0.28 ps; a skip changes the charge on
VDD by -82 and -102 fC.

Block figures (schematic): the phase response's slope beta 0.904 (tt), 0.901 (ss), 0.905 (ff) (sign-off
run of commit 03c10a1, blocks); taps' and buffers' rise-minus-fall delays within 1.0 ps at every corner
and the divider right at N = 12..16 up to 7.3 GHz (tt), 4.7 (ss), 10.4 (ff) (dev runs of the blocks
bench); the fine code monotonic, LSB at most 219 ppm at ss and 4 GHz (sign-off run of commit 055771a,
tuning). The tracking gear's bandwidth is 0.22 MHz (tt), 0.25 (ss) and 0.018 (ff) (model fitted
to the blocks bench of the sign-off run of commit 03c10a1). The design notes in `doc/design-notes/` give each fault met, its
cause and its fix, and `doc/design_review.rst` gives every review finding with its latest result.

The rows not met yet, and every part of the specification not built yet, are listed in
`signoff/pending`, which CI prints.

## Set up and run

The machine needs ngspice (with OSDI and d_cosim), Icarus Verilog, Verilator, Python 3 with numpy, the
ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`, a tool the project needs and does not
ship (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that every failing item is on `signoff/pending`.

The main job, the loop bench at the typical corner with its figures printed (`make loop-ss` runs it at
the slow corner, `make blocks` and `make tuning` run those benches, `make gate-cap` the kit's gate
capacitance behind the datasheet's capacitor areas):

    make loop

The tests, as CI runs them (everything built from source, the unit tests, the netlist lint, then
`signoff run signoff/jewil.toml`, whole):

    make test

`.ci/run` installs what these use (a virtual environment with the packages of `requirements.txt`) and
then calls `make test`.

## Layout of the repository

- `analog/` the leaf blocks, one SPICE subcircuit a file (conventions in `analog/README.md`);
  `analog/top/` the parents `jw_ring` and `jw_core`, which only place leaves.
- `rtl/` the logic (SystemVerilog): the tracking filter `jw_track`.
- `model/` the loop's behavioural model, fitted per corner from the blocks bench, one module for each
  thing it models: the phase response (`prc.py`), tuning, the detector, the filter's twin (`track.py`),
  the per-window map (`window.py`), the settling run, relock, the tracking bandwidth and the step
  comparison.
- `benches/` a Python package: one module a bench (`tuning.py`, `blocks.py`, `loop.py`) over the shared
  deck (`deck.py`), the block runs that the blocks bench calls (`trim.py` for SCLK's trim on the pulse
  block, `residual.py` for the detector's residual and the skip's charge), the measurements
  (`measure.py`), the co-simulation bridge (`cosim.py`, `tb/`), the
  kit cells that benches place (`kit.py`) and the netlist lint; `gate_cap.sp`, a plain deck for the
  kit's gate capacitance a fin.
- `signoff/` the configuration `jewil.toml`, the locked limits `jewil.limits.toml` and `pending`.
- `tests/` unit tests; `doc/` the review table (`doc/design_review.rst`), design notes, the datasheet
  and the tuning curves (`doc/plot_tuning.py` draws `doc/tuning-curves.png`).
