# Ring range: the first cut missed 3.0 GHz at ff, and band 0 ran at 10 GHz

**What failed.** First cut (16-fin NMOS / 20-fin PMOS drivers at 2x L, band LSB 0.65 fF, fine
range ~3 fF, no fixed cap), free-running ring with all loads, injection off: band 0 at fine min
10.15 GHz (tt), 7.0 GHz (ss, 100 C), 13.5 GHz (ff, 0 C); band 31 at fine max 3.42 (tt), 2.05 (ss),
5.48 GHz (ff). ff could not reach 3.0 GHz.

**Cause.** The corner spread at fixed codes is 1.93x at band 0 and 2.67x at band 31 (ff over ss):
the transistors give ~1.76x (a 640-fin header changed band 31 by 1 %, so it is the devices, not
the resistor), and cscale (0.8 vs 1.2) adds 1.5x where the ideal bank caps dominate. With
f ~ I/C the bank must then span ~4x at ss and ~3.3x at ff, and band 0 must be slow enough that
its C is not all device C.

**Fix.** Band LSB 1.47 fF (binary to 16x, switch fins scaled with the cap), fine range 7.5 fF (all
nodes), a fixed 1.9 fF cap in each band cell. End points: see the bank and range figures in
the ring's report (meas3.py).

Run: /tmp/jw/ring t1.py, t2.py, t3.py (first cut), meas3.py (fix); transistor schematic.
