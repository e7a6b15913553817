# Blocks bench: where the CPU time goes

Almost all of the blocks bench's CPU time is simulated nanoseconds of the whole core deck. A
nanosecond of that deck costs about 0.2 CPU minutes on a shared machine, so one reference cycle
costs close to a minute, and the detector deck of the phase response costs a little over half of
that. The bench prints its CPU time by group (`core_minutes_null`, `_band_step`, `_residual`,
`_prc`, `_sampler`, `_trim`, `_wake`, `_edges_divider` and `_other`) beside the total. The
plan's budget is 10 CPU minutes a corner.

| Group | Runs now | tt, CI 9b55345 | tt, 2390ddd | tt, 6f403f5 | ss, CI 9b55345 | ss, 2390ddd | ss, 6f403f5 |
|-------|----------|-----:|-----:|-----:|-----:|-----:|-----:|
| null | four 3.5 ns runs to place the band and a first fine code, then three 12.5 ns runs | 19.4 | 10.4 | 9.6 | 18.8 | 9.2 | 8.8 |
| residual | a 9 ns aim run and a 48 ns run with ten windows (5 and 44 ns on commit 6f403f5) | 19.3 | 11.6 | 9.6 | 17.6 | 12.9 | 7.2 |
| prc | the 8 ns pre-run and the 92 ns run with 30 windows | 13.7 | 12.0 | 11.2 | 13.2 | 12.5 | 8.7 |
| band step | one 12.5 ns run at the neighbouring band | | 2.1 | 2.7 | | 2.3 | 1.9 |
| wake | one 21.6 ns run | | 3.5 | 4.3 | | 3.3 | 3.5 |
| trim, sampler, edges and divider | 16 + 22 runs on small decks, two short ring runs | | 2.9 | 3.9 | | 3.8 | 3.3 |
| band step, wake, trim, sampler, edges and divider | | 9.3 | 8.5 | 10.9 | 9.3 | 9.4 | 8.7 |
| total | | 61.7 | 42.6 | 41.4 | 58.9 | 43.9 | 33.4 |

The figures of this work are from `signoff sim signoff/jewil.toml blocks --corner tt` (and `--corner
ss`) with JEWIL_CORES=2 on the commits named (schematic), on a machine with other benches running.
The bench as it stands is that of commit 2390ddd. On commit 6f403f5 the residual's first window came
after 4 ns, which was undone (see below). The load beside a run moves its CPU time: the band step,
wake, trim and sampler runs were the same on both tt commits and took 32 % more on the second, and
at ss the same phase-response run took 8.7 minutes on one commit and 12.5 on the other. The figures
the bench exists for did not move at tt:

| Figure | tt, CI 9b55345 | tt, 2390ddd | tt, 6f403f5 | ss, 2390ddd | ss, 6f403f5 |
|--------|-----:|-----:|-----:|-----:|-----:|
| relock_ns | 68 | 68 | 68 | 40 | 40 |
| track_bw_mhz | 1.06 | 1.061 | 1.060 | 0.975 | 0.965 |
| beta | 0.904 | 0.9036 | 0.9036 | 0.9005 | 0.9005 |
| trim_range_ps | 17.6 | 17.56 | 17.56 | 19.22 | 19.22 |
| residual_ps (budget) | +0.20 (0.50) | +0.212 (0.50) | +0.208 (0.50) | +0.516 (0.87) | +0.488 (0.87) |

The null was band 6, fine 948 at tt (4.00024 GHz, 125.3 ppm a code) and band 0, fine 348 at ss
(4.00008 GHz, 217.9 ppm a code). At ss relock_ns reads 40 ns, at its limit, where the datasheet's
CI run of commit 5080847 read 36 ns. We had no ss figures of commit 9b55345 to compare.

## The null search

The search used to bracket the target with runs at fine 511 and 1535 and then walk to the null, five
or six 12.5 ns runs at tt. The period is close to linear in both codes, so short runs now place it.
Runs of 3.5 ns at bands 0 and 31 (mid fine code) give a band's share of the period, and the chosen
band's fine 0 and 2047 give a code's share. The supplies have not settled in those four runs, and at
tt they put the first estimate 4 codes below the null. Two full runs 24 codes apart about that
estimate then give the bank's local slope, and the code their line gives is run and checked as
before. At tt these were fine 932, 956 and 948, and at ss fine 329, 353 and 348.

## The residual run

The residual's phi_S - phi_I is a straight line in the code. At tt it read -2.033, -0.949, +0.060
and +1.061 ps at null - 3, - 1, + 1 and + 3, within 0.031 ps of its fitted line. Four codes
therefore fix the crossing to about 0.03 code, or 0.02 ps against the budget of 0.50 ps. At ss the
first step is 15 % larger than the other two (-3.454, -1.424, +0.333 and +2.049 ps), the points sit
within 0.11 ps of the line, and the crossing is good to about 0.07 code (0.06 ps against 0.87). The
run now takes those four codes in ten windows, where it took seven codes in sixteen.

The aim run and the residual run start their first window after the free runs' 8 ns of settling.
Two free runs at tt (band 6, fine 1098, 12.5 ns, run by hand on the bench's deck) read, over their
three reference cycles:

| Reference cycle | Frequency against the third cycle |
|---|---:|
| 0.2 - 4.2 ns | -532 ppm |
| 4.2 - 8.2 ns | -85 ppm |
| 8.2 - 12.2 ns | 0 |

This is VDDP recovering with Rp·Cdp = 2 ns from the start, which VDDR follows. We moved the first
window to 4 ns on commit 6f403f5. That held at tt, but at ss the first code's phi_S - phi_I moved by
0.156 ps and the residual by -0.028 ps, so the start is back at 8 ns (design note on the residual
run's early start). The aim run now stops 1 ns after the settling, not 3.

The start's kick had been put down to the bias mirror's gate. In the second of the two runs that
gate started at its operating point (0.258 V at tt, from an operating point of jw_bias alone). VDDR
still fell by 20 mV in the first 50 ps, and the three cycles moved by 88, 27 and 29 ppm against the
first run, so the settling was no shorter. The kick does not come from that gate alone, and the
free runs keep their 8 ns of settling.

## The phase response's window spacing

We measured how soon the ring settles after a window, on the 30 windows of the tt and ss runs above.
Each window's falls from 7 periods after it up to the next window give a line, and the earlier falls
are compared with it:

| Periods after the window | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| Stage 0's fall against the late line (ps) | -0.70 | -0.61 | -0.57 | -0.52 | -0.30 | -0.13 | -0.02 | +0.02 | +0.02 |
| Swing of RP0 (mV) | 684.0 | 684.2 | 684.2 | 683.7 | 683.8 | 684.0 | 684.2 | 684.3 | 684.4 |
| Same at ss, fall against the line (ps) | -0.43 | -0.39 | -0.37 | -0.35 | -0.21 | -0.09 | -0.02 | +0.02 | +0.01 |
| Same at ss, swing of RP0 (mV) | 648.9 | 649.1 | 649.1 | 648.8 | 648.8 | 648.9 | 649.0 | 649.1 | 649.2 |

The ring's swing is back within a period. Its phase is not. It keeps moving for six periods, by
the same amount after every window, and only from the seventh fall does it sit on the line within
the fit's 0.02 ps. We take this to be VDDP's recovery from the replica's charge, which has the same
time constant. A window's fit takes its falls before the window from 6 periods after the last one,
and it needs three. Windows 10 periods apart would leave exactly three settled falls (7 to 9) and
save about 1 CPU minute, but the shared period would then lean more on the falls 4 to 6 periods
after the window, which are still moving. The phase response therefore keeps its 30 windows at 11
periods.

## What is left

The bench is still at four times its budget. What is left is mostly simulated time that a
measurement needs: three full free runs for the null at 8 ns of settling each, the residual's ten
windows, the phase response's 30 windows of 11 periods each, and the wake run. The next levers are
a start with VDDP at its settled level, so that a free run needs no 8 ns of settling, and a
reduced deck for the residual and the free runs whose loads are the leaves' own first stages.
