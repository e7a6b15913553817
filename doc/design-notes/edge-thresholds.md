# Taps and phase buffers: switch at the stage's crossing

**What failed.** The taps and the phase buffers' first stages still had the thresholds chosen for a
ring supply near 0.6 V. With the 640-fin header VDDR is 0.65-0.71 V, and every tap switched its
output's rising edge 3-4 ps after its falling edge, while every buffer did the opposite by 4-5 ps.
That is about 1.7 % of duty at 4 GHz, and a 3-4 ps gap between the window's UP and DN halves in the
replica, whose taps are the same cell.

**Cause.** An inverter on VDD switches at a fixed fraction of VDD, while the ring's timing is set by
its own nodes. The right reference turned out to be neither VDDR/2 nor VDD/2. Because N_k(t) =
P_k(t + T/2) in a symmetric pseudo-differential ring, the half periods are exactly equal only where a
stage's two nodes cross. That crossing sits at 0.484 VDDR (tt), 0.480 (ss) and 0.488 (ff), about
11 mV below VDDR/2, and a node's duty at VDDR/2 is 49.4 %. The old tap (3 N : 2 P fins) switched
17 mV below the crossing and the old buffer (3 N SLVT : 3 P LVT) 23 mV below it (DC, tt).

**Fix.** jw_buf now takes both nodes of a stage. Each side's first inverter (3 : 3 SLVT fins) is
cross-coupled to the other side's by 1-fin keepers, so both switch together at the crossing and the
first stage's own threshold cancels. The enable latches and the NOR output are as before, one set
for each side, and the cell drives two phases. Each ring node still sees one 3 + 3-fin inverter.
Keepers of 2 fins slowed INB and made the skew 0.2 ps worse. The NOR is sensitive to fin steps
(4 NMOS fins moved the skew by +1.9 ps, 5 PMOS fins by +1.6 ps), so it stays at 3 and 6 + 6 fins.
jw_tap keeps its ports, because the replica uses it in pairs and singly. It is now 3 : 3 SLVT
fins. A single-ended tap can only be centred by ratio, so a residue of about 1 ps is left, largest
at ss.

Rise-minus-fall delays, from the stage crossing to VDD/2 at the output, with the ring near 4 GHz
and every real load (mean over the eight nodes, worst in brackets):

| Corner, band | Tap before | Tap now | Buffer before | Buffer now |
|---|---|---|---|---|
| tt, 7 | +3.1 (+3.8) | -0.20 (-0.35) | -4.25 | -0.43 (-0.47) |
| ss, 0 | +3.2 (+4.1) | -0.99 (-1.16) | -4.07 | -0.03 (-0.06) |
| ff, 20 | +3.6 (+4.2) | +0.40 (+0.49) | -4.65 | -0.61 (-0.71) |

At tt and ss the worst tap is the one on P0, which drives the divider. The enable still starts and stops the
outputs on whole cycles: with EN toggled at times unrelated to the ring at tt, the shortest pulse on all eight
outputs was 123.3 ps for a 124 ps half period.

The ring decks run at a 3 ps maximum step at every corner, since their sampler does not
regenerate. At ff a 2 ps step moved these figures by less than 0.15 ps.

Runs: "before" is a hand-run ring deck (bias, ring, taps, buffers into FO4, divider, sampler) with
the earlier cells at fine 1024. "Now" is the blocks bench's edge_skews run at each corner in a
development configuration, fine 1024. The enable check is a hand-run deck at tt. All are transistor
schematic.
