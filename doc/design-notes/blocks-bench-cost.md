# Blocks bench: where the CPU time goes at tt

The blocks bench at tt spends its time in two places of about equal size: the null search's free
runs and the phase-response transient. Every other run together costs under two minutes. The bench
now prints its CPU time by group (`core_minutes_null`, `core_minutes_prc`, `core_minutes_sampler`,
`core_minutes_other`) beside the total.

| Group | Runs | CPU minutes |
|-------|------|-------------|
| null | four 3.5 ns band runs, three 12.5 ns fine runs, the 12.5 ns run at the neighbouring band | 9.1 |
| prc | the 8 ns pre-run and the 92 ns run with 30 windows | 8.1 |
| sampler | 22 runs of 2 ns on the sampler's own deck | 0.8 |
| other | tap and buffer edges, divider, standby and wake | 1.7 |
| total | | 19.7 |

These are from `signoff sim signoff/jewil.toml blocks --corner tt` on a machine with other runs on it
(schematic). The same bench with less load beside it took 16.9 CPU minutes and printed the same
figures, so the sign-off run's 20 minutes at tt are this work and not a slow run.

## Why nothing was cut

ngspice is not struggling at tt. No run stops with "timestep too small", and the steps sit at
trap's 3 ps maximum (the 92 ns run wrote 31006 points). A hand run of the pre-run's deck with
`rusage all` took 2703 accepted steps and 1 rejected one in 8 ns, at 4.2 Newton iterations a
point, and spent 91 % of its analysis time evaluating the transistors. The time is therefore
simulated nanoseconds times transistors, and it can only come down with fewer of either. We tried
the cuts that keep the measurement, on the same hand deck:

| Cut | Result |
|-----|--------|
| Save only the 13 written vectors (`.save`) | memory 64 MB to 22 MB, CPU time unchanged (same 11266 iterations) |
| `reltol=3e-3`, or `vntol=1e-5` with `abstol=1e-10` | 4 % and 1 % fewer iterations, no CPU time saved |
| Fewer ring periods between windows | not possible, the ring has not recovered (below) |
| Shorter settle in the free runs | not possible without moving the null (below) |

The windows are 11 ring periods apart, and a window's upset lasts most of that time. We fitted a
line to stage 0's falls from 7 to 10 periods after each window and looked at the falls before it.
They miss the line by 0.4 ps on average from 2 to 5 periods after the window and by 0.08 ps at 6,
and only from 7 periods on are they within 0.05 ps. This matches VDDP's recovery. Each reference
edge makes the replica draw about 54 fC from VDDP's decoupling, which returns with its 2 ns time
constant (8 ring periods) and takes VDDR with it. A shorter spacing would let one window's upset
into the next window's fit, and the response would change.

The null's fine runs settle for 8 ns and measure one reference cycle. Measured from 4.2 ns instead,
the same three runs read -30, +9 and -14 ppm (up to 0.23 LSB) off, and this run's null came out
at 1098.54 before rounding, 0.04 code from 1098. Any shorter settle would move the null code.

## What is left

To reach 10 CPU minutes a corner, the bench must simulate about half as many nanoseconds, which
means changing the measurement itself. The phase-response run repeats the pre-run's first 8 ns,
and it needs 30 windows, not 24, because the table's largest gap was exceeded at ss with 24. The
null and the neighbouring band each need 8 ns of supply settling before a 4 ns measurement.
