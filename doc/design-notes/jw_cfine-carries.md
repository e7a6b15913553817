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

The delay that matters is not Ron times Cs, though. An on bit's step reaches the node while its mid
node discharges through the switch, so it arrives with Ron times the whole mid-node total, which is
the same for every bit when the switches are equal. The upper bits differ in their mid-node swing.
F10 has no Cp, so its mid node jumps by 0.96 of the node's swing (0.65 V), and a 2-fin switch leaves
triode and discharges it slowly.

**Fix.** jw_cfine now gives every bit the same 20-fin RVT switch, with Cs and Cp resized for the
new mid-node total (4.820 fF at tt). Its own comments give the reasons. Scaling the fins to Cs
instead (2 fins on F0 up to 32 on F10, Cp trimmed, the total raised to 5.07 fF so that F10 keeps its
step) left the small bits slow. F0 came out 26 % light, and the carries into bits 8, 9 and 10
stepped +10.0, +14.0 and +18.0 LSB at tt, 0 C. With equal SLVT switches the carry into bit 10 at
tt, 0 C was +0.67, +0.89 and +0.94 LSB at 8, 12 and 16 fins. RVT has 19 % more on-resistance a fin
than SLVT but leaks 50 times less at 100 C (0.13 nA against 6.9 nA a fin at ss, 0.55 V).

The tuning bench's carries with the new fine bank, while the band bank's switches were still SLVT:

| Run (ring deck, band at 4 GHz) | Least carry | Carry into bit 10 | Worst carry - 1 |
|---|---|---|---|
| tt, 0 C, band 7 | +0.98 LSB | +0.98 LSB | -0.02 LSB |
| tt, 100 C, band 4 | +0.95 LSB | +3.74 LSB | +2.74 LSB |
| ss, 100 C, band 0 | +0.96 LSB | +1.97 LSB | +0.97 LSB |
| ff, 0 C, band 19 | +1.00 LSB | +1.15 LSB | +0.15 LSB |

The heavy carries when hot were a start-up effect of the band bank. At 100 C an off band bit's
SLVT switch leaked enough to pull its mid node down until the switch clamped it about 50 mV under
VSS on every low half-cycle (ss, 100 C), and it got there over about 8 ns from the bench's start, along a path
that depends on the fine code. A hand run at tt, 100 C, band 4 read the carry into bit 10 as
+3.62 LSB measured from 0.6 ns, +1.41 LSB from 4 ns and +0.98 LSB from 8 ns on. jw_cband's
switches are now RVT as well (Ron*C 2.5 ps instead of 2.1 ps), and the same run reads +1.06 LSB
from 0.6 ns and +0.96 to +0.98 LSB from 2 ns on.

The hand runs below use the tuning bench's ring deck and its 22 codes, with VDDP started at VDDR
(nothing loads VDDP in that deck) and a longer settling time where noted. Range is the fine code's
span in period at that band, and the LSB is counted at 4 GHz.

| Corner, band | Band switches | Settled for | Carries, least / most | Into bit 10 | Range | LSB |
|---|---|---|---|---|---|---|
| tt, 0 C, band 8 | SLVT | 3 ns | +1.00 / +1.01 LSB | +1.01 LSB | 27.1 % | |
| tt, 100 C, band 4 | SLVT | 12 ns (8 codes) | +0.98 / +1.00 LSB | +0.98 LSB | 33.6 % | |
| tt, 100 C, band 4 | RVT | 0.6 ns | +1.00 / +1.09 LSB | +1.08 LSB | 33.7 % | |
| ss, 0 C, band 0 | SLVT | 3 ns | +0.87 / +0.99 LSB | +0.87 LSB | 51.1 % | 196 ppm |
| ss, 0 C, band 0 | SLVT | 12 ns (8 codes) | +0.89 / +0.99 LSB | +0.89 LSB | 51.1 % | 196 ppm |
| ss, 100 C, band 0 | SLVT | 12 ns | +0.98 / +1.03 LSB | +1.01 LSB | 50.7 % | 218 ppm |
| ss, 100 C, band 0 | RVT | 0.6 ns | +0.98 / +1.01 LSB | +1.01 LSB | 50.7 % | 218 ppm |
| ff, 0 C, band 30 | SLVT | 3 ns | +1.00 / +1.04 LSB | +1.04 LSB | 12.0 % | |
| ff, 100 C, band 20 | SLVT | 12 ns | +0.98 / +1.00 LSB | +0.98 LSB | 15.4 % | |

Every carry is within 0.13 LSB of +1 except the one into bit 10 at ss, 0 C, where the switches have
the least drive. 28 fins brought that one to +0.955 LSB, but the larger total cost 1.5 % of the
band's top frequency, so 20 fins were kept. The LSB at ss and 4 GHz is 218 ppm at most (limit
300 ppm). At ff, 0 C the ring deck puts 3 GHz in band 31 (2.90-3.24 GHz), where the fine range is
11.7 % against a band step of 2.3 % from band 30, so the range exceeds the band step by 9.5 %
(at least 7 % needed). The 2-fin bank lost about a sixth of its range to its switches (22.6 %
against 27.1 % at tt, 0 C, band 8). The larger mid-node total adds 0.58 fF of off load to each
node, and the period at fine 0 in that band rose 2.1 % (224.1 ps to 228.9 ps). The band code stays
monotonic with RVT switches: at ss, 0 C its carries at fine 0 are 0.92 to 1.03 of the mean band
step, following the curvature of period against C.

The tuning bench itself, with both banks as they now stand:

| Run | Carries, least / most | Into bit 10 | LSB at 4 GHz | Fine range at 3 GHz | fmax |
|---|---|---|---|---|---|
| ss, 0 C (band 0 at 4 GHz, band 4 at 3 GHz) | +0.92 / +1.04 LSB | +0.92 LSB | 196 ppm | 37.6 % | 5.01 GHz |
| ss, 100 C (band 0 at 4 GHz, band 2 at 3 GHz) | +0.98 / +1.08 LSB | +1.00 LSB | 219 ppm | 42.9 % | 4.45 GHz |
| ff, 0 C (band 19 at 4 GHz, band 31 at 3 GHz) | +1.00 / +1.09 LSB | +1.09 LSB | 71 ppm | 11.7 % | 9.87 GHz |
| ff, 100 C (band 15 at 4 GHz, band 26 at 3 GHz) | +1.00 / +1.09 LSB | +1.09 LSB | 79 ppm | 13.1 % | 8.75 GHz |

The least band overlap at ff is 9.5 % (bands 30 and 31, 0 C), so the fine range at 3 GHz exceeds
the band step by more than the 7 % asked.

With the 2-fin bank the worst carries were -16.9 LSB (tt, 0 C), -18.1 LSB (tt, 100 C),
-49.8 LSB (ss, 100 C) and -4.4 LSB (ff, 0 C), every one into bit 10.

Runs: the tuning bench's ring deck (tt, 0 C) with the 2-fin bank and with a private copy at 8 fins,
the whole core at codes 1023 and 1024, and the tuning bench at each corner of the first table.
Hand runs of the same ring deck in a private folder for the fin and device choices and the second
table, and 12-15 ns hand runs at ss and tt, 100 C, for the mid nodes' settling. The last table
is `signoff sim` of the tuning bench at ss and ff (8.0 and 8.8 CPU minutes, both temperatures).
Transistor schematic.
