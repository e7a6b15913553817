# Banks: holding the off bits' mid nodes

Every bit of jw_cband and jw_cfine is a series cap into a mid node that an NMOS switch grounds when
the bit is on. With the bit off, the running ring swings the mid node by its coupling ratio times
VDDR (up to 0.6 V for the band bits and F10), and the off switch clamps the lowest point of that
swing near VSS. So while the ring runs, the mid node is near 0 V while its bank node is low and near
the ratio times VDDR while it is high. Through a long standby with no holder, the switch's leakage
drains the mid nodes under the nodes held high to 0 V. After release those nodes fall, their mid
nodes go below ground, the off switches conduct backwards and pump them up over tens of nanoseconds,
and the ring runs several hundred ppm fast meanwhile (the note on relock and the unstable root has
the runs).

## The leaker

Both banks now have a VDD pin (`jw_cband VDD VSS NODE B0..B4`, `jw_cfine VDD VSS NODE F0..F10`).
Every mid node has an SLVT PMOS to its bank node, with gate and bulk on VDD. It is off, but an off
SLVT PMOS leaks 10 to 100 times more than the off RVT switch. Under a node held high it pulls the
mid node up to the node's level, the top of its running swing. Under a node held low it is further
off than the switch (its terminals sit far below its gate), so the switch keeps the mid node at 0 V,
the bottom of its running swing. Either way a long standby leaves the mid node where the ring will
take it on the first edge after release. While the ring runs, the leaker's terminals never sit more
than a few tens of mV apart in the direction that turns it on, so it adds only its junction load
(0.011 fF a fin on the node, tt). With the bit on, it leaks a few nA into the on switch.

| Bit | Switch | Leaker | Mid node under a node held high (worst: ff, 0 C) |
|---|---|---|---|
| band 0 | 4 fins | 1 fin | 4-12 mV |
| band 1 | 8 fins | 1 fin | 7-34 mV |
| band 2, 3, 4 | 16, 32, 64 fins | 2, 4, 8 fins | 15-34 mV |
| fine, every bit | 20 fins | 2 fins | 20-54 mV |

The levels come from operating points of each switch and leaker alone, with the node at the corner's
VDDR, at tt, ss and ff and at 0 and 100 C (hand decks). One leaker fin for every 8 switch fins keeps
the larger band bits as close as bit 1. With one for every 16, and one fin on the fine bits, the mid
nodes sat 132 mV (band) and 174 mV (fine) under the node at ff, 0 C. The fine bits' leakers are
equal, so they add the same load to every mid node and the bits stay binary.

A deck's start puts every switched-off bit's mid node at its bank node's start (`bank_start(cells,
parent, path, nodes, codes)` in the shared deck). The standby and wake run starts them the same way
from the held ring's nodes, since its decks run under uic, which would start them at 0 V.

## What was tried first

**An on PMOS gated by the bit**, from VDD to the mid node, on only while the bit is off. We measured
it in an AC run at 3.5 GHz before building it (tt, hand deck, band bit 0 with its 4-fin switch and
wire load, node at 0.35 V). The off bit alone presents 0.175 fF. A 1-fin RVT PMOS gated by the bit
raised that to 1.56 fF at l = 20 nm (the mid node is grounded at ring frequency, so the bit looks
nearly on), 1.22 fF at 80 nm, 0.83 fF at 160 nm, 0.56 fF at 300 nm and 0.51 fF at 600 nm. Longer
devices stop gaining because the on channel's gate capacitance lands on the mid node. Even at 600 nm
that is 0.34 fF on a 1.55 fF step, with 5.5 uS of loss on the node. Not built.

**An off SLVT PMOS from VDD to the mid node** (gate on VDD; 1, 1, 1, 2 and 4 fins on the band bits,
1 on the fine bits). It held every off mid node within 42 mV of VDD at every corner, and the tuning
bench met every row with it (fastest code 4.466 GHz at ss, 100 C, worst overlap 9.46 % at ff, 0 C,
LSB 218 ppm at ss, 100 C, 4 GHz). But it moved the fault rather than removing it. A fixed level
can't suit both node states, because the mid node's swing nearly fills the rails. A mid node under a
node held low sits at VDD through standby, where it runs near 0 V at that point of the swing. After
release its node rises, the mid node goes over VDD, and the leaker now conducts forwards and pumps
it down. A hand deck (ss, 100 C, band bit 4 and F10 driven at 4 GHz after 1 ns held low) showed the
mid node's top at 0.95 V on the first cycles, 0.79 V at 4 ns and 0.73 V at 14 ns. The same deck with
the leaker on the node held the swing at 0 to 0.62 V from the first cycle, held high or low.

## Results
Tuning bench on the schematic, `signoff sim -j 1 signoff/jewil.toml tuning --corner X` on commit
17bd777 (this note's netlist, with the SCLK trim in the pulse block). Each corner's run gives both
temperatures.

| Figure | tt, 0 C | tt, 100 C | ss, 0 C | ss, 100 C | ff, 0 C | ff, 100 C |
|---|---|---|---|---|---|---|
| fastest code (band 0, fine 0) | 6.872 GHz | 6.095 GHz | 4.862 GHz | 4.321 GHz | 9.528 GHz | 8.443 GHz |
| slowest code (band 31, fine 2047) | 1.764 GHz | 1.574 GHz | 1.112 GHz | 0.995 GHz | 2.859 GHz | 2.546 GHz |
| worst band overlap (slower band) | 14.91 % (17) | 16.50 % (14) | 24.99 % (7) | 27.89 % (5) | 9.33 % (31) | 9.72 % (29) |
| band at 3.0 / 4.0 GHz | 14 / 6 | 10 / 4 | 4 / 0 | 2 / 0 | 31 / 19 | 26 / 15 |
| fine range in those bands | 20.4 / 29.1 % | 23.9 / 32.2 % | 36.6 / 48.7 % | 41.6 / 48.3 % | 11.5 / 15.5 % | 12.8 / 17.5 % |
| fine LSB at 3.0 / 4.0 GHz | 91 / 121 ppm | 102 / 135 ppm | 149 / 196 ppm | 166 / 218 ppm | 53 / 70 ppm | 59 / 79 ppm |
| least fine carry (ring deck) | 1.00 LSB | 0.99 LSB | 0.95 LSB | 0.97 LSB | 1.00 LSB | 0.99 LSB |
| drift to the other end of 0-100 C, fine 0 | -11.13 % | -11.19 % | -11.08 % | -11.15 % | -11.10 % | -11.14 % |
| worst settling drift of a free run | 158 ppm | 192 ppm | 244 ppm | 299 ppm | 148 ppm | 191 ppm |
| core minutes | 3.3 | 3.5 | 2.4 | 3.3 | 4.2 | 5.7 |

Every figure but the CPU time equals that of the same banks on the earlier base without the trim
(commit 3666187) to the digits shown, so the trim does not move the free-running ring. The drift is
the worse of the bands at 3.0 and 4.0 GHz, cold against hot, and is tracked by band hops.

Every range, overlap and LSB limit is met with the first sizes, so no weaker leaker was needed. The
leakers' junctions slow the ring by about 3 % at band 0 (ss, 100 C: 4.466 GHz with the leakers to
VDD, 4.321 GHz now), which leaves 8 % over 4.0 GHz. The tuning bench's settling drift fell from
1852-2301 ppm (leakers to VDD, ss) to 244-299 ppm, since a free run's start now matches the mid
nodes' running levels.

Standby and wake at ss, band 0, fine 454, against that code's own free run (3.910 GHz with the
leakers). The run before the change used the old netlist at its null (band 0, fine 474), where uic
starts the mid nodes at 0 V, as a long standby leaves them there. The run after it starts them where
a long standby now leaves them.

| Wake, ss | cycle 1 | cycle 2 | cycle 3 | at 3, 5, 7, 9 ns |
|---|---|---|---|---|
| no holder | -4828 ppm | +469 ppm | +294 ppm | +892, +552, +414, +336 ppm |
| leakers to the bank node | +734 ppm | +145 ppm | +121 ppm | +160, +138, +132, +121 ppm |

The first cycle also carries the hold's release (its first group of eight periods reads -9764 ppm
before and +1256 ppm after), which is not a bank effect. Runs: `signoff sim -j 1` of a one-off
script that calls the shared deck's null search (before) or free run (after) and `standby_wake`,
schematic.

At tt (band 6, fine 1024, against its own free run at 3.963 GHz, which itself drifted 262 ppm over
its window) the wake after the change gave +639, -13 and -41 ppm over the three cycles, and +34,
+3, 0 and -6 ppm at 3, 5, 7 and 9 ns. The old netlist was not run at tt.

## Relock at ss with the held mid nodes

The blocks bench at ss on commit 17bd777 (`signoff sim -j 1 signoff/jewil.toml blocks --corner ss`,
schematic for the block runs, model for the relock) found the null at band 0, fine 348 (4.0001 GHz,
LSB 215 ppm). Its standby and wake run starts the off mid nodes as above and is measured against the
null's own free run.

| Figure, ss | Before (blocks bench, commit ec8389e) | Held mid nodes (commit 17bd777) |
|---|---|---|
| wake error, cycles 1, 2, 3 | not printed | +691, +96, +83 ppm |
| wake's first-edge error | not recorded here | 20.0 degrees (0.056 UI) |
| unstable root seen from the wake (`prc_unstable_root_wake_deg`) | +164.0 degrees | 215.0 degrees |
| roots inside the swept span (`relock_roots_in_span`) | the root above, inside | 0 |
| relock, worst start (limit 40 ns) | 84 ns | 36 ns |
| relock from beside the root (`relock_root_side_ns`) | not recorded here | 60 ns |
| standby / running power | not recorded here | 0.670 / 0.518 mW |
| core minutes | 30.9 | 41.7 |

With the wake's error down to about a hundred ppm after the first cycle, the sweep finds no unstable
root inside its span, and its worst start (-170 degrees) relocks in 36 ns. The first-edge error and
the standby power are set by the hold, which still fights stage 0 (0.67 against 0.51 mW at ss in
the blocks bench of commit 03c10a1, 20 degrees first-edge error).

## In the CI run of commit 5080847

The wake still runs fast in its first reference cycle: +672 (tt), +691 (ss) and +616 ppm (ff),
then within about 100 ppm (blocks, schematic). That error moves the phase response's unstable root
with the wake included. At ss it moved the root out of the span and the relock came to 36 ns. At tt
it moved the root in, to -165.5 degrees, and the relock rose from 36 to 68 ns, where before the
banks' change tt's root sat outside. So the held mid nodes take most of the error away but not its
first cycle, and what is left now lands on the wrong side at tt.
