# Phase response: the phase-independent kick, and what moves it

The window pulls stage 0's pair with two halves of equal length on either side of d1: UP pulls P0 up
and N0 down, DN pulls P0 down and N0 up. For a weak injection that is purely differential, the
response of a pseudo-differential ring to such a window holds only odd harmonics, so it has no
constant and no second harmonic, and its unstable root sits exactly 180 degrees from the stable
one. The measured response holds both. Its constant is about 0.13 of the first harmonic at tt, and
its second harmonic about 0.3. The unstable root sits where the even part of the response (constant,
second and fourth harmonics) crosses zero at the stable point, so the constant alone does not
place it.

## How it was measured

Each run is the blocks bench's `phase_response` (30 windows in one transient, the table
interpolated onto 24 points by `prc_table`, beta from `prc_slopes`), run through `signoff sim` of a
private configuration that takes the blocks bench's cells and swaps in a hand copy of jw_inj or
jw_pulse. The runs start from fixed codes near each corner's null (tt band 6 fine 1098, ss band 0
fine 474, ff band 14 fine 1024) rather than from the bench's own null search, since the response is
fitted against the ring's own period around each window. The 24-point table is fitted by least
squares with a constant and four harmonics. The kick ratio is the constant over the first
harmonic's amplitude, the h2 ratio the second harmonic's amplitude over the first, and the roots are
those of the fitted curve. The table's own (linearly interpolated) unstable root is given beside them.
Every run is schematic.

## Runs

Commit 0b3d6fd unless a change is named. Roots are in UI after d1, the unstable root also in degrees
from the stable one (fit, then table).

| Corner | Change | Kick ratio | h2 ratio | Stable root | Unstable root | Unstable from stable | beta | Core min |
|---|---|---|---|---|---|---|---|---|
| tt | none | +0.132 | 0.295 | 0.063 | 0.592 | 190.5 / 189.3 | 0.903 | 8.4 |
| tt | no STOP devices in jw_inj | +0.127 | 0.308 | 0.065 | 0.581 | 185.7 / 185.6 | 0.907 | 17.5 |
| tt | jw_inj PMOS 39 fins | +0.114 | 0.283 | 0.063 | 0.569 | 182.4 / 182.0 | 0.913 | 8.4 |
| tt | PMOS 39 fins, DN end 13 ps later | +0.072 | 0.343 | 0.073 | 0.532 | 165.4 / 164.0 | 0.914 | 8.3 |
| tt | jw_inj 24 N and 29 P fins | +0.171 | 0.330 | 0.065 | 0.623 | 200.9 / 198.5 | 0.887 | 13.0 |
| tt | jw_inj 40 N and 49 P fins | +0.024 | 0.351 | 0.065 | 0.504 | 158.1 / 153.0 | 0.938 | 14.4 |
| ff | jw_inj PMOS 39 fins | +0.131 | 0.283 | 0.062 | 0.582 | 187.5 / 186.9 | 0.911 | 14.0 |
| ss | none | +0.101 | 0.321 | 0.088 | 0.583 | 178.1 / 176.1 | 0.900 | 9.3 |
| ss | jw_inj PMOS 39 fins | +0.077 | 0.331 | 0.088 | 0.558 | 169.2 / 165.3 | 0.912 | 7.2 |

The runs without the STOP devices and with 24-fin and 40-fin injectors were retried at 2 ps, the other tt and ss
runs ran at 3 ps and the ff run at 4/3 ps. The runs with the DN end
later and with 40-fin injectors (tt) and the ss run failed the bench's check of stage 3's crossing
near SCLK at one window (windows 22, 20 and 20), which the phase response does not use, so their waveforms were read again with
that check left out. The unchanged ff run was not made here. The design review's fit of the sign-off
tables of commit c91958b gives a kick of 0.144 at ff, and the relock note puts the ff unstable root
at -167.1 degrees on the tables of commit 03c10a1.

## What each suspect gives

**Unequal halves.** In the unchanged run UP is high for 37.2 ps and DN for 40.0 ps, UPB low for
35.6 ps and DNB for 36.2 ps. The injectors conduct while both of a half's rails are on, which is
-13.3 to +22.3 ps after d1 for the UP half and +19.9 to +56.1 ps for the DN half: 35.6 ps against
36.2 ps, with 2.4 ps in which both halves conduct. The halves agree to 2 %, which is too little for a
kick of 0.13, but the response is steep in them. Ending DN 13 ps later (the D2 and D2B inputs of
DN's NAND3 and DNB's NOR3 at 1 fin instead of 3) took the kick from 0.114 to 0.072 and moved the
unstable root by 18 degrees, far past 180.

**Unequal P and N drive.** At tt a 20 nm SLVT PMOS carries 0.82 of an NMOS's current a fin at
mid-swing (0.76 near the rail). In the UP half P0 is pulled up by a PMOS and N0 down by an NMOS, in
the DN half the other way round, so both halves push the pair's common mode down by the difference.
A PMOS of 39 fins (0.82 x 39 = 32) took the kick from 0.132 to 0.114 and the unstable root from 189.3
to 182.0 degrees (table). At ss the PMOS is weaker still (0.76 at mid-swing) and at ff stronger
(0.85).

**STOP devices.** Removing both took the kick from 0.132 to 0.127, within what the finer retry step
alone can move.

**Gate overlap of the rail drivers' edges.** Each injector's gate swings with its half, so the charge
through its overlap capacitance comes back at the half's other edge. It shifts the response with
phase but adds nothing on average, and it is the same in both halves.

**The window's edges on VDD.** The decks hold VDD ideal, so there is nothing to couple.

**Injection strength.** With the injectors at 24 N and 29 P fins (the 39-fin run's ratio, three
quarters of its size) the kick rose to 0.171 and the unstable root to 198.5 degrees (table), while
the first harmonic fell from 0.125 to 0.104 UI. The constant itself grew, from 0.0142 to 0.0177 UI a
window, so it does not scale with the injectors' drive. With 40 N and 49 P fins the kick fell to
0.024, below its limit, but the unstable root moved to 153.0 degrees (table) and the second harmonic
rose to 0.35.

## Cause

The ring is easier to advance than to hold back. A half that pulls a node against its driver shortly
before the node's own edge starts the edge early, and the next stage regenerates it. The same pull
shortly after the edge must hold the node against a driver that is fully on for the rest of the half,
and the stages behind it have already moved on. At a quarter cycle either side of lock the unchanged
table reads +0.112 UI (late: DN pulls P0 down 27 to 62 ps before its fall) against -0.02 to -0.05 UI
(early: UP pulls P0 up 28 to 62 ps after its fall). That asymmetry is the constant and most of the
second harmonic. The advancing side saturates at a modest drive while the holding side grows with
it, so stronger injectors shrink the kick (24/29 fins 0.171, 32/32 fins 0.132, 32/39 fins 0.114,
40/49 fins 0.024 at tt), and weaker ones make it worse. The P and N imbalance adds a common-mode
push of about 0.02, and the STOP devices about 0.005.

Every knob tried (P against N, the DN half's length and the injectors' size) moves the kick and the
unstable root together, by about 300 to 430 degrees per unit of kick ratio, so a kick below 0.026
reached that way puts the root 25 to 30 degrees short of 180 (153.0 degrees with
40-fin injectors). The 39-fin PMOS also moves the root the same way at every corner, which helps tt
and ff but takes ss, whose root already sat near 180 degrees, out of its window. None of these changes is kept in jw_inj or jw_pulse.

## Open

The kick ratio (below 0.026 at every corner) and the unstable root (within 3 degrees of 180) are not
met. Meeting both needs a change that moves the even part of the response at the stable point
without moving the constant the same way, for example a holding side made stronger than the
advancing side by more than the drive alone, and it must hold over the corners, where the
unchanged root already spreads from 176 degrees (ss, table) to about 193 degrees (ff).
