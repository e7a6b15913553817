# JEWIL: injection-locked clock multiplier on ASAP7

JEWIL generates the fabric clock of a network-on-chip switch: a 250 MHz reference multiplied by
N = 12..16 gives 3.0 to 4.0 GHz in eight phases, at 0.7 V +-5 % and 0 to 100 C, on the ASAP7 predictive
FinFET models (pre-layout). A four-stage pseudo-differential ring is pulled into phase once a reference
cycle by gated bipolar injection: a window of T/4, made from the reference edge by two replica ring
stages, pulls stage 0 one way in its first half (UP) and the other way in its second (DN), so the
injection does no work when stage 0 falls at the middle of the window. A digital tracking loop, fed by a
bang-bang sampler on stage 3, keeps the ring's free-running frequency at N * fref by its 11-bit fine
capacitor bank, so that in steady state the injection hardly corrects at all.

```
 ref ─► jw_refbuf ─┬──────────────────────────────────────────────► clk_ref (logic)
                   └► jw_pulse: 2 replica stages (same codes), d0 d1 d2
                        ├─ UP = d0·!d1 ─┐  ├─ DN = d1·!d2 ─┐  └─ SCLK (matched to the gates and a tap)
 jw_bias ─ VDDR ─►┌─────────────────────▼───────────────────▼──────── jw_ring ───────────────┐
                  │ 4 × jw_stage on one header; jw_inj on every stage (live on stage 0);     │
                  │ jw_cband (5 b) and jw_cfine (11 b) on the nodes; jw_tap on all 8 nodes    │
                  └──────┬───────────────────────┬────────────────────────┬─────────────────┘
                  stage 3 taps             phase-0 tap                 8 nodes
                  jw_sampler ◄─ SCLK       jw_div ÷N                   jw_buf ×8 (EN) ─► ph[7:0], FO4
                      │ bb_late                │ div_out
                      ▼                        ▼
  rtl/jw_track (tracking filter on clk_ref; codes leave on its falling edge) ─► band[4:0], fine[10:0]
```

## Results

Each figure names the run that made it and whether it comes from the model or the schematic
(transistors). Nothing analog is drawn on ASAP7, so no figure here comes from an extracted layout.

The closed loop at N = 16, 4 GHz, from `make loop` (`signoff sim signoff/jewil.toml loop --corner tt`)
and the same bench at the other corners (`--corner ss`, `--corner ff`); every analog block as
transistors (schematic), the tracking filter's RTL in the loop through d_cosim on Icarus. The locked
row and limit is in the first column; "pending" means the row is listed on `signoff/pending`.

| Row (limit) | tt | ss | ff |
|---|---|---|---|
| lock_tt, lock: `loop.locked` (1) | **1** | 0 (pending: fine 5-6 LSB above null) | 0 (pending: fine 5 LSB below null) |
| static_phase_error: `loop.spe_ps` (<= 6 ps) | 3.69 ps | 3.51 ps | 4.73 ps |
| ref_spur: `loop.spur_dbc` (<= -32 dBc) | -36.6 dBc | -37.9 dBc | -34.9 dBc |
| power: `loop.power_mw` (<= 12 mW, tt) | 0.76 mW | (0.53 mW) | |
| model_phase_step, model_freq_step | pending: no model yet | | |

Other figures of the same runs (tt / ss): band 7 / 0; null fine code 1123 / 961; fine LSB 103 / 149 ppm;
preset null + 8; start 64 / 48 degrees late; the delay settled within 2.5 ps 40 / 24 ns after the first
edge and moved 0.03 / 0.58 ps over the last 16 cycles; fine code over them 1123-1124 / 966-967; 8 / 5
late votes of 16; the fine code lines move 2.015-2.018 ns after d0 (R11); nominal eight-phase spacing
error 9.0 / 9.2 ps and phase-0 duty error 3.7 / 3.5 % at the FO4 loads; the bench's own cost 37.1 / 35.4
CPU minutes. The ff column is from the clean-clone run of `.ci/run` (`signoff run`, commit be5eed5,
51.7 CPU minutes at a 2 ps step; with the earlier 10-fin SCLK trim ff had locked, fine 1134-1135
against null 1136). `lock` is on `signoff/pending` for ss and ff.

Block figures from the designers' own block decks (sampler offset, divider ranges, buffer delays, ring
end points) are in `doc/design-notes/`; they come from hand-run decks that are not benches of the
sign-off, and are not repeated here as results.

The rows not met yet, and every part of the specification not built yet, are listed in
`signoff/pending`, which CI prints.

## Set up and run

The machine needs ngspice (with OSDI and d_cosim), Icarus Verilog, Verilator, Python 3 with numpy, the
ASAP7 kit under `$PDK_ROOT`, and the sign-off command `signoff`, a tool the project needs and does not
ship (`signoff help`). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that every failing item is on `signoff/pending`.

The main job, the closed loop at the typical corner with its figures printed:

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
- `benches/` a Python package: one module a bench (`loop.py`) over the shared deck (`deck.py`), the measurements (`measure.py`), the co-simulation bridge
  (`cosim.py`, `tb/`), the kit cells that benches place (`kit.py`) and the netlist lint.
- `signoff/` the configuration `jewil.toml`, the locked limits `jewil.limits.toml` and `pending`.
- `tests/` unit tests; `doc/` the review table (`doc/design_review.rst`), design notes and the datasheet.
