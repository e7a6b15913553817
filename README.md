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
  rtl/jw_ctrl: sequencer, lock detect, standby, registers; jw_track (skip pattern, offset and
  tracking loops on clk_ref; codes leave on its falling edge)
      ─► band[4:0], fine[10:0], trim[7:0], inj_en (one window in 8 skipped)
```

## Results

Each figure names the run that made it and whether it comes from the model or the schematic
(transistors). Nothing analog is drawn on ASAP7, so no figure here comes from an extracted layout.
Every bench figure below comes from one sign-off run, `signoff run signoff/jewil.toml` on commit
09bf9ed (the sign-off run of commit 09bf9ed, the first with the ring's fight-free hold), at all three
corners; its full figures are in that run's spec tables (`build/signoff/jewil/spec/`).
The CI run of commit 01c5a63, with the block runs shared and the tracking run split in two, gave
the same figures at every corner, except the frequency step's, which names it.

| Row (limit) | Figure | Run |
|---|---|---|
| range_low (<= 3.0 GHz) | fmin 1.70 GHz (tt, 0 C), 1.52 (tt, 100 C), 1.07 (ss, 0 C), 0.96 (ss, 100 C), 2.75 (ff, 0 C), 2.45 (ff, 100 C) | tuning, schematic |
| range_high (>= 4.0 GHz) | fmax 6.71 GHz (tt, 0 C), 5.95 (tt, 100 C), 4.74 (ss, 0 C), 4.22 (ss, 100 C), 9.29 (ff, 0 C), 8.24 (ff, 100 C) | tuning, schematic |
| band_overlap (>= 5 %) | 15.5 % (tt, 0 C), 17.3 % (tt, 100 C), 25.2 % (ss, 0 C), 28.2 % (ss, 100 C), 9.4 % (ff, 0 C), 10.2 % (ff, 100 C) | tuning, schematic |
| lock_tt, lock | locked at every corner: the model's settling run meets the lock rule noiseless and with 0.3 ps of sampler noise (margins 0/1, 0/0 and 0/1 LSB at tt, ss and ff), and the tracking run on transistors holds 16 periods in every cycle with no decision against its measured phase | loop, schematic and model |
| static_phase_error (<= 6 ps), ref_spur (<= -32 dBc) | 0.28 ps and -52.5 dBc (tt), 0.99 ps and -48.0 dBc (ss), 0.10 ps and -53.5 dBc (ff); the spur at fref/8 -59.3, -50.3 and -68.6 dBc | loop, the tracking run's 16 injected cycles at the settled codes with jw_track through d_cosim, schematic |
| power (<= 12 mW, tt) | 0.76 mW (0.51 at ss, 1.13 at ff) | loop, same cycles, schematic |
| relock (<= 40 ns), tracking_bandwidth (<= 2 MHz) | relock 68 ns (tt), 88 ns (ss), 68 ns (ff), not met, pending; bandwidth of the tracking gear 0.84, 1.03 and 0.93 MHz | blocks, model |
| model_phase_step, model_freq_step (<= 20 %) | phase 4.8 % (tt), 8.9 % (ss), 7.4 % (ff); frequency (fine written 4 LSB down) 78.6 % (not met, pending), 8.6 % and 18.6 % (CI run of commit 01c5a63) | loop, the lock run and the step run against the model on the logic's codes |

Detector figures (schematic, blocks bench): the SCLK trim spans 17.4 ps (tt), 19.1 ps
(ss) and 17.6 ps (ff) with its largest step 0.078, 0.086 and 0.073 ps, and the code that puts the
sampler's balance on the zero-work point is 123, 134 and 121 of 255, 8.2, 9.3 and 8.0 ps inside its range; the residual is
+0.21, +0.64 and +0.17 ps against budgets of 0.52, 0.90 and 0.30 ps.

Block figures (schematic, blocks bench): the phase response's slope beta 0.913 (tt), 0.908 (ss),
0.911 (ff), and its kick 0.118, 0.087 and 0.126 of its first harmonic; the unstable root lies
inside the wake's span at every corner (-166.3, -167.7 and -169.1 degrees), so relock is set by a start next to it.
The ring's fight-free hold draws 0.079 mW in standby against 0.743 mW running at tt (0.069/0.499 at ss,
0.114/1.114 at ff), and the wake runs +2650 (tt), +4130 (ss) and +1570 ppm (ff) fast in its first
reference cycle while Cdp recharges through Rp. The taps'
and buffers' rise-minus-fall delays are within 1.0 ps at every corner and the divider is right at
N = 12..16 up to 7.3 GHz (tt), 4.7 (ss), 10.4 (ff) (dev runs of the blocks bench); the fine code is
monotonic, its LSB at most 218 ppm at ss and 4 GHz (tuning bench at every corner on commit 17bd777).

The jitter estimate (model, the blocks bench in the CI run of commit 01c5a63, integrated from 10 kHz
to 125 MHz at 4 GHz with a noiseless reference): jitter_ps 0.57 ps (tt), 0.83 ps (ss) and 0.41 ps
(ff) against 3 ps, and 0.64, 0.88 and 0.51 ps with the stated reference profile. The locked ring
gives 0.46, 0.62 and 0.36 ps, the tracking loop's dither 0.32, 0.54 and 0.19 ps and the pulse path
0.10, 0.13 and 0.08 ps; the sampler decides with 55, 78 and 39 fs rms (jitter part alone on commit
6aab21a), and the dither with that noise came out no wider than without it (jitter_sampler_ps 0). It is an estimate
from simulated sensitivities and device noise, not a measured random jitter.

The logic's directed cases (lock on the votes, writes while locked, standby in every state, the
band ends, reset) run in Icarus around a behavioural ring in `make unit`, and the logic bench
(`make logic`) runs jw_ctrl in cocotb with every loop closed around the ring's model, edge by edge,
with the Icarus reset test. The design notes in
`doc/design-notes/` give each fault met, its cause and its fix, and `doc/design_review.rst` gives
every review finding with its latest result.

The benches' cost in the CI run of commit 01c5a63 (CPU minutes, tt / ss / ff): loop 92.8 / 88.8 /
128.3, of which 43.7 / 42.5 / 57.6 are the null search and block runs that it made for both benches
and 49.1 / 46.3 / 70.7 its two tracking runs; blocks 4.7 / 4.5 / 6.7 (the jitter estimate's runs and
the cold starts); tuning 3.5 to 4.9 a corner and temperature; logic 3.5; flow 22.7. The budgets are
10 for blocks, 25 for loop, 5 for tuning and logic and 20 for flow. That CI run took 86 minutes of
wall time on 8 cores (117 on commit 1cc6d66, before the block runs were shared and the tracking run
split), the ff loop bench the longest job at 73 minutes. ff runs at a 2 ps step, tt and ss at 3 ps.

The rows not met yet, and every part of the specification not built yet, are listed in
`signoff/pending`, which CI prints.

## Set up and run

The machine needs ngspice (with OSDI and d_cosim), Icarus Verilog, Verilator, Python 3 with numpy and
cocotb, the ASAP7 kit under `$PDK_ROOT`, Yosys with read_slang, OpenROAD and the OpenROAD flow's
scripts with their asap7 platform under `$FLOW_HOME`, and the sign-off command `signoff`, a tool the project needs and does not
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
- `rtl/` the logic (SystemVerilog), one module a file under the top `jw_ctrl`: the registers
  (`jw_regs`), the sequencer with standby and wake (`jw_seq`), the window count with its Gray crossing
  (`jw_count`, `jw_window`), lock detection (`jw_lock`) and the tracking filter `jw_track`, which the
  loop bench runs alone through d_cosim. `rtl/jw_ctrl.sdc` holds its timing constraints for the
  flow. `tests/rtl/` holds its Icarus testbenches.
- `model/` the loop's behavioural model, fitted per corner from the blocks bench, one module for each
  thing it models: the phase response (`prc.py`), tuning, the detector, the filter's twin (`track.py`),
  the per-window map (`window.py`), the settling run, relock, the tracking bandwidth, the step
  comparison and the jitter estimate's shaping and integration (`jitter.py`). `ring.py` is the ring,
  divider and sampler that drive the logic's cases edge by edge, with each corner's parameters in
  `corners.toml`, generated by `corners.py` from a sign-off run's tuning and blocks logs.
- `benches/` a Python package: one module a bench (`tuning.py`, `blocks.py`, `loop.py`) over the shared
  deck (`deck.py`), the block runs that the blocks bench calls (`trim.py` for SCLK's trim on the pulse
  block, `residual.py` for the detector's residual and the skip's charge, `jitter.py` for the charge kicks and
  the devices' noise of the ring, the pulse path and the sampler), the measurements
  (`measure.py`), the co-simulation bridge (`cosim.py`, `tb/`), the
  kit cells that benches place (`kit.py`) and the netlist lint; `gate_cap.sp`, a plain deck for the
  kit's gate capacitance a fin.
- `flow/` the logic's layout: `run.sh` takes jw_ctrl through the stock OpenROAD flow on asap7
  (`config.mk`, the flow's SDC `jw_ctrl.sdc` and a techmap for STOP's flop) in a build folder, and
  `timing.tcl` times the routed block at the slow and fast corners, one at a time. The flow bench
  (`benches/flow.py`, `make flow`) runs both. `image.tcl` draws `doc/jw_ctrl_layout.png` from the
  bench's last run (`make layout-image`, openroad's own viewer offscreen).
- `signoff/` the configuration `jewil.toml`, the locked limits `jewil.limits.toml` and `pending`.
- `tests/` unit tests, the logic's cocotb cases (`tests/logic/`, with their listed misses in
  `misses.toml`), Icarus testbenches (`tests/rtl/`) and the planted faults (`tests/faults/`); `doc/` the review table (`doc/design_review.rst`), design notes, the datasheet,
  the tuning curves (`doc/plot_tuning.py` draws `doc/tuning-curves.png`) and the jitter's sources
  (`doc/plot_jitter.py` draws `doc/jitter-sources.png` from a blocks bench run's log).
