# jw_pulse: SCLK as a copy of the window's boundary, and what still separates them

Three attempts have been made to bring the sampler's balance onto the injection's zero-work point.
The first chose a trim inverter's size in the closed loop (design note on the closed loop settling
off its null). The second, below, made SCLK a copy of DNB's chain and a tap. The third, at the end,
gave the copy its injection current and then tried a matched clock-side buffer. None met the budget
at every corner, so lock_tt and lock stay open. The circuit kept is the second attempt's (delta
-5.07, -5.51 and -5.68 ps at tt, ss and ff in the sign-off run of commit 6a97937). The third
attempt's copy injector came nearest (-4.65, -5.61 and -4.83 ps in hand runs) and was not kept.

**What was there.** SCLK came from D0B through a NOR3, light inverters and a 7-fin trim inverter
whose size had been chosen in the closed loop at tt. The loop then parked 5-6 LSB above its null at
ss and 5 LSB below it at ff (design note on the closed loop settling off its null), because the
trim tracked nothing.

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

## Third attempt

**How it was measured.** We ran the blocks bench's phase-response deck by hand, with the same
detector path and codes but seven windows near the zero in place of 30, so one corner takes about
five minutes. We added the nodes needed to split the offset into its parts (SY, stage 3's nodes
before their taps, the replica's R0 and R1). At tt the short deck gives delta = -5.08 ps against the
whole bench's -5.07 ps. The nulls are band 6, fine 1099 (tt), band 0, fine 449 (ss) and band 19,
fine 1193 (ff). The sampler's own balance was measured again only where the sampler changed. Elsewhere
it is taken from the second attempt's bisection above (-1.2, -1.5 and -1.1 ps). Every figure is from
the schematic, in hand runs of that deck on commit 33f148e.

**Where the 5 ps comes from.** The data tap sees a ring node, and the clock tap sees SY's sharp edge.
The data tap is therefore 2.3 to 2.6 ps slower, which is the largest part of the offset. It hardly
moves with the corner. The copy's missing injection current makes SY about 2 ps early at tt and ss
and 1.2 ps early at ff. The zero-work point does not keep a fixed distance from DNB. It sits 0.9 ps
before DNB at tt and 0.3 ps after it at ff.

| Part (ps, > 0 moves the balance late) | tt | ss | ff |
|---|---|---|---|
| SY after d0 minus DNB after d1 | -1.91 | -1.95 | -1.20 |
| Clock tap delay minus data tap delay | -2.52 | -2.64 | -2.33 |
| Sampler's own balance | -1.2 | -1.5 | -1.1 |
| DNB after d1 minus the zero | +0.94 | +0.11 | -0.31 |
| Remainder | -0.39 | -0.04 | -0.63 |
| delta | -5.08 | -6.02 | -5.57 |

The boundary's four edges and the zero, in ps after d1, are listed below. No single edge and no
simple mean of them keeps within 0.5 ps of the zero at all three corners. Against DNB the zero
moves by 1.25 ps over the corners, and against the mean of DN and DNB it moves by 1.25 ps as well.
A copy of the boundary's gate alone therefore leaves a part that moves by 1.25 ps over the corners,
even with the tap and the injection current matched exactly. That is more than the 0.96 ps window
that the ff budget allows, unless some other part happens to move against it.

| Edge | tt | ss | ff |
|---|---|---|---|
| DN rises | 17.09 | 21.31 | 14.25 |
| DNB falls | 19.87 | 24.94 | 15.84 |
| UPB rises | 22.45 | 28.66 | 18.52 |
| UP falls | 23.14 | 30.10 | 19.12 |
| Zero-work point | 18.93 | 24.83 | 16.15 |

**Copy injector with injection current.** DN's chain was copied from d0 (NAND3 with D0 in D1's place
and D2B in its own, then the 6-, 20- and 64-fin inverters) to drive Xsl's DN pin. D2 was put in the
SY NOR3's middle input, so that the copy's window closes at d2 as DNB's does. Xsl's outputs went to
two nodes held at mid-rail by a ring stage's driver pair wired on its own input, which stand in for
stage 0's nodes as they cross. The new gate inputs on D0, D2 and D2B took the places of the inverter dummies there. SY then fell
within 0.6 ps of DNB at tt and ss and level with it at ff. However, the copy NAND3's gate load made D0's
tap about 1 ps faster than the inverter dummy did at every corner, which moves SCLK early by the same amount. The mid-rail nodes
also draw static current. delta became -4.65 ps (tt), -5.61 ps (ss) and -4.83 ps (ff). This change was
not kept.

**Clock through copies of the sampler's input buffers.** The clock went from its tap through a copy
of the two data buffers (3 + 3 and 2 + 2 fins) to the tail and the precharge gates. Both inputs then
see the same elements, but nothing cancels the comparator's aperture any more. The sampler's own
balance became +5.56 ps (tt), +7.75 ps (ss) and +3.93 ps (ff), and delta became +1.54 ps (tt),
+3.04 ps (ss) and -0.77 ps (ff). The aperture follows the corner far more than the parts it happens
to offset, and the balance would move later still once the tap and the injection current are
matched. This change was not kept.

**What is left.** Both parts that are large and steady (the tap's input edge and the copy's injection
current) come from the same fact. In the ring, DNB acts through jw_inj on a moving ring node, and the
sampler sees that node through a tap. The copy ends on a sharp logic node instead. The next step is a
replica of the injected node, meaning a ring-like node pair that a replica stage moves and the copy
injector acts on, with SCLK's tap on that pair. That would copy the injection current, the tap's
input edge and the zero-work relation together. It must not load R0 to R2, which set d0 to d2. The
sampler's own balance must also come within about 0.3 ps to meet the ff budget. The budget is not
met, and the row stays open.
