# Residual of the skip-referenced detector, and the skip's charge

The skip-referenced detector balances its class S decisions where the ring's phase after a skipped
window equals its phase after an injected one. Anything other than the free drift d that makes the
two differ moves the point where the tracking loop parks. The blocks bench measures that residual on
transistors in one transient of the whole core deck (`benches/residual.py`, called from the block runs).

## The run

The run takes the band, the null fine code and the supplies' settled levels from the bench's null
search, and starts with stage 0's fall on d1 at its first window (from a short run of the same deck
with the reference held low). Every window is injected except one skip for each fine code, and
the codes are every other one from null - 3 to null + 3 (j = 0 to 3):

| Windows | Code | Enable |
|---|---|---|
| 0, 1 | null - 3 | injected |
| 2 + 2j | null - 3 + 2j | skipped |
| 3 + 2j | null - 3 + 2j | injected |

The enable and the fine bits that change are driven from the bench's sources through kit inverters.
The enable switches a quarter cycle before the reference edge, while REF is low, and the code moves
on clk_ref's falling edge after each odd window, so that a code holds from before its skipped window
to after the window that follows it. Ten windows take about 40 ns after the start. The run first
took every code from null - 3 to null + 3 in sixteen windows. Every other code keeps the line's
ends six codes apart and saves six reference cycles of the whole deck (the note on the blocks
bench's cost has the figures).

At each code we take phi at the skipped window (phi_I, since it follows an injected window) and at
the next one (phi_S). Their difference is the ring's drift over a reference cycle with no injection,
so it is d plus the residual. A line fitted to phi_S - phi_I against the code gives the code where
the two agree. `residual_code_lsb` is that code less the null, and `residual_ps` is the free drift
there (N·(N·fref − f)/f output cycles, in ps). It is positive when the classes agree above the
null, where the ring runs slow and each injected window pulls it early by that much. The fitted
slope is printed against N·LSB·T (`residual_slope_ratio`), which must be near 1. A crossing outside
null ± 3 fails the bench.

## The replica's d1 moves in a skipped window

**What was seen.** The first tt run read phi_S - phi_I about 2.2 ps below the free drift at every
code, which put the crossing 4 LSB above the null, outside the codes run, and the bench failed.

**Cause.** The replica's d1 comes 2.0 ps early in a skipped window (122.0 ps after the reference
edge, against 124.0 ps in an injected one). The gate chains stopped by EN load d1's tap less. The ring
itself is not touched by this, and no decision is used from a skipped window, but phi at the skipped
window was measured against that early d1.

**Fix.** Every window is now referred to its reference edge plus the median d1 lag of the injected
windows, and the skipped window's d1 shift is printed (`residual_skip_d1_shift_ps`). The same tt
waveforms then give r = +0.23 ps. Note that the shift would matter if a design ever used the decision
taken in a skipped window, or clocked the sampler from a node that the chains load.

## The skip's charge

The charge is taken over 2 ns from just before each reference edge, before clk_ref falls, so that
the code change and the enable's own edges stay out of it. Each skipped window is compared with the
mean of the injected windows either side. The figures are the skipped window's charge less the
injected one's, on each supply:

| Figure | Where it comes from |
|---|---|
| skip_charge_fc_vdd | the ideal source Vdd's current |
| skip_charge_fc_vddr | the header's drain current (the OSDI device's `ids`) less Rp's current and the current into VDDR's capacitors |
| skip_charge_fc_vddp | Rp's current less the current into VDDP's capacitors |

At tt a skip draws 82 fC less from VDD, which is the gate chains' charge, and 4 fC more from VDDR,
since the injection no longer supplies part of the ring's own switching charge. VDDP does not see it.

## VDD decoupling

The decks hold VDD ideal, so the run's r leaves out the effect of the chains' charge on VDD. The
bench does not measure the ring's sensitivity to VDD, so no decoupling figure is printed. As an
estimate only, assume that VDDR follows VDD one to one through the header (about 30 mV across it),
that the ring moves 1500 ppm a mV of its supply, and that the supply network leaves the step of
Q/C on VDD in place for one reference cycle. The phase error is then 1.5/V · (Q/C) · T_ref, and keeping
it below a tenth of the budget (0.05 ps at tt) with Q = 82 fC needs C ≥ 1.5 · 82 fC · 4 ns / 0.05 ps,
about 10 nF. This is beyond an on-chip capacitor, so the figure depends on how fast the supply
network restores VDD, which has to be measured with the package's supply model before a datasheet
value is given. The sign is known: a skip leaves VDD high, so the ring runs fast in the skipped
cycle and r moves negative.

## Time step

The residual run and the free runs that give its null must share a time step, because at ff the
ring moves about 200 ppm between 2 and 4/3 ps. When the residual run or any of the null's fine runs
is retried at two thirds of its step, the null search and the residual run both run again at that
step on a deck of their own, and a retry there fails the bench. Both steps are printed
(`residual_tstep_ps`, `null_tstep_ps`).

**What was seen at tt.** A second tt run (the first window aimed at the guessed zero) stopped with
"timestep too small" at 3 ps and was retried at 2 ps against a null taken at 3 ps. Its phi_S - phi_I
sat 1.8 ps below the first run's at every code (about 450 ppm, 3.6 LSB), so the crossing fell at
null + 3.6, outside the codes run, and the bench failed on the crossing before it reached the step
check. This is the mismatch the shared step guards against, and it is as large at tt as at ff.

**Fix.** The steps are now compared before anything is measured, so that such a run goes straight
to the rerun of the null and the residual at 2 ps. That path has only its unit tests so far.

## Results

Schematic. Each corner's null comes from the bench's own null search (`find_null`) run by hand on
the corner's deck, and the residual run from `residual_run` on that null, both through `signoff sim`
of a private configuration on a working copy of this branch. The ss row is from a run of the code as
committed with this note. The ff run (and the first tt run) aimed the first window at d1 rather than
at the guessed zero and ended on the skipped window's d1 as reference, so the tt and ff figures were taken
from those runs' waveforms by `residual_figures` as committed. At ss the two aims gave r within
0.001 ps of each other. The machine was shared with other runs, so the core minutes are high.

| Corner | r (ps) | Code offset (LSB) | Budget N·LSB·T (ps) | Slope ratio | d1 shift (ps) | VDD (fC) | VDDR (fC) | VDDP (fC) | Step, residual / null (ps) | Core minutes, residual / null |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0.23 | +0.12 | 0.50 | 1.03 | −2.00 | −81.7 | +4.1 | 0.007 | 3 / 3 | 12.8 / 15.1 |
| ss | +0.45 | +0.51 | 0.87 | 1.05 | −1.46 | −70.1 | +3.0 | 0.005 | 3 / 3 | 11.2 / 9.6 |
| ff | +0.12 | +0.20 | 0.28 | 1.00 | −2.19 | −102.4 | +5.3 | 0.004 | 4/3 / 4/3 | 22.6 / 25.5 |

No run was retried. Every corner is inside its budget, ss with the least margin (half of it). At tt
and ss the step from null - 3 to null - 2 crosses a carry of the fine bank's four lowest bits (1095 to
1096 at tt, 471 to 472 at ss) and is 1.2 to 1.4 times the others. The fit takes it in as it is, since
the loop meets the same bank.
