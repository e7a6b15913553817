# jw_cfine: the upper fine bits step the wrong way at their carries

**What was seen.** The tuning bench's carry check at tt, 0 C, in band 8 (the band at 4 GHz) gave
these steps, in the deck's own mean LSB of 24.7 fs, where every step should be +1 LSB:

| Carry | 255 -> 256 | 511 -> 512 | 1023 -> 1024 |
|---|---|---|---|
| Step (LSB) | -0.42 | -4.17 | -17.09 |

The lower carries step 0.61 to 0.96 LSB. The whole core at 1023 and 1024 agrees with the ring
deck (251.09 ps and 250.68 ps, so 1024 runs faster than 1023). A 4 ns run of the ring deck at
25 C holds the same 0.41 ps difference from its second period on, so this is a settled result
and not a start-up effect.

**Cause.** Every bit has the same 2-fin switch, so that the mid-node totals match, but the
series cap grows from 0.27 fF (F0) to 4.26 fF (F10). The switch's on-resistance in series with Cs
is then no longer small against the ring's edges for the upper bits. An on bit hides part of its
Cs behind that resistance, and the share hidden grows with Cs. Measured from code 0 and corrected
for the curvature of period against C, F6 to F10 come out 1.1 %, 1.3 %, 1.7 %, 2.4 % and 3.6 %
light. Ten lower bits together then outweigh F10 by 17 LSB.

The check was repeated with every fine switch at 8 fins (one change, so the bits stay matched to
each other). The carries then stepped +1.00, +0.94 and +0.75 LSB at bits 8, 9 and 10.

**Fix.** jw_cfine now gives every bit the same 20-fin RVT switch, with Cs and Cp resized for the
new mid-node total. Its own comments give the reasons. Scaling the fins to Cs instead left the small
bits slow, and carry 1024 then stepped +18 LSB. The tuning bench's carries with the new bank:

| Run (ring deck, band at 4 GHz) | Least carry | Carry into bit 10 | Worst carry - 1 |
|---|---|---|---|
| tt, 0 C, band 7 | +0.98 LSB | +0.98 LSB | -0.02 LSB |
| tt, 100 C, band 4 | +0.95 LSB | +3.74 LSB | +2.74 LSB |
| ss, 100 C, band 0 | +0.96 LSB | +1.97 LSB | +0.97 LSB |
| ff, 0 C, band 19 | +1.00 LSB | +1.15 LSB | +0.15 LSB |

The code is now monotonic in every run. Hot, the upper bits come out heavy, and the carry into bit
10 steps 3.74 LSB at tt, 100 C (0.05 % of frequency in band 4). That is still open.

With the 2-fin bank the worst carries were -16.9 LSB (tt, 0 C), -18.1 LSB (tt, 100 C),
-49.8 LSB (ss, 100 C) and -4.4 LSB (ff, 0 C), every one into bit 10.

Runs: the tuning bench's ring deck (tt, 0 C) with the 2-fin bank and with a private copy at 8 fins,
the whole core at codes 1023 and 1024, and the tuning bench at each corner above. Transistor
schematic.
