# jw_pulse: SCLK as a copy of the window's boundary, and what still separates them

**What was there.** SCLK came from D0B through a NOR3, light inverters and a 7-fin trim inverter
whose size had been chosen in the closed loop at tt. The loop then parked 5-6 LSB above its null at
ss and 5 LSB below it at ff (see loop-sampler-balance-trim), because the trim tracked nothing.

**What was built.** SCLK is now D0B through an exact copy of DNB's chain (NOR3 with the 9-fin PMOS
stack, 6-, 20- and 64-fin inverters, a tied-off jw_inj as the driver's load) and then a jw_tap, the
copy of the tap through which the sampler sees stage 3. The trim is gone. A shaping stage was
added in front of the replica, so that R0 gets ring-like input edges. Driven straight from REF's
inverters, R0's taps put D0B 1.8 ps ahead of D0 while D1B trailed D1 by 1.8 ps (hand-run deck of the
blocks bench's detector path, tt).

**How it is measured.** The blocks bench's phase-response run (24 windows in one transient, the
detector path of the core on transistors) gives the zero-work point on the axis of stage 0's fall
against d1. The same run times SCLK and stage 3's crossing at the sampler's pins for every window.
A small deck then bisects the sampler's own balance against a ring-like data crossing.

| Corner | Ring (GHz) | beta | Zero (ps after d1) | Balance (ps) | delta (ps) | Budget (ps) | Code offset (LSB) |
|---|---|---|---|---|---|---|---|
| tt, band 7, fine 1130 | 4.0 | 0.92 | 18.2 | 13.6 | -4.6 | 0.67 | -10.2 |
| ss, band 0, fine 961 | 3.62 | 0.91 | 24.6 | 18.5 | -6.1 | 1.09 | -8.4 |
| ff, band 19, fine 1024 | 4.05 | 0.90 | 16.0 | 10.5 | -5.5 | 0.47 | -17.7 |

All three are dev runs of the detector section alone (schematic), with the codes given rather than
found, so the ss ring ran at 3.62 GHz. The LSB used for the budget is 103 ppm (tt), 149 ppm (ss) and
71 ppm (ff, the tuning bench's figure at 4 GHz and 0 C). The sampler's own balance is -1.2 ps (tt),
-1.5 ps (ss) and -1.1 ps (ff): it decides as if the data crossed that much before CLK's 50 % point.
The whole blocks bench at tt found band 6 and null 1099, but its phase-response run stopped at 81 ns
(trap, "timestep too small"), so it printed no figures.

**What separates them (tt, per window, ps).**

| Edge | After its trigger |
|---|---|
| DN rises (NAND3, NMOS stack) after d1 | 17.2 |
| Zero-work point after d1 | 18.2 |
| DNB falls (NOR3, PMOS stack) after d1 | 19.9 |
| UPB rises after d1 | 22.4 |
| UP falls after d1 | 23.1 |
| SCLK (copy and tap) after d0 | 21.2 |

The zero-work point sits near the mean of DN's rise and DNB's fall, the start of the DN half,
not at DNB alone. The copy's driver carries no injection current, so SY falls about 1.6 ps sooner
after d0 than DNB does after d1. The sampler's own balance adds -1.2 ps. The clock tap sees a sharp
64-fin edge, while the data taps see ring nodes. A copy of the sampler's input buffers on the clock
side would add about 6 ps (5.9 ps measured from INP to the comparator's input at tt), which
overshoots. The budget is not met, and the row stays open.
