# d_cosim: the codes read all ones at the operating point (open)

**What is seen.** In the 100 ns bridge run (`/tmp/jw/rtl/proof`, tt), every code node (band,
fine, inj_en) is at vdd in the operating point and at t = 0; the preset code (band 16, fine 1024)
reaches the nodes 10.9 ps later (f0 crossing vdd/2).

**Cause.** d_cosim sets all its outputs to logic 0 when it initialises, and the Icarus values of
time 0 leave it only in the transient, after its output delay. Through the one kit inverter of
each output path, logic 0 is a code bit of 1. The RTL side is right from time 0 (the top shows the
presets while in reset; the Icarus reset case in `tests/unit/test_cosim.py` sees no `x` and the
presets at t = 0).

**Status.** Not fixed. A deck that starts from preset codes sees the banks at band 31, fine 2047
for the first ~11 ps. Inverting in the bridge levels would give all zeros instead, not the preset.
A loop deck should start its phase-error measurement after the first reference cycle (reset holds
the filter for that cycle anyway) or accept the 11 ps kick.
