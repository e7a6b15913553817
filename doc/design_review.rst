Second review of the plan: cases that hold
==========================================

Four cases found by reading the plan and the specification. Each held for the plan as written; what
the design does about each, and the run that shows it or will, is below and in the review table below.
Nothing here was simulated unless a run is named.

1. n_div changed in standby
---------------------------

Band and fine are held through standby, and the injection locks the ring on whatever harmonic of the
reference it runs near, so a ring woken at 4.0 GHz after n_div was changed from 16 to 12 stays locked at
4.0 GHz; lock detection needs two bad windows (about 0.4 us) to notice, and with auto-recalibration off
the fabric keeps the wrong clock. The rule the logic is to keep: a change of n_div while in standby
forces a full calibration on wake, with the outputs held low until lock. Not built yet: the registers
and standby control come with the sequencer; the rule stands on ``signoff/pending``.

2. Exact cumulative count against a locked ring
-----------------------------------------------

In lock div_out has a fixed phase against clk_ref; if its Gray count changes within the synchroniser's
aperture, each sample reads n or n-1, so an exact count over 8 windows is wrong about half the time
and a locked ring can be declared out of lock. A jitter-free RTL simulation resolves the sample the same
way every time and hides it. The rule the logic is to keep: release div_rst from clk_ref's falling edge,
after acquisition and on each wake, so that the count changes far from the sampling edge, and start lock
counting after that. Not built yet (lock detection comes with the sequencer); on ``signoff/pending``.

3. Ring supply recovery after standby
-------------------------------------

In standby the ring draws only leakage and its header stays on, so VDDR rises towards VDD; on wake the
ring starts fast by far more than the hold range, and settles only as VDDR recovers through the header
and its decoupling. A model with a constant free-running frequency cannot see this. The relock figure is
to take the free-running frequency against time after release from a transistor run of standby and
wake at each corner. One such run was made at tt (schematic: jw_bias and jw_ring with their leaves, band
5, fine 1024, STOP held for 30 ns through kit inverters, then released): in standby VDDR stayed near its
running level (0.605 V at 20 ns, 0.628 V at 29.9 ns, against 0.631 V running), because the STOP devices
draw current from the stopped ring; after release the free-running frequency was within 0.04 % of its
final value 2 ns later and within 0.01 % 6 ns later. VDDR was still rising at the end of the 30 ns
standby, so a longer standby was not covered by that run. Still open, on ``signoff/pending``: the
relock figure does not use such a run yet, and the ss and ff corners and longer standby were not run.

4. The replica's supply drop against N
--------------------------------------

A replica supplied from a header of its own draws current once a reference cycle, so its drop, and so
its delay, goes as 1/N while the ring's does not; at N = 12 the window would sit some 2.8 ps off the
sampler's balance. Fixed in the plan's circuit: the replica's supply VDDP is taken from the ring's own
VDDR through a small resistor with its own decoupling (``analog/jw_bias.sp``), so its DC level is the
ring's at every N. The run at N = 12 beside N = 16 is still to be added to the loop bench; on
``signoff/pending``.
