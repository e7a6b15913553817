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
| T0..T7 | in | SCLK's trim (logic: trim), about 0.07 ps a code, a higher code clocks the sampler later |
| N0..N4 | in | division ratio, 12..16 |
| PH0..PH7 | out | the eight phases, T/8 apart in that order, each into a fanout-of-four load |
| CLKREF | out | the buffered reference, to the logic |
| BBLATE | out | the bang-bang sampler's decision, 1 = ring late |
| DIVOUT | out | the divided clock, to the logic |

The logic (rtl/jw_track.sv) drops the injection of one window in eight (INJEN low for that window)
and sorts the sampler's decisions into two classes. A decision taken after a skipped window (class S)
has seen two reference cycles of free drift, every other one (class I) one cycle. The offset loop
moves the trim once a skip period by the sign of that period's class I decisions, after a binary
search, and the tracking loop moves the fine code on class S decisions, by 1 LSB a decision in the
acquisition gear (48 decisions from start-up) and by 1/8 LSB a decision in the tracking gear. The
tracking gear must follow the trim while it walks back from its search, which it made at the
start-up code's drift, so it is not made finer. The codes and INJEN leave the logic on clk_ref's
falling edge, 2 ns after the injection window.

The trim is a background calibration that the loop runs by itself. No code is set by hand or chosen
from a simulation result, and the static phase error's limit must hold after the tracking loop has
settled, whatever the trim's code.

## Logic (rtl/jw_ctrl.sv)

The control logic runs on clk_ref and counts div_out in Gray code across the two clocks. After reset
it searches the band by count, then the fine code, turns injection on once the ring is within 0.4 %
of N times fref, and runs the skip-referenced filter's two loops (jw_track) through their gears to
lock. Every code and control leaves on clk_ref's falling edge, except STOP, which is set just after a
div_out rising edge. It is tested in Icarus around a behavioural ring (`make unit`,
tests/unit/test_ctrl.py). The cocotb bench around the edge-by-edge model is not built yet.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | reference clock, 250 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| div_out | in | 1 | divider output, counted in Gray code |
| bb_late | in | 1 | sampler decision, 1 when the ring is late |
| bus_sel, bus_we | in | 1 each | register select and write, taken on clk_ref's rising edge |
| bus_addr | in | 3 | word address |
| bus_wdata, bus_rdata | in, out | 32 each | write and read data |
| band, fine, trim | out | 5, 11, 8 | bank and SCLK trim codes |
| inj_en | out | 1 | injection enable, low for a skipped window |
| stop, arm | out | 1 each | ring stop in standby, release on wake |
| div_rst | out | 1 | divider reset, released on a falling edge |
| n_div | out | 5 | divide ratio, 12 to 16 |
| out_en | out | 1 | output buffer enable |

A write with any field out of range, reserved bits included, changes nothing and sets cfg_err.

| Address | Register | Fields | Range |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] standby, [2] auto_recal, [12:8] n_div | n_div 12 to 16, changed only while disabled or in standby |
| 1 | CFG0 | [2:0] tracking shift, [6:4] acquisition shift, [12:8] M, [20:16] K, [31:24] class S decisions in the acquisition gear | shifts up to 6, M 1 to 16, K 3 to 16 and not above the blanking |
| 2 | CFG1 | [9:0] W, [19:12] wake blanking, [26:24] offset search periods | W at least 4 n_div, blanking at least K |
| 3 | BAND | [4:0] band code, a write presets it | while disabled, or tracking outside standby |
| 4 | FINE | [10:0] fine code, a write presets it | as BAND |
| 5 | STATUS | [0] locked, [1] clk_valid, [2] cal_done, [3] cal_fail, [4] lol, [5] stby_ack, [6] fine_rail, [7] cfg_err | write 1 clears lol and cfg_err |
| 6 | COUNT | last window's count | read only |

## Detector (bench blocks, schematic)

The skip-referenced detector needs the trim to reach the code that puts the sampler's balance on
the injection's zero-work point, and a residual (whatever makes the two classes differ besides the
free drift) within N·LSB·T. Figures come from the blocks bench (schematic, the relock from the model)
at tt 25 C, ss 100 C and ff 0 C.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim range | 17.56 ps | 19.22 ps | 17.72 ps |
| largest step between adjacent codes (at most 0.2 ps) | 0.076 ps | 0.085 ps | 0.077 ps |
| monotonic | yes | yes | yes |
| first form's offset at code 128 (`detector_delta_ps`) | +3.71 ps | +4.15 ps | +3.21 ps |
| needed code, and its distance to the nearer end (at least 3 ps) | 74.8, 5.00 ps | 73.4, 5.39 ps | 82.7, 5.51 ps |
| residual r (budget N·LSB·T) | +0.20 ps (0.50) | +0.50 ps (0.86) | +0.13 ps (0.28) |
| charge a skip changes on VDD / VDDR / VDDP | -82 / +4.3 / 0.001 fC | -70 / +3.2 / 0.005 fC | -102 / +5.7 / 0.004 fC |
| phase response: kick over first harmonic (target below 0.026) | 0.135 | 0.097 | 0.140 |
| relock, worst start (model, limit 40 ns) | 68 ns | 36 ns | 60 ns |
| tracking gear's bandwidth (model, limit 2 MHz) | 1.06 MHz | 0.99 MHz | 0.89 MHz |
| blocks bench CPU time | 44.8 min | 53.1 min | 60.7 min |

Runs: the blocks bench of the CI run of commit 5080847 (`.ci/run` on a clean clone), tt and ss at a
3 ps step and ff at 2 ps.

The decks hold VDD ideal, so the charge a skip changes on VDD never shows as supply noise there. If
the ring's supply follows VDD one to one (about 1500 ppm a mV) and a VDD step is held for one
reference cycle, about 10 nF of VDD decoupling keeps the effect of 82 fC below a tenth of the
residual's budget at tt. That is an estimate under those assumptions, not a figure of a run
(`signoff/pending`, skip_vdd_decoupling).

## Loop at N = 16, 4 GHz (benches loop and blocks, schematic and model)

The loop bench fits the model to its own block runs and settles both loops on it from the null + 8
LSB, the trim at mid-code and a 90 degree error (the settling run). The logic in the settling run is
the bench top's twin, configured with the same gears, search length and skip period that the bench
writes into the logic for its closed deck. The settling run is judged twice, noiseless and with
0.3 ps rms of sampler noise (an assumed figure until the jitter estimate measures it), and both must
meet the lock rule. Its margin is the lock rule's 2 LSB less the largest distance of fine from the
null over the judged cycles, and the bench prints it for each run. The bench then runs the whole core
on transistors twice: the check run with jw_track through d_cosim, started 4 LSB off the settled fine
code with two skips, and the frozen run at the settled codes with the skip pattern running, from a
90 degree error and after a +4 LSB code step. The static phase error, the spurs, the jitter and the
power come from the frozen run's cycles in lock. The phase error holds after the tracking loop
settles, whatever code the offset loop leaves on the trim. With the trim held at mid-code the model
gives 2.1 (tt), 2.4 (ss) and 1.8 ps (ff) in the CI run of commit 5080847, a figure that is printed
and not judged.

Runs: the CI run of commit 5080847 at tt and ss, and the loop bench at ff on commit be7b471
(`signoff sim signoff/jewil.toml loop --corner ff`), tt 25 C, ss 100 C, ff 0 C; the wake and
standby rows come from the blocks bench of the CI run of commit 5080847. The decks start the off
fine bits' mid nodes held, at their bank node's level. These runs judged the settling run once,
with the sampler's noise, and its schedule had an eight-period search, so they give no noiseless
verdict and no margin.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, null fine code, local fine LSB | 6, 948, 125 ppm | 0, 348, 215 ppm | 19, 1019, 70 ppm |
| settled fine and trim codes (model) | 949, 79 | 349, 78 | 1020, 85 |
| locked | yes | yes | yes |
| static phase error, frozen run | 0.78 ps | 0.35 ps | 0.21 ps |
| worst spur at fref over eight phases | -51.3 dBc | -51.0 dBc | -53.6 dBc |
| spur at fref/8 | -55.8 dBc | -54.4 dBc | -64.2 dBc |
| peak-to-peak deterministic jitter | 3.54 ps | 3.04 ps | 3.08 ps |
| core power with eight buffers | 0.78 mW | 0.53 mW | 1.17 mW |
| model against the frozen run, phase step | 7.0 % | 8.6 % | 5.6 % |
| model against the frozen run, +4 LSB frequency step | 15.8 % | 26.5 % (not met) | 9.8 % |
| first wake edge's error (blocks bench, standby and wake) | 7.4 degrees | 19.4 degrees | 1.0 degrees |
| wake's frequency error in its first reference cycle | +672 ppm | +691 ppm | +616 ppm |
| core power in standby / running (the reference running through standby) | 1.02 / 0.77 mW | 0.67 / 0.52 mW | 1.57 / 1.15 mW |
| CPU time, loop bench | 75.9 min | 83.8 min | 136.0 min (beside other runs) |

A fault of the benches hid the ff lock until these runs. A window's fitted phase reached across a
code change, so the kick at fine 1024's carry was read as a shorter period (design note on the ff
check run's first skip). A second fault is still in the decks. They start the off fine bits' mid
nodes under the nodes that start low at 0 V, far from where the running ring keeps them, and a bit
turning on then kicks the phase by up to 4 ps (design note on the kick at a fine code change).
Started at their running levels, the frequency step's error is 5.3 % at tt and 8.3 % at ss (loop
bench on commits 6d3b603 and 166118a), but with that start the ff residual run retried at a finer
step and the ff benches ran past their time-outs (CI run of commit 8da4a86), so the decks keep the
held start for now and ss misses the frequency step. Turning F10 on at ff still kicks about -0.9 ps.
The standby hold still fights stage 0, so standby draws more than the running core. The CI run of
commit 5080847 took 68 minutes of wall time on 8 cores, the ff loop bench the longest job.

## Capacitor area

Every ideal capacitor of the core is given an area as if it were built from the kit's thin-oxide
SLVT gate. The gate_cap bench measures the gate capacitance (a 100-fin NMOS and PMOS
at l = 20 nm with source, drain and bulk on one rail and the gate ramped across the supply in 1 ns,
C = i / (dV/dt)). At tt it gives 0.067 fF a fin 20 mV short of full inversion and 0.023 fF with the
gate off, for both types (`make gate-cap` on a working copy of commit 5dff33e with the bench, schematic). One fin
under one gate takes 27 nm x 54 nm (fin pitch by gate pitch), so the density is 46 fF/um2 at the
running bias. Wire loads (0.15 fF on every net) stand for routing and are not counted.

| Capacitor | Value (tt) | Instances | Fins each | Area, all instances |
|---|---|---|---|---|
| jw_bias Cdr (VDDR decoupling) | 2 pF | 1 | 29 700 | 43 um2 |
| jw_bias Cdp (VDDP decoupling) | 20 pF | 1 | 297 000 | 433 um2 |
| jw_cband (Cb and C0..C4) | 52.1 fF | 14 | 774 | 16 um2 |
| jw_cfine (Cs and Cp of 11 bits) | 46.9 fF | 14 | 697 | 14 um2 |
| Total | | | | 506 um2 |

The replica's decoupling is sized against the charge it draws at each REF edge (about 54 fC):
20 pF keeps the kick on VDDP at 2.7 mV, and with the 100 ohm feed its time constant is 2 ns, so a
start-up or wake upset is gone within about 10 ns. The earlier 200 pF would have taken 4 330 um2.

## Tuning (bench tuning, schematic)

The free-running core with all its loads and injection off. The band at 3.0 or 4.0 GHz is a band
whose fine range holds that frequency in its middle half. The worst overlap comes from runs of both
bands of the pair. The other pairs touching 3-4 GHz come from a period model fitted to the runs,
and each of them beats the run pair by more than twice the model's error. The fine carries are run
on the ring with its header, banks and taps alone and are counted in that deck's own LSB. Every other
figure comes from the whole core.

Runs: the tuning bench of the sign-off run (`.ci/run` on a clean clone of commit 055771a), at each
column's corner and temperature, schematic.

| Figure | tt, 0 C | tt, 100 C | ss, 0 C | ss, 100 C | ff, 0 C | ff, 100 C |
|---|---|---|---|---|---|---|
| fastest code (band 0, fine 0) | 7.108 GHz | 6.302 GHz | 5.013 GHz | 4.453 GHz | 9.870 GHz | 8.745 GHz |
| slowest code (band 31, fine 2047) | 1.775 GHz | 1.583 GHz | 1.118 GHz | 0.999 GHz | 2.880 GHz | 2.564 GHz |
| worst band overlap (slower band) | 15.17 % (17) | 16.84 % (14) | 23.99 % (8) | 26.84 % (6) | 9.47 % (31) | 9.88 % (29) |
| band at 3.0 / 4.0 GHz | 14 / 7 | 11 / 4 | 4 / 0 | 2 / 0 | 31 / 19 | 26 / 15 |
| fine range in those bands | 20.8 / 28.4 % | 23.4 / 33.2 % | 37.6 / 50.3 % | 42.9 / 49.9 % | 11.7 / 15.9 % | 13.1 / 17.9 % |
| fine LSB at 3.0 / 4.0 GHz | 92 / 122 ppm | 103 / 136 ppm | 150 / 196 ppm | 166 / 219 ppm | 53 / 71 ppm | 60 / 79 ppm |
| drift to the other end of 0-100 C, band at 4 GHz | -11.13 % | -11.21 % | -11.10 % | -11.20 % | -11.11 % | -11.15 % |
| least fine carry (ring deck) | 0.99 LSB | 0.99 LSB | 0.92 LSB | 0.98 LSB | 1.00 LSB | 1.00 LSB |
| CPU time of the run | 3.8 min | 4.3 min | 3.6 min | 3.7 min | 4.4 min | 5.1 min |

The ring slows by about 11 % from 0 C to 100 C at fixed codes at every corner, so a ring calibrated
cold is carried through the warm-up by band hops. At ff, 0 C the slowest code runs 4 % under 3.0 GHz,
and 3.0 GHz lies in band 31, the last band. Each point is measured within 1.2 ns of a static start,
where the ring still runs 0.1-0.2 % slow against its period at 4 ns.

![Tuning curves and fine carries at tt, 0 C](tuning-curves.png)

The plot is drawn by `doc/plot_tuning.py` from the table that the tt, 0 C run of the sign-off run above leaves in its folder.

## Not yet characterised

Mismatch (phase spacing, duty, SPE), the jitter estimate, the cold starts around the model and the
logic's cocotb bench are not built yet, and the relock misses at tt and ff. `signoff/pending` lists
each with its reason.
