# Banks: holding the off bits' mid nodes

Every bit of jw_cband and jw_cfine is a series cap into a mid node that an NMOS switch grounds when
the bit is on. With the bit off, nothing held that node. While the ring runs, the off switch clamps
the node's lowest point near VSS, so it swings between about 0 V and its coupling ratio times VDDR.
Through a long standby the held ring node stops moving and the switch's leakage drains the mid node
to 0 V. After release the node swings below ground, the off switch conducts backwards and pumps it
up again over tens of nanoseconds, and the ring runs several hundred ppm fast meanwhile (the note
on relock and the unstable root has the runs).

## The leaker

Both banks now have a VDD pin (`jw_cband VDD VSS NODE B0..B4`, `jw_cfine VDD VSS NODE F0..F10`),
and every mid node has an SLVT PMOS to VDD with its gate on VDD. It is off, but an off SLVT PMOS
leaks 10 to 100 times more than the off RVT switch, so an off bit's mid node sits near VDD, both
in standby and while the ring runs. The switch then sees Vgs = 0 with its drain well above its
source at every point of the swing, and never conducts backwards. With the bit on, the leaker
feeds a few nA into the on switch.

| Bit | Switch | Leaker | Mid node under VDD, bit off, node static |
|---|---|---|---|
| band 0 | 4 fins | 1 fin | 2-5 mV |
| band 1 | 8 fins | 1 fin | 4-11 mV |
| band 2 | 16 fins | 1 fin | 8-28 mV |
| band 3 | 32 fins | 2 fins | 8-28 mV |
| band 4 | 64 fins | 4 fins | 8-28 mV (1 fin left it 0.24 V under a 0.70 V VDD at ff, 100 C) |
| fine, every bit | 20 fins | 1 fin | 10-42 mV |

The levels come from operating points of each switch and leaker alone at tt, ss and ff at 0 and
100 C, each at its corner's VDD (hand decks). One leaker fin for every 16 switch fins keeps the
larger band bits as close to VDD as bit 2.

The leaker is the same on every fine mid node, so it adds the same load to each and the bits stay
binary.

## What was tried first

An on PMOS gated by the bit (on only while the bit is off) was the obvious holder, and we measured
it before building anything. In an AC run at 3.5 GHz (tt, hand deck, band bit 0 with its 4-fin
switch and wire load, node at 0.35 V) the off bit alone presents 0.175 fF. A 1-fin RVT PMOS gated
by the bit raised that to 1.56 fF at l = 20 nm (the mid node is grounded at ring frequency, so the
bit looks nearly on), 1.22 fF at 80 nm, 0.83 fF at 160 nm, 0.56 fF at 300 nm and 0.51 fF at
600 nm. Longer devices stop gaining because the on channel's gate capacitance lands on the mid node.
Even at 600 nm that is 0.34 fF on a 1.55 fF step, and 5.5 uS of loss on the node. The off SLVT
leaker gave 0.184 fF and 28 nS in the same run. An earlier hand try with a 1-fin RVT PMOS from each
band mid node to its bank node slowed the ring by 0.87 % at the same codes.

## Decks

A deck's start puts every switched-off bit's mid node at VDD (`bank_start(cells, parent, path,
nodes, codes, held)` in the shared deck, used by the core's start, the tuning bench's ring deck and
the trim runs). The wake run sets no mid node, so its operating point leaves each at the level a
long standby gives.

## Results

Tuning bench, schematic, `signoff sim signoff/jewil.toml tuning --corner X` on the leaker netlist:

| Figure | tt, 0 C | tt, 100 C | ss, 0 C | ss, 100 C | ff, 0 C | ff, 100 C |
|---|---|---|---|---|---|---|
| fastest code (band 0, fine 0) | 7.093 GHz | 6.295 GHz | 5.020 GHz | 4.466 GHz | 9.838 GHz | 8.719 GHz |
| slowest code (band 31, fine 2047) | 1.775 GHz | 1.583 GHz | 1.118 GHz | 0.999 GHz | 2.880 GHz | 2.564 GHz |
| worst band overlap (slower band) | 15.14 % (17) | 16.77 % (14) | 23.92 % (8) | 26.78 % (6) | 9.46 % (31) | 9.86 % (29) |
| band at 3.0 / 4.0 GHz | 14 / 7 | 11 / 4 | 4 / 0 | 2 / 0 | 31 / 19 | 26 / 15 |
| fine range in those bands | 20.8 / 28.3 % | 23.4 / 33.0 % | 37.6 / 50.2 % | 42.9 / 49.8 % | 11.6 / 15.8 % | 13.0 / 17.8 % |
| fine LSB at 3.0 / 4.0 GHz | 92 / 121 ppm | 102 / 135 ppm | 150 / 196 ppm | 166 / 218 ppm | 53 / 71 ppm | 59 / 79 ppm |
| least fine carry (ring deck) | 0.98 LSB | 0.95 LSB | 0.96 LSB | 0.95 LSB | 0.98 LSB | 0.95 LSB |
| CPU time | 2.9 min | 3.5 min | 2.7 min | 2.8 min | 4.4 min | 5.4 min |

Every range, overlap and LSB limit is met with the first sizes, so no weaker holder was needed.
Against the sign-off run that the datasheet quotes (an earlier commit), the fastest code moved by
-0.2 % to +0.3 % and nothing else by more than 0.1 % of frequency.
