# Ring hold: stage 0 opened by a series pair, held by its own keepers

**The design.** Each jw_stage now has its two inverters on a shared header (PMOS from VDDR, gate
STOP) and a shared footer (NMOS to VSS, gate STOPB). The keepers stay on the real rails. On stage
0 the pair is driven by REL and RELB from jw_pulse; stages 1-3 and the replica's stages carry the
same pair with the gates tied on, so every stage has the same delay and every node the same load.
In standby stage 0's drivers are open and the ring is parked with P0 high and N0 low, which is the
state its own keepers want, so nothing fights. The STOP devices in jw_inj shrank from 32 to 4 fins
and only set that state. On release the footer closes one inverter after the header, stage 0's NMOS
pulls P0 down and the ring starts with the edge the injection aligns to d1. REL is now cleared by a
window one stage before d0 (the shaping stage's tap TSHN with D0B), because the release has a whole
transition to make.

Entering standby needs no timing of its own. On the ring with its bias alone at tt (hand deck,
STOP and STOPB from ideal sources with 20 ps edges), STOP rising at four points of a period, one of
them with P0 low and N0 high, always left P0 at VDDR and N0 within 1 mV of ground: the 4-fin clamps
at 1x L overpower the 4-fin keepers at 2x L and turn the latch over where needed.

A pseudo-differential stage has one node falling and one rising in every transition, so a shared
header and footer each carry exactly one node's current in every transition, and all eight edges
see the same series resistance. One device for each inverter would have needed twice the fins for
the same drop.

**What failed (1).** The first pair was 40 fins (header) and 32 fins (footer), twice the drivers'
fins at half their length. Band 0 at fine 0 on the core deck at ss, 100 C, ran at 3.526 GHz against
4.321 GHz before the change (-18 %), which misses the 4 GHz row.

**Cause.** Both devices matter about equally: with the footer alone (header shorted) the ring ran
at 3.957 GHz, with the header alone at 3.895 GHz. The loss falls about as 1/W:

| Header / footer fins | Band 0, fine 0 at ss, 100 C (GHz) | Against no pair |
|---|---|---|
| none (before) | 4.321 | |
| 40 / 32 | 3.526 | -18.4 % |
| 80 / 64 | 3.915 | -9.4 % |
| 160 / 128 | 4.137 | -4.2 % |
| 240 / 192 | 4.216 | -2.4 % |

**Fix.** 240 and 192 fins (12 times the drivers' fins). The fins are cheap next to the banks, the
virtual rails only gain diffusion capacitance, and REL now drives a 240-fin gate, so its inverter
went from 8 to 16 fins. At tt, band 6, fine 948 the ring runs at 3.875 GHz (it was at 4 GHz), so
the null moves down by about 200 fine codes.

**What failed (2).** With REL's chain as it was and RELB one inverter after REL, the first wake edge
came 0.134 UI late (+48 degrees at tt, band 6, fine 948), against +6.8 degrees for the old hold.

**Cause.** The old hold parked P0 at 0.32 V and N0 at 0.14 V, close to their crossing, so the first
fall needed little swing. Now both nodes start at the rails and the first fall takes a whole
transition, after the footer has closed. The release came from the d0 window, and d1 is only one
stage delay later, while the chain from RL to the footer and one full transition take about two.
Shortening the chain alone did not reach: RELB from RLC, one inverter ahead of REL, gave +37
degrees, and dropping REL's two delay inverters gave +44 degrees.

**Fix.** The REL latch is cleared by the window one stage earlier, TSHN & D0B in place of D0 & D1B,
so the release tracks the stage delay over the corners. The taps keep their loads: D0 and D1B get
2-fin dummies for the stack's gates they lost, D0B drops its dummy, and TSHP gets one to match TSHN.
With REL's two delay inverters kept and RELB after REL, the first edge lands at -4.7 degrees (tt),
+9.4 degrees (ss) and -12.9 degrees (ff), against +6.8, +18.6 and +0.5 degrees for the old hold.
A window that early gave -15.9 degrees at tt with RELB taken from RLC.

## Tuning after the change

Tuning bench at every corner and both temperatures (`signoff sim`, schematic), on commit 1d9e59b
at ss and tt and on commit fd4155a at ff, against the CI run of commit 6f0064f. REL's window does
not enter these runs, since ARM is high throughout. Every range row is still met, and the null moves
down by about 3 % of frequency:

| Corner, temperature | fmax before / after (GHz) | fmin (GHz) | Worst band overlap (%) | Fine range at 4 GHz (%) |
|---|---|---|---|---|
| ss, 100 C | 4.321 / 4.216 | 0.995 / 0.959 | 27.9 / 28.2 | 48.3 / 49.1 |
| ss, 0 C | 4.862 / 4.739 | 1.112 / 1.071 | 25.0 / 25.2 | 48.7 / 49.5 |
| tt, 0 C | 6.871 / 6.707 | 1.764 / 1.699 | 14.9 / 15.5 | 29.1 / 29.5 |
| tt, 100 C | 6.094 / 5.954 | 1.574 / 1.518 | 16.5 / 17.3 | 32.2 / 34.7 |
| ff, 0 C | 9.516 / 9.290 | 2.859 / 2.752 | 9.33 / 9.38 | 15.5 / 16.1 |
| ff, 100 C | 8.434 / 8.241 | 2.545 / 2.454 | 9.72 / 10.24 | 17.5 / 18.3 |

fmax at ss, 100 C keeps 5.4 % over 4 GHz (it had 8.0 %). The stage delays stay equal: on the core's
free runs the eight edges of a period are spaced within 0.05 ps at ss, band 0 and at tt, band 6 (hand
runs), so REL and RELB driving stage 0's pair do not set it apart from the others.

**What failed (3).** In that tuning run the fine code stayed monotonic, but its upper carries on the
ring deck grew at every corner: bit 10's step read 3.09 LSB at ff, 100 C (band 14) where it had read
1.51 (band 15), and 1.82 against 1.37 at tt, 100 C. The same two codes (1023, 1024) on the ring deck
at ff, 100 C, band 14 gave a step of 123 ppm before the change and 250 ppm after it, and 122 ppm with
stage 0's pair tied to the rails as on the other stages (hand runs, 2 ps).

**Cause.** The ring deck took STOP and STOPB from the same kit tie cells as the code bits. The
virtual rails' swing couples through the 192-fin footer's gate into that tie-high net and so into
the switch gates of every fine bit that is on, which moved code 1023 by 130 ppm. The core decks are
not affected, since REL and RELB come from jw_pulse there.

**Fix.** The ring decks (tuning and blocks) give stage 0's gates tie cells of their own. The tuning
bench then read bit 10's step at 100 C as 1.78 LSB at ff (band 14, commit fd4155a), 1.31 LSB at ss
and 1.48 LSB at tt (commit 39375b1), against 1.51, 1.24 and 1.37 before the change, with the worst
DNL 0.78 LSB (ff, 100 C). The range figures in the table did not move in these reruns.

## Standby power and the wake

The blocks bench's standby-and-wake run, called by hand on commit 312f25d (outside signoff, one run
a corner, injection off, schematic), at codes near the new null, with the CI run of commit 6f0064f
for the old hold. The wake's frequency is given against its own third reference cycle, because these
runs had no null run beside them:

| Corner, codes | Standby / running (mW) | Share | First wake edge | VDDR standby / first 2 ns / running (V) | Cycles 1, 2 against cycle 3 (ppm) |
|---|---|---|---|---|---|
| tt, band 6, fine 730 | 0.079 / 0.743 | 10.6 % | -4.7 degrees | 0.6988 / 0.6839 / 0.6816 | +2550, +370 |
| ss, band 0, fine 230 | 0.069 / 0.499 | 13.8 % | +9.4 degrees | 0.6635 / 0.6501 / 0.6472 | +3630, +790 |
| ff, band 19, fine 620 | 0.114 / 1.114 | 10.2 % | -12.9 degrees | 0.7338 / 0.7175 / 0.7156 | +1540, +90 |
| old hold, tt, band 6, fine 948 | 1.013 / 0.767 | 132 % | +6.8 degrees | 0.6812 / 0.6808 / 0.6808 | +620, +4 |
| old hold, ss, band 0, fine 348 | 0.666 / 0.518 | 129 % | +18.6 degrees | 0.6465 / 0.6462 / 0.6462 | +610, +10 |
| old hold, ff, band 19, fine 1019 | 1.566 / 1.150 | 136 % | +0.5 degrees | 0.7153 / 0.7148 / 0.7148 | +630, +3 |

The held ring itself now draws 1.1 uA from VDDR at tt, 9.4 uA at ss (100 C) and 0.5 uA at ff (0 C)
(ring and banks alone on an ideal VDDR, held state, hand deck), with P0 at VDDR and N0 within 4 mV of
ground. What is left of the standby power is the blocks that the reference keeps running. At tt
(a copy of the wake deck with a supply source on each leaf, the last reference cycle before ARM)
jw_bias draws 107 uA (its reference branch about 60 uA, the replica's supply about 30 uA through
Rp), jw_pulse's gate chains 14 uA, and the divider 42 uA with its reset released but 0.06 uA with it
held. The logic holds the divider in reset in standby, so the run now does too and releases it on
the reference's falling edge after the wake. The run also starts VDDR and VDDP at their held level
now: started at the running level, Cdp was still charging through Rp in the measured cycle, which
read 0.085 mW at tt and 0.084 mW at ss. The target of 10 % of running power is therefore
missed at every corner by the bias branch and the replica, not by the hold. The next levers are a
smaller reference current in jw_bias (its noise must be checked with the jitter estimate) and a
replica that rests while ARM is low.

With no ring current VDDR rises to the header's open-circuit level in standby, 13 to 18 mV above
running, and VDDP follows it through Rp. After release Cdr recovers within about 100 ps, but Cdp's
charge returns through Rp over about 2 ns (2.9 ns at ss) and holds VDDR a few mV up, so the ring
starts 1500 to 3600 ppm fast in its first reference cycle, two and a half to six times the old
hold's step. A matched dummy current on VDDR would hold it but costs the running current in
standby, so the wake run measures the step and the relock model takes the frequency course from it.

The whole blocks bench at tt on commit 312f25d (`signoff sim`, 47.4 core minutes on a loaded
machine) ran through on the new design. The null moved to band 5, fine 1090 (band 6, fine 948
before), the phase response's slope is 0.913 (0.905), the response's kick 0.118 of its first harmonic (0.130), and the
wake's figures agree with the hand run: standby 0.079 mW against 0.743 mW running, first edge -4.5
degrees, +2650, +480 and +100 ppm against the null in the first three reference cycles. Relock
still reads 68 ns, because the response's unstable root with the wake's course lies inside the
span at -166.3 degrees (it was -168.4), so the relock row stays open for that reason and not for
the hold.

Runs: the tuning bench at ss, tt and ff (`signoff sim`, 7.4 to 10.4 core minutes a corner); hand-run
copies of the blocks bench's standby-and-wake run (3.5 to 5.7 CPU minutes each) and of the tuning
bench's free runs on the core and ring decks; schematic throughout.

## The whole sign-off run

`signoff run signoff/jewil.toml` on commit 09bf9ed (this design merged with the logic bench, the
cold starts and the flow) ran every bench at every corner. The loop locks at tt, ss and ff, with a
static phase error of 0.28, 0.99 and 0.10 ps, a worst spur of -52.5, -48.0 and -53.5 dBc and 0.76,
0.51 and 1.13 mW, and the cold starts lock at N = 12..16 at every corner. The standby figures at ss
and ff agree with the hand runs above (0.069/0.499 and 0.114/1.114 mW, first edge +9.3 and -12.5
degrees). Two rows moved the wrong way. The wake's larger first-cycle step brought the response's
unstable root into the span at ss too (relock 88 ns, it was 36), and the -4 LSB write of the loop
bench now crosses a fine carry at tt, so the model's frequency step misses there (design note on the
frequency step across a carry). Both are pending.
