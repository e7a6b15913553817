# JEWIL datasheet (pre-layout, ASAP7 predictive models)

Injection-locked clock multiplier: 250 MHz reference, N = 12..16, 3.0-4.0 GHz in eight phases,
0.7 V +-5 %, 0-100 C. Nothing analog is drawn on ASAP7: every figure below is from the schematic
(transistors, ideal R and C with the corners' spread, 0.15 fF of wire load on every net) unless it says
model. Each figure names the run that made it.

## Interface (analog/top/jw_core.sp)

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.7 V core supply; the phase buffers and the divider are on VDD |
| REF | in | 250 MHz reference |
| INJEN | in | injection enable (logic: inj_en) |
| ARM | in | ring release; low holds the ring stopped with its codes |
| OE | in | phase-buffer enable, glitch-free in each buffer (taken only while its input is low) |
| DIVRSTB | in | divider reset, active low |
| B0..B4, F0..F10 | in | band and fine capacitor codes; code 0 is the fastest band, a higher fine code is slower |
| N0..N4 | in | division ratio, 12..16 |
| PH0..PH7 | out | the eight phases, T/8 apart in that order, each into a fanout-of-four load |
| CLKREF | out | the buffered reference, to the logic |
| BBLATE | out | the bang-bang sampler's decision, 1 = ring late |
| DIVOUT | out | the divided clock, to the logic |

The logic (rtl/jw_track.sv) takes one vote a reference cycle on clk_ref's falling edge and moves the
fine code by 1 LSB a vote in the acquisition gear and 1/4 LSB in the tracking gear used by the loop
bench; the codes leave the logic on that falling edge, 2 ns after the injection window.

## Closed loop at N = 16, 4 GHz (bench loop, schematic)

Runs: `signoff sim signoff/jewil.toml loop --corner tt` and `--corner ss` (schematic), final blocks.

| Figure | tt | ss |
|---|---|---|
| locked (the loop's lock criterion) | 1 | 0 (fine code 5-6 LSB above null) |
| static phase error | 3.69 ps | 3.51 ps |
| reference spur, worse sideband | -36.6 dBc | -37.9 dBc |
| core power with eight buffers (FO4 loads on their own supply) | 0.76 mW | 0.53 mW |
| band, null fine code, fine LSB | 7, 1123, 103 ppm | 0, 961, 149 ppm |
| ring supply VDDR | 0.672 V | 0.636 V |
| settling from 64 / 48 degrees late (delay within 2.5 ps) | 40 ns | 24 ns |
| nominal eight-phase spacing error, phase-0 duty error (FO4 loads) | 9.0 ps, 3.7 % | 9.2 ps, 3.5 % |
| fine code lines move after d0 | 2.015-2.018 ns | 2.017-2.020 ns |

## Not yet characterised

Tuning range and band overlap over temperature, the phase response at ss and ff, mismatch (phase
spacing, duty, SPE), jitter, relock from standby, the tracking bandwidth and the cold start are not
measured yet; `signoff/pending` lists each with its reason.
