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
| ARM | in | ring release; low holds the ring stopped with its codes. Drive it with the logic's stop inverted and hold it low while VDD comes up (gated low by rst_n, for example), so that the ring starts from that hold. With ARM already high at power-up the ring latched with both nodes of every stage equal and never ran (hand power-up decks, schematic: typical corner, and slow corner at 0 C) |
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
div_out rising edge by a flop that drives its pin alone. Reset is released through a synchroniser
for each clk_ref edge. The timing constraints are in rtl/jw_ctrl.sdc (STOP within 118.75 ps of
div_out, the Gray crossing within 600 ps, bb_late settled 1 ns after the rising edge).

The logic is laid out by the kit's stock OpenROAD flow on asap7 (flow/run.sh) and timed from the
routed parasitics at the slow and fast corners, one at a time, with a 5 % derate. The flow bench on
commit 02e35e7 (`make flow`) gave these figures:

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | -76.5 ps (STOP) | +23.4 ps |
| Worst hold slack | +53.0 ps | +23.9 ps |
| Gray crossing slack (600 ps bound) | +489 ps | |
| bb_late setup slack | +377 ps | |

The block holds 6348 cells (683 of them tie cells for the flops' unused sets) in 785 um² at 34 %
utilisation, and the detailed router left no violation. Every path meets its bound except STOP's,
which takes 195 ps at the slow corner against 118.75 ps (design note on STOP's bound). The bench took
23.8 CPU minutes and 13.8 minutes of wall time on two cores, 17 of those CPU minutes in detailed
routing. `doc/jw_ctrl_layout.png` shows the routed block, drawn by `make layout-image` from that run
with openroad's own viewer, power nets and fill cells hidden.

Lock is claimed in the tracking gear only when all of these hold:
- sixteen windows in a row, each within one count of the length it ran with, each eight-window sum
  within one count of its length, and fine off its rails
- the late share of class S decisions, and of the class I decisions in the same span, between a
  quarter and three quarters over the last 16 class S decisions
- no one-sided run of more than 20 class I votes in those windows.

Loss of lock follows two bad windows in a row. The outputs need the lock and no standby, a BAND or
FINE write while locked restarts the lock count, and a W write applies from the next window. Standby
is honoured in every state, STATUS reads locked = 0 while asleep, and standby after cal_fail sleeps
and calibrates again at the wake.

The eight-window sum is the difference of two sampled counts, so it may read one off when
div_out's edge sits in the synchroniser's aperture. A ring that slips two cycles in eight windows
still makes a bad window.

The logic bench (`make logic`) runs jw_ctrl in cocotb on Icarus with every loop closed around the
ring's model at tt (ff for the temperature ramp): the ring's frequency from band, fine and
temperature, the divider's edges, the phase map with the measured phase response, and the sampler
with its offset, trim step, residual and 0.3 ps rms of seeded timing noise. It also runs the Icarus
reset test. The directed cases around a behavioural ring run in `make unit` (tests/unit/test_ctrl.py),
where a dead injector with a sampler giving random decisions is still claimed, since its free ring
can count exactly and its votes balance.

| Case | What it checks |
|---|---|
| cold_start (N = 12 to 16) | calibration and lock, outputs on, 512 cycles held |
| target_between_bands | the target halfway between two bands' mid-fine frequencies locks |
| target_beyond_bank (slow, fast) | cal_fail, no claim, injection and outputs off |
| loss_of_lock (auto_recal 1, 0) | a 2 % jump while locked: lol, outputs off, a fine search by count only with auto_recal |
| standby_and_wake | wakes released -170 to +170 degrees off relock without loss of lock, STATUS not locked asleep |
| n_div_in_standby | n_div written asleep forces a band search on the wake and a lock at N = 12 |
| div_out_at_sampling_edge | div_out on clk_ref's rising edge with 3 ps rms of jitter: windows read W +- 1, lock held |
| neighbour_harmonic | a ring held on N + 1, then N - 1, with balanced votes is never claimed |
| registers_out_of_range | every field out of range while locked: cfg_err, old value kept, lock held |
| temperature_ramp | ff, N = 12, 0 to 100 C while locked: band hops, no loss of lock |
| output_enable_sequence | out_en only in lock on a pulled ring, never a runt, off on a write and on standby |

In the logic bench on commit bed569c all 17 cases pass with no listed miss, the reset test finds no
unknown output, and the bench takes 3.7 CPU minutes. out_en is back within 17 reference cycles of
every wake write (the blanking is 16), and the ramp crosses 4 bands (model at tt, ff for the ramp).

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
| stop, arm | out | 1 each | stop is high while asleep and low from reset, and jw_core's ARM is its complement, held low while rst_n is low; arm is a two-cycle pulse at a wake that jw_core does not use |
| div_rst | out | 1 | divider reset, released on a falling edge |
| n_div | out | 5 | divide ratio, 12 to 16 |
| out_en | out | 1 | output buffer enable |

A write with any field out of range, reserved bits included, changes nothing and sets cfg_err. So
does a write to COUNT, to address 7, or to STATUS with any bit set but 4 and 7.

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
| trim range | 17.45 ps | 19.12 ps | 17.61 ps |
| largest step between adjacent codes (at most 0.2 ps) | 0.077 ps | 0.086 ps | 0.078 ps |
| monotonic | yes | yes | yes |
| first form's offset at code 128 (`detector_delta_ps`) | +0.13 ps | -0.48 ps | +0.17 ps |
| needed code, and its distance to the nearer end (at least 3 ps) | 126.2, 8.38 ps | 134.3, 9.28 ps | 125.7, 8.34 ps |
| residual r (budget N·LSB·T) | +0.21 ps (0.50) | +0.52 ps (0.87) | +0.13 ps (0.28) |
| charge a skip changes on VDD / VDDR / VDDP | -82 / +4.4 / -0.004 fC | -70 / +3.2 / -0.009 fC | -104 / +5.5 / 0.002 fC |
| phase response: slope beta | 0.905 | 0.901 | 0.900 |
| phase response: kick over first harmonic (target below 0.026) | 0.130 | 0.103 | 0.139 |
| relock, worst start (model, limit 40 ns) | 68 ns | 36 ns | 60 ns |
| unstable root inside the wake's span of +-170 degrees (model) | -168.4 degrees | none | -167.8 degrees |
| tracking gear's bandwidth (model, limit 2 MHz) | 1.06 MHz | 1.00 MHz | 1.12 MHz |
| blocks bench CPU time | 38.2 min | 36.5 min | 52.5 min |

Runs: the blocks bench of the CI run of commit 6f0064f (`.ci/run` on a clean clone), tt and ss at a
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
writes into the logic for its transistor run. The settling run is judged twice, noiseless and with
0.3 ps rms of sampler noise, and both must meet the lock rule. The jitter estimate measures the
sampler's decision at 55 fs (tt), 78 fs (ss) and 39 fs (ff) rms, so 0.3 ps holds a margin of more
than three. Its margin is the lock rule's 2 LSB less the largest distance of fine from the
null over the judged cycles, and the bench prints it for each run.

The bench then runs the whole core on transistors twice, side by side (the tracking runs), with
jw_track through d_cosim in its tracking gear, from the settled fine and trim codes and one window in
eight skipped. The lock run starts 90 degrees late of the model's locked phase, which is the phase
step. Its windows 8 to 25 are 16 injected cycles in lock, and the static phase error, the spurs, the
jitter and the power come from them, with the offset loop's and the tracking loop's dither and every
code change they make. The step run starts at the locked phase, and at its fifth window the logic
writes fine 4 LSB down, which is the frequency step. The model is run through the same sequences on
the logic's codes, and the two step errors compare it with the runs. Every decision of both runs
that lies clear of the sampler's threshold is held against the sign that the ring's measured phase
and the sampler's measured balance give, and the two runs together must hold clear late and clear
early decisions, so a sampler stuck at either level or inverted fails them (design note on the check
and a dead detector). Every cycle must hold 16 phase-0 periods. In a sign-off run the null search and
the block runs are made once at each corner and shared with the blocks bench (design note on the
shared block runs).

Runs: the CI run of commit 01c5a63 (`signoff run signoff/jewil.toml` on a clean clone, the first
with the two tracking runs), tt 25 C, ss 100 C, ff 0 C, the blocks bench for the wake and standby
rows. The sign-off run of commit 09bf9ed, with the one tracking run, gave the same figures except
the decisions and the frequency step, 78.5, 12.4 and 19.1 % there.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, null fine code, local fine LSB | 5, 1090, 130 ppm | 0, 235, 224 ppm | 18, 911, 74 ppm |
| settled fine and trim codes (model) | 1091, 126 | 237, 146 | 912, 122 |
| settling run's margin, noiseless / with noise | 0 / 1 LSB | 0 / 0 LSB | 0 / 1 LSB |
| locked | yes | yes | yes |
| clear decisions late / early / against the phase | 2 / 7 / 0 | 2 / 7 / 0 | 2 / 1 / 0 |
| static phase error | 0.28 ps | 0.99 ps | 0.10 ps |
| worst spur at fref over eight phases | -52.5 dBc | -48.0 dBc | -53.5 dBc |
| spur at fref/8 | -59.3 dBc | -50.3 dBc | -68.6 dBc |
| peak-to-peak deterministic jitter | 2.76 ps | 2.17 ps | 2.85 ps |
| core power with eight buffers | 0.76 mW | 0.51 mW | 1.13 mW |
| model against the run, phase step | 4.8 % | 8.9 % | 7.4 % |
| model against the run, -4 LSB frequency step | 78.6 % | 8.6 % | 18.6 % |
| first wake edge's error (blocks bench, standby and wake) | -4.5 degrees | +9.3 degrees | -12.5 degrees |
| core power in standby / running (the reference running through standby) | 0.079 / 0.743 mW | 0.069 / 0.499 mW | 0.114 / 1.114 mW |
| wake's frequency error in its first reference cycle | +2650 ppm | +4130 ppm | +1570 ppm |
| CPU time, loop bench | 92.8 min | 88.8 min | 128.3 min |

The offset loop leaves the trim where the class I decisions balance, so the phase error in lock
holds the residual, the loops' dither and the kick of every code change, and no sampler offset. The
decks start the off fine bits' mid nodes held at their bank node's level. Turning F10 on at ff still
kicks the phase by about -0.9 ps (design note on the kick at a fine code change). The -4 LSB write
changes one fine switch at ss, three at ff and five at tt (1091 to 1087 crosses bit 6), and the
model's step error grows with them, to 78.6 % at tt, while the settled shift still agrees (-2.32 ps
in the run against -2.28 ps in the model). The model has no kick at a code change, so this row is
pending (design note on the frequency step across a carry). Standby draws 10.2 to 13.8 % of the
running core, against a target of 10 %, from the bias and the replica that stay on. The CI run of
commit 01c5a63 took 86 minutes of wall time on 8 cores, the ff loop bench the longest job at 73
minutes (Bench cost).

## Jitter estimate (bench blocks, model)

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no
periodic noise analysis and its devices are silent in a transient. The ring's impulse sensitivity
comes from 24 charge kicks of +0.3 and -0.3 fC into P0 on the ring alone at the null's codes, and
its devices' drain noise from `.noise` at 24 bias points of its cycle. The pulse path (reference
buffer, shaping stage and replica up to d1) gets a kick of +-0.1 fC on each of its 12 nodes in turn
and `.noise` at four bias points of each node's edge. The sampler's noise referred to the gates of
its data path, over the data's slope, gives its decision's timing noise, which the model's tracking
run applies to every vote. The lock high-passes the ring's noise and passes the injected edge's and
the reference's, both through the pole at 1 - beta, and each source is integrated from 10 kHz to
125 MHz at 4 GHz with a noiseless reference. The stated reference beside it is a 250 MHz crystal
oscillator at -130 dBc/Hz at 10 kHz, -145 dBc/Hz at 100 kHz and -150 dBc/Hz from 1 MHz on. The
method and its traps are in the design note on the jitter estimate.

Runs: the blocks bench in the CI run of commit 01c5a63 (model, each corner at its own null and
beta); the impulse sensitivity, the free ring's cycle jitter, the pulse path's edge and the
sampler's decision from the jitter part of the blocks bench alone (JEWIL_PART=jitter) on commit
6aab21a at the codes of the sign-off run of commit 09bf9ed, which gave the same ring and pulse path
figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| impulse sensitivity, rms / peak | 0.58 / 1.08 ps a fC | 0.88 / 1.68 ps a fC | 0.40 / 0.77 ps a fC |
| free ring's cycle jitter | 112 fs | 152 fs | 87 fs |
| ring, locked | 0.46 ps | 0.62 ps | 0.36 ps |
| pulse path's edge, one edge | 105 fs | 146 fs | 85 fs |
| pulse path, passed | 0.10 ps | 0.13 ps | 0.08 ps |
| sampler's decision | 55 fs | 78 fs | 39 fs |
| tracking loop's dither | 0.32 ps | 0.54 ps | 0.19 ps |
| sampler through the votes | 0 | 0 | 0 |
| jitter_ps, noiseless reference (limit 3 ps) | 0.57 ps | 0.83 ps | 0.41 ps |
| jitter_ref_ps, stated reference | 0.64 ps | 0.88 ps | 0.51 ps |
| core minutes of the jitter runs | 3.6 | 3.5 | 5.6 |

The sampler's noise reaches the output only through the tracking loop's votes, and the dither
run with that noise came out no wider than the noiseless one at any corner.
The supply noise on VDDR and VDDP and the banks' switches are not in the estimate.

![Phase noise by source at tt](jitter-sources.png)

The plot shows the ring's part alone. It was drawn by `doc/plot_jitter.py` from the command log of
the blocks bench at tt on commit 4e9d223, and was not redrawn from the runs above because matplotlib
was not installed where they ran.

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

Runs: the tuning bench of the sign-off run of commit 09bf9ed (`signoff run`, the first with the ring's
fight-free hold), at each column's corner and temperature, schematic.

| Figure | tt, 0 C | tt, 100 C | ss, 0 C | ss, 100 C | ff, 0 C | ff, 100 C |
|---|---|---|---|---|---|---|
| fastest code (band 0, fine 0) | 6.707 GHz | 5.954 GHz | 4.739 GHz | 4.216 GHz | 9.290 GHz | 8.241 GHz |
| slowest code (band 31, fine 2047) | 1.699 GHz | 1.518 GHz | 1.071 GHz | 0.959 GHz | 2.752 GHz | 2.454 GHz |
| worst band overlap (slower band) | 15.46 % (16) | 17.32 % (13) | 25.20 % (7) | 28.17 % (5) | 9.38 % (31) | 10.24 % (27) |
| band at 3.0 / 4.0 GHz | 13 / 6 | 10 / 3 | 4 / 0 | 2 / 0 | 29 / 18 | 24 / 14 |
| fine range in those bands | 21.4 / 29.5 % | 24.1 / 34.7 % | 37.0 / 49.5 % | 42.2 / 49.1 % | 12.1 / 16.1 % | 13.6 / 18.3 % |
| fine LSB at 3.0 / 4.0 GHz | 95 / 126 ppm | 106 / 140 ppm | 156 / 204 ppm | 173 / 227 ppm | 55 / 74 ppm | 62 / 82 ppm |
| drift to the other end of 0-100 C, band at 4 GHz | -11.03 % | -11.12 % | -10.98 % | -11.07 % | -10.98 % | -11.03 % |
| least fine carry (ring deck) | 0.99 LSB | 0.99 LSB | 0.93 LSB | 0.98 LSB | 0.99 LSB | 0.98 LSB |
| CPU time of the run | 3.8 min | 3.7 min | 3.7 min | 4.0 min | 5.1 min | 5.2 min |

The ring slows by about 11 % from 0 C to 100 C at fixed codes at every corner, so a ring calibrated
cold is carried through the warm-up by band hops. At ff, 0 C the slowest code runs 8 % under 3.0 GHz,
and 3.0 GHz lies in band 29. Each point is measured within 1.2 ns of a static start,
where the ring still runs 0.1-0.2 % slow against its period at 4 ns.

![Tuning curves and fine carries at tt, 0 C](tuning-curves.png)

The plot is drawn by `doc/plot_tuning.py` from the table that the tt, 0 C run of the sign-off run of commit 055771a left in its folder, before the ring's hold, which runs about 3 % slower at every code; it was not redrawn from the run above.

## Bench cost

Every bench prints its CPU time (`core_minutes`). In a sign-off run the null search and the block runs
at each corner are made once, by the loop bench or the blocks bench, whichever starts first, and the
other takes their results (design note on the shared block runs). Figures in CPU minutes from the CI
run of commit 01c5a63, on 8 cores:

| Bench | tt | ss | ff | Budget a point |
|---|---|---|---|---|
| tuning, 0 C / 100 C | 3.6 / 3.5 | 3.7 / 3.7 | 4.9 / 4.8 | 5 |
| null search and block runs (made by the loop bench) | 43.7 | 42.5 | 57.6 | |
| loop, two tracking runs | 49.1 | 46.3 | 70.7 | |
| loop, whole | 92.8 | 88.8 | 128.3 | 25 |
| blocks, jitter runs and cold starts | 4.7 | 4.5 | 6.7 | 10 |
| logic | 3.5 | | | 5 |
| flow | 22.7 | | | 20 |

The sum is 376 CPU minutes. The CI run took 86 minutes of wall time, 77 of them for the spec check,
where the ff loop bench (73 minutes) was the longest job, and 6 for the two faults.

## Not yet characterised

Mismatch (phase spacing, duty, SPE) is not built yet, and the relock misses at every corner. The
crossings of the corners ran on the tuning bench only (Corner crossings). `signoff/pending` lists
each open item with its reason.
