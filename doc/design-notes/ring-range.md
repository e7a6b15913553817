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

**Fix.** Band LSB 1.55 fF (binary to 16x, switch fins scaled with the cap), fine range 8.2 fF
(all-node equivalent), a fixed 2.0 fF cap in each band cell. Same bench with the final cells
(32-fin injectors, a 3+3-fin stand-in for jw_buf's input on each node): band 0 at fine min
4.26 GHz (ss, 100 C), 6.63 GHz (tt); band 31 at fine max 1.60 GHz (tt), 2.72 GHz (ff, 0 C).
At tt, 4.0 GHz sits in band 6 near fine 790 (band 6 spans 4.38-3.49 GHz). With 16-fin
injectors: 4.86 GHz (ss, 0 C), 9.87 GHz (ff, 0 C, band 0), 2.44 GHz (ff, 100 C, band 31).

Run: scratch scripts, not kept, t1.py, t2.py, t3.py (first cut), meas2.py, meas4.py, meas5.py (fix); transistor schematic.
