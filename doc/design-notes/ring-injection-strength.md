# jw_inj: 16-fin injectors left the phase response weak outside the window

**What failed.** With 16-fin injectors (the stage drivers are 16 N / 20 P fins at 2x L) the
response to one window (tt, band 5, ring free-running, one REF edge at a swept delay; correction
of P0's fall against the UP/DN boundary) was strong near lock (slope 0.80) but fell off beyond
the window: error -69 ps gave +2.6 ps, +76 ps gave -8.3 ps. A first closed-loop run on this cut
sat about 70 ps late, where the window corrected only the ring's own frequency offset.

**Cause.** Outside the window stage 0's edge is already made; the injectors must re-make it
against a driver that is fully on, and a 16-fin injector at 1x L barely overpowers a 16-fin
driver at 2x L within one half-window (~36 ps), so the node only reaches mid-swing.

**Fix.** 32-fin injectors (UP/DN rail drivers 64 fins, their chains 6 and 20 fins), SCLK
retuned. Same bench (tt, band 6, fine 900): slope at lock 0.95; -58 ps gives +40 ps (0.69),
+48 ps gives -43 ps (0.89), +90 ps gives -26 ps. Zero work sits 4.0 ps before the UP/DN
boundary; the sampler (jw_sampler on stage 3's taps) flips between -3.9 and -6.5 ps.

Run: scratch scripts, not kept, prc.py (tt); transistor schematic. Not yet run at ss or ff.
