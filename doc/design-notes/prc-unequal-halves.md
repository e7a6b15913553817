# Phase response: unequal UP and DN injectors

The window pulls stage 0's pair with the UP half (d0 to d1) and then the DN half (d1 to d2), through
jw_inj's four 32-fin injectors. By the mirror symmetry of the pseudo-differential ring, a window at
phi + 1/2 acts like a window at phi with its halves swapped (DN first, then UP). For a weak injection
that is simply the negative window, so the response holds odd harmonics only. The even part of the
measured response (the constant and the second harmonic) is therefore the difference between what
"UP then DN" and "DN then UP" do to the ring at the same phase, beyond first order, plus the
common-mode push of unequal P and N drive. The unstable root sits 180 degrees from the stable one
only where that even part is zero at the stable point, so the constant and the second harmonic at
the stable point must both go to zero.

The earlier note on the phase-independent kick found that every knob it tried (P against N, the DN
half's length, both halves' size) moves the kick ratio and the unstable root together, by 300 to 430
degrees per unit of kick ratio, so a kick below 0.026 puts the root 25 to 30 degrees short of 180. At
tt the targets need the kick to fall by about 0.11 while the root falls by only 8 to 13 degrees, about
100 degrees per unit. Here we sized the UP half's and the DN half's injectors apart, to look for a knob
with another ratio.

## How it was measured

As in the earlier note: the blocks bench's `phase_response` (30 windows in one transient, the table
interpolated onto 24 points by `prc_table`, beta from `prc_slopes`), run through `signoff sim` of a
private configuration that takes the blocks bench's cells with a hand copy of jw_inj swapped in. The
runs start from fixed codes near each corner's null (tt band 6 fine 1098). The 24-point table is
fitted by `harmonic_fit` (a constant and four harmonics). The windows' own check of stage 3's crossing
near SCLK was left out, since the response does not use it. The larger injectors load every ring node
more, so at the same codes the ring runs a little slower than at its null; the response is measured
against the ring's own period around each window. Every run is schematic, on commit 02142f0 with
only jw_inj changed, at 3 ps unless noted.

## Runs

"UP" is the fin count of Npu and Nnu (P and N equal), "DN" that of Nnd and Npd. The unstable root is
given in degrees from the stable one, from the fit and then from the table (linear between windows).

| Corner | UP | DN | Kick ratio | h2 ratio | Stable root (UI) | Unstable from stable | beta | Core min |
|---|---|---|---|---|---|---|---|---|
| tt | 32 | 32 | +0.132 | 0.295 | 0.063 | 190.5 / 189.3 | 0.903 | 8.4 |
| tt | 40 | 32 | +0.130 | 0.270 | 0.065 | 202.4 / 199.1 | 0.914 | 7.9 |
| tt | 32 | 40 | +0.067 | 0.393 | 0.062 | 162.4 / 158.7 | 0.912 | 8.2 |
| tt | 52 | 46 | -0.013 | 0.387 | 0.063 | 152.2 / 148.2 | 0.948 | 7.1 |
| tt | 60 | 46 | +0.019 | 0.276 | 0.068 | 159.6 / 154.1 | 0.944 | 15.2 |
| tt | 68 | 44 | +0.040 | 0.219 | 0.070 | 163.7 / 162.4 | 0.942 | 10.4 |

The 32/32 row is the unchanged run of the earlier note (commit 0b3d6fd). The 60/46 and 68/44 runs stopped with
"timestep too small" and ran again at 2 ps.

## What the halves do

Near equal size the two halves are different knobs. Eight more fins on the UP half alone leave the
kick where it was (0.132 to 0.130) and move the unstable root 12 degrees later. Eight more on the DN
half alone take the kick from 0.132 to 0.067 and the root 28 degrees earlier, the same ratio as the
earlier knobs (430 degrees per unit). So at 32/32 the UP half moves the root alone, and a linear
combination of the two (about 57 UP and 46 DN fins) would meet both targets at tt.

It does not hold at that size. With the DN half at 46 fins the kick is gone (52/46, -0.013), but the
root sits at 152 degrees, 19 degrees short of the linear estimate, and the second harmonic has grown
to 0.39 of the first. Eight more UP fins there (60/46) buy only 7 degrees of root and cost 0.032 of
kick, about 230 degrees per unit, so the UP half has turned into one more knob of the known kind. A
larger step the same way (68/44) gives a kick of 0.040 with the root still at 164 degrees. The tables
show why: with a strong DN half the response turns negative from 0.5 UI on and stays there to about
0.85 UI (52/46: -0.02 to -0.08 UI), where with the UP half the stronger one (40/32) it stays within
-0.04 to +0.05 UI. The even part that the DN half removes from the constant comes back as second
harmonic at the stable point.

## Result

No size pair of the UP and DN injectors meets the kick ratio (below 0.026) and the unstable root
(within 3 degrees of 180) together at tt. The nearest run, 60/46, has a kick of 0.019 and its root 20
degrees short. No change is kept in jw_inj, and ss and ff were not run. The UP half's size is worth
keeping in mind as a root-only trim near equal size (12 degrees for 8 fins at tt, kick unchanged),
for example to centre the root once a change of another kind has taken the kick out without moving
the second harmonic.

Knobs not run here: a different split of the window about d1 (the UP half ending later), a second,
later and weaker holding pulse, and a common-mode-neutral injector arrangement.
