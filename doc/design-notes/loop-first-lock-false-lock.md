# First closed loop on transistors: held far outside the window, then pulled off by the ring supply

**What was run.** The loop bench at tt (schematic, all blocks as transistors, the RTL filter through
d_cosim): band 6, null fine code 1184 from free runs, preset 1192, ring 90 to 100 degrees late at the
first window. A 40 ns copy of the lock run saved the ring, window and sampler nodes.

**What was seen.**
- Stage 0 fell about 70 ps after the UP/DN boundary (the window is +-31 ps about it) and stayed there:
  the injected phase-0 period was 7 ps short each reference cycle, just enough to hold the ring against
  its own frequency offset, so the loop sat on the outer, weak part of the phase response.
- Every vote was "late" and the fine code fell by one LSB a cycle, as it should, yet the ring kept
  slowing: VDDR fell from 0.6302 V to 0.6284 V over 36 ns while the injection fought the stage-0 driver
  every cycle, and with it the ring's non-injected periods grew from 250.3 to 251.2 ps.
- The full bench aborted at 42 ns with "Timestep too small".

**Cause (as far as these runs show).** The injection's correction current is drawn through the ring's
own drivers from VDDR, and the header's output impedance turns it into a supply sag that slows the ring,
which asks for more correction: at this header size the two nearly cancel the tracking loop's one LSB
(120 ppm) a cycle. At 90 degrees the window no longer overlaps stage 0's edge, so the phase response is
weak there (7 ps a cycle). The abort coincides with gate-only dummy transistors in `jw_pulse` (drain,
source and bulk on one net) that ngspice reports as singular internal nodes.

**Fix.** The ring's header went from 160 to 640 fins (`jw_bias`), so VDDR sits 0.03 V below VDD at tt
and barely moves with the injection's current; the gate-only dummies in `jw_pulse` became real inverter
loads; the injectors went from 16 to 32 fins (`jw_inj`, for the weak response outside the window).

**What the fix gave (runs E1 and E2, tt, schematic, copies of the blocks with the 640-fin header and
16- or 24-fin injectors, 3 ps step).** The ring pulled in from about 60 degrees and held: the
reference-to-phase-0 delay settled within 2.5 ps 14 to 16 ns after the first edge and moved 0.34 ps over
the last 16 cycles; static phase error 1.2 to 1.3 ps; spur -46 to -47 dBc; 6 late votes of 16. But the
fine code settled 7 to 9 LSB above the null code found free-running, so `loop.locked` was 0: with the
LSB at about 100 ppm at tt, a code offset of one LSB holds the ring 0.39 ps off in phase, and the
sampler's balance point sat about 3 ps from the injection's zero-work point. The SCLK trim in
`jw_pulse` (set at tt by the phase-response run of the ring core) is what sets that offset.
