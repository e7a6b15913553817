# jw_sampler: 1.8 ps of hysteresis from the output latch

**What failed.** With the StrongARM outputs OL and OR driving a NAND2 set-reset latch directly, the
balance point depended on the value that Q held before the sample: in a hand-run ngspice deck at tt
(bisection on the crossing time, Q preset by a first clock cycle), the balance was -1.82 ps with Q
preset to 0 and -0.04 ps with Q preset to 1 for INP rising, and the mirror for INP falling.
A bang-bang detector with hysteresis has a dead band, and the loop would wander inside it.

**Cause.** A NAND input's load depends on the other input: the gate on OL has QB on its series
device, the gate on OR has Q, so the state of the latch loaded OL and OR unequally during the
decision and favoured the side that kept the old value.

**Fix.** An inverter on each comparator output (1-fin NMOS, 3-fin PMOS: fast on the setting edge)
and a NOR2 set-reset latch behind them. Both inverters are in the same state during every decision
(precharged inputs), so OL and OR see equal loads whatever Q holds. Same deck after the fix:
the preset moves the balance by at most 0.02 ps at tt, 0.06 ps at ss and 0.02 ps at ff (what is
left between INP rising and INP falling, up to 0.35 ps at ss, comes from the unequal rise and fall
of the bench's tap inverters).
