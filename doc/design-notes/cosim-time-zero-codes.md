# d_cosim: the codes read all ones for the first 11 ps

**What was seen.** In the bridge run (tt), every code node (band, fine, inj_en) sat at vdd in the
first time steps; the preset code reached the nodes 10.9 ps later (f0 crossing vdd/2). The loop
bench's ss run later read its null 3.6 LSB off the in-lock free periods at band 0, where every band
bit is off.

**Cause.** d_cosim holds all its outputs at logic 0 until the Icarus values of time 0 arrive after
its output delay. With one kit inverter on each output path, logic 0 is a code bit of 1, so for
11 ps every bank switch was on. That grounds the mid node of every bit that should be off, which
then pumps back to its floating level through the switch's leakage over tens of ns (at 100 C
fastest) and moves the ring's frequency while the loop runs.

**Fix.** The logic's top drives the true code (dig_out = {inj_en, band, fine}) and each output
path has two kit inverters (INVx1 then INVx2). Before the first values every bit reads 0: an on
bit's switch opens for 11 ps while its mid node holds its ground charge, and an off bit stays off.
The bridge tests check the two inverters and the polarity.
