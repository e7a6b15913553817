# jw_buf: a runt when EN changes as IN rises

**What failed.** The first cut took EN through one C2MOS latch transparent while IN is low, into
the NOR2 gate. A hand-run ngspice deck at tt (IN from two kit inverters on VDDR = VDD - 0.1 V,
4 GHz, 28 ps edges; EN through two kit inverters; four INVx1 on OUT) stepped EN's edge through a
cycle at 31 ps and then 1 ps spacing: with EN crossing VDD/2 at 568.6 ps, 1 ps before IN rose, OUT
rose to 0.54 V and fell back: a 34 ps runt. The other 28 positions gave whole pulses.

**Cause.** The latch closes on the same edge (INB falling) that opens the gate. When EN changes in
the latch's aperture, ENLB is still moving (or metastable) as the gate opens, and the gate passes
part of a pulse. EN comes from the reference clock's domain and is asynchronous to the ring
whenever the loop is out of lock, so the aperture will be hit.

**Fix.** A master latch (transparent while IN is high) in front of the slave (transparent while IN
is low): a flip-flop on IN's falling edge. ENLB now changes only while IN is low, from a value that
had the whole high half-cycle (125 ps, many regeneration time constants) to settle. Same deck
after the fix: EN edges at 31 ps steps over a cycle (tt, ss, ff), at 1 ps steps over 20 ps around
each IN edge (tt, ss) and at 0.1 ps steps over 2 ps where the count of pulses changes (tt):
every OUT pulse is 122.2-122.5 ps wide at tt (120.4-120.7 at ss, 123.5-123.7 at ff), none starts
before EN rises or more than a cycle and a half after it falls. Latency: one to two cycles.
Not covered: OUT may carry one pulse in the first IN cycle after power-up, before the master has
seen an IN high phase (the operating point leaves the latches in an arbitrary state); the ring
runs for many cycles with EN low before any enable.
