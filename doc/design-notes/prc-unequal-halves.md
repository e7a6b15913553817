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

## Third attempt: the window's split and common-mode-neutral injectors

Here we tried two changes of another kind than the injectors' sizes: a later end of the UP half (the
split about d1 moves, so the window's centre moves later and the halves overlap), and
common-mode-neutral injectors (each rail pair drives its node through a transmission gate, so a
half's pull-up and pull-down on the two nodes match through the whole swing). Both were also run
together with the stronger injectors of the earlier runs.

The runs use the same private configuration as above, on commit 748c895 with only the hand copies
named in the table swapped in, at tt band 6 fine 1098 and 3 ps unless noted. The halves' conduction
times were read from the same runs' waveforms (the injectors conduct while both of a half's rails
are past mid-swing, median over the windows). In the unchanged cell UP conducts from -13.5 to
+22.1 ps after d1 and DN from +19.6 to +56.2 ps, the same as in the earlier note.

UP's end is moved by the D1B input of UP's NAND3 (Nuap2) and the D1 input of UPB's NOR3 (Nvan2),
both 3 fins in the cell. At 2 fins UP ends 4.5 ps later, at 1 fin 12.5 ps later. DN is not moved.

| Run | jw_inj | UP end | Kick ratio | h2 ratio | h1 (UI) | Stable root (UI) | Unstable from stable | beta | Core min |
|---|---|---|---|---|---|---|---|---|---|
| R1 | gates: P 24, N 20, followers N 20, P 24 | d1 + 22.1 ps | +0.125 | 0.368 | 0.108 | 0.062 | 187.3 / 187.6 | 0.885 | 7.4 |
| R2 | 32/32 | d1 + 34.8 ps | +0.146 | 0.401 | 0.119 | 0.096 | 233.1 / 219.9 | 0.891 | 7.1 |
| C2 | 52/46 | d1 + 26.6 ps | +0.028 | 0.287 | 0.141 | 0.073 | 161.1 / 157.3 | 0.948 | 6.8 |
| C1 | 52/46 | d1 + 34.6 ps | +0.107 | 0.306 | 0.149 | 0.107 | 224.4 / 227.6 | 0.929 | 9.5 |
| D2 | gates: P 39, N 32, followers N 32, P 39 | d1 + 22.4 ps | -0.018 | 0.418 | 0.130 | 0.059 | 149.7 / 146.0 | 0.935 | 10.6 |
| D3 | as D2 | d1 + 25.9 ps | +0.005 | 0.359 | 0.135 | 0.065 | 154.6 / 150.4 | 0.938 | 7.6 |
| E1 | as D2 | d1 + 24.7 ps | -0.007 | 0.390 | 0.134 | 0.062 | 151.7 / 147.2 | 0.941 | 7.4 |

"gates" means the transmission-gate cell: the four injectors of the cell plus a follower beside each
(an NMOS from the UP rail to OUTP gated by UP, a PMOS from OUTN to the UPB rail gated by UPB, and the
same for the DN half), so a node is pulled up by a PMOS and an NMOS and pulled down by an NMOS and a
PMOS. The unstable root is given in degrees from the stable one, from the fit and then from the table.
C1 stopped with "timestep too small" and ran again at 2 ps, D2 likewise. In E1, Nuap2 and Nvan2 are 3 fins at 2x L. A run of D2's cell with UP
ending 12.5 ps later (1-fin inputs) was stopped unfinished after 10 minutes, for lack of time.

### What the changes do

The common-mode-neutral cell is a knob of the known kind. R1 drives less than the cell (h1 0.108 UI
against 0.125) and, against the earlier run at a similar drive (24 N and 29 P fins, h1 0.104, kick
0.171, root 200.9 degrees), takes 0.046 off the kick and 14 degrees off the root, about 300 degrees
per unit. At the larger size (D2) the kick is gone (-0.018) and the root sits at 150 degrees, where the
40 N and 49 P fin run put it at 158 degrees for a kick of 0.024. The second harmonic grows to 0.42.

A later end of the UP half is a root-only knob at equal size, like the UP half's size but stronger.
With the cell's 32-fin injectors (R2) a 12.7 ps later end moves the root 43 degrees later (fit, 31 from
the table) for 0.014 of kick. It also moves the stable root 0.034 UI later, which the sampler's balance
would have to follow. Once the injectors are strong enough to take the kick out, it is one more knob of
the known kind. At 52/46, 4.5 ps later costs 0.041 of kick for 9 degrees (C2), and 12.5 ps costs 0.120
for 72 degrees (C1). With the transmission gates, 2.3 ps costs 0.011 for 2 degrees (E1) and 3.5 ps costs 0.023 for 5
degrees (D3). Between C2
and C1 the ratio rises to about 800 degrees a unit, but interpolating there puts the root at 180
degrees with a kick of about 0.05, twice its limit.

With the halves overlapping by 15 ps, the UP and DN injectors of OUTP (and of OUTN) conduct between
their rails at once for that time every reference cycle. Since the same cell sits on every stage, the injectors'
drains load every ring node: 96 fins in the cell, 130 at 52/46, 120 with R1's gates and 174 with D2's.

### Result of the third attempt

No run meets the kick ratio (below 0.026) and the unstable root (within 3 degrees of 180) together at
tt. The nearest are D3 (kick 0.005, root 155 degrees) and C2 (kick 0.028, root 161 degrees). No change
is kept in jw_inj or jw_pulse, and ss and ff were not run. Across the three attempts every knob that
takes the kick below its limit leaves the root 20 to 35 degrees short of 180 at tt, and the knobs that
move the root alone (the UP half's size and end) do so only while the kick is large. The second,
later holding pulse was not run, because it needs a new rail pair from jw_pulse to jw_inj and so new
ports on both cells and on the core.
