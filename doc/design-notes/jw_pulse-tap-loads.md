# jw_pulse: the replica's tap loads and the window's halves

The window's edges are the replica's taps: UP opens at D0's rise and closes at D1B's fall, UPB
opens at D0B's fall and closes at D1's rise, and DN and DNB do the same one stage later. Any tap
that switches late or early against the others moves one end of a half, and the two halves of the
window then differ in length, which the phase response sees as a kick and a shifted unstable root
(design note on unequal UP and DN injectors).

## What was there

D0 drove 28 gate fins, D1 and D0B 24 and the others 26, because REL's 2-fin stack hangs on D0 and
D1B alone and the SCLK path on D0B was lighter than a NOR3 input. At 0.24 ps a fin that would put
UP's opening edge about 1 ps after DN's. The present jw_pulse gives every tap two 12-fin gate inputs
(or 7 + 7 gate-only dummies for one) and 2 NMOS fins, with a 2-fin dummy in place of REL's stack on
D0B, D1, D2 and D2B.

## What the taps do

We measured each tap's edge after its own pair's crossing on the trim runs' deck (jw_pulse alone,
REF's rising edge, trim code 128, the codes of the SCLK trim note's runs), with the jw_pulse of
commit 97d0fac (previous) and of commit f05f820 (present). The two replica stages are equal to
0.15 ps (31.47 and 31.62 ps at tt), so the halves differ by the taps alone.

| Corner | jw_pulse | D0 | D1 | D2 | D0B | D1B | D2B | DN - UP | DNB - UPB |
|---|---|---|---|---|---|---|---|---|---|
| tt | previous | 9.94 | 9.56 | 10.75 | 10.08 | 10.80 | 11.96 | +1.68 | +0.62 |
| tt | present | 9.94 | 9.89 | 11.08 | 10.74 | 10.80 | 12.48 | +1.87 | +1.28 |
| tt | D2, D2B dummies 4 + 4 | 9.94 | 9.89 | 9.74 | 10.74 | 10.80 | 11.13 | +0.52 | -0.06 |
| ss | previous | 11.56 | 10.64 | 12.02 | 12.23 | 12.81 | 14.11 | +2.40 | +0.98 |
| ss | present | 11.56 | 11.03 | 12.42 | 12.95 | 12.81 | 14.68 | +2.58 | +1.72 |
| ff | previous | 8.83 | 8.87 | 9.85 | 8.74 | 9.30 | 10.50 | +1.31 | +0.57 |
| ff | present | 8.83 | 9.19 | 10.15 | 9.38 | 9.30 | 11.01 | +1.50 | +1.19 |

Tap delays are in ps after the pair's crossing, and the last two columns are the halves' lengths
(ps, NAND3 and NOR3 side). The rising taps (D0, D1, D2) and the falling ones (D0B, D1B, D2B) are
compared among themselves, since a falling tap is about 1 ps slower at every corner.

The present loads bring D0 level with D1 (0.05 ps at tt, where it was 0.38 ps late) and D0B with
D1B, so both halves now open on time. D2 and D2B, however, switch 1.2 and 1.7 ps after D1 and D1B
(tt), 0.3-0.5 ps later than before, so the DN half is 1.9 ps (NAND3 side) and 1.3 ps (NOR3 side)
longer than the UP half. The 7 + 7 dummies match the input they stand for on D0 (a NOR3's middle
input), but they weigh more than a NAND3's top input on D2 and a NOR3's top input on D2B. With
4 + 4 dummies on D2 and D2B the halves agree within 0.5 ps at tt.

## What the response does

The phase response at tt was measured with each set of loads at the same codes, and its 24-point
table fitted by `harmonic_fit` (a constant and four harmonics). The unstable root is given in
degrees from the stable one.

| jw_pulse at tt | DN - UP (ps) | Kick ratio | h2 ratio | Stable root (deg) | Unstable from stable (deg) | beta | delta at code 128 (ps) |
|---|---|---|---|---|---|---|---|
| previous | +1.68 | 0.135 | 0.306 | 22.6 | 192.7 | 0.904 | +3.71 |
| present | +1.87 | 0.130 | 0.310 | 22.7 | 189.3 | 0.905 | +0.13 |
| D2, D2B dummies 4 + 4 | +0.52 | 0.140 | 0.355 | 22.9 | 194.8 | 0.897 | +0.11 |

The present loads take the kick from 0.135 to 0.130 and bring the unstable root 3.4 degrees nearer
180, with beta unchanged. The previous jw_pulse at these codes gives the CI run's figures again.
Its offset differs almost entirely by the lighter SCLK path (design note on the SCLK trim).

Making the halves equal costs 0.010 of kick and moves the unstable root 5.5 degrees further past
180, both the wrong way for the relock, and leaves the first form's offset where it was (0.02 ps).
This agrees with the earlier note, where a stronger DN half lowered the kick and brought the root
earlier. We therefore keep the present loads, and the DN half's extra 1.3-1.9 ps (tt), 1.7-2.6 ps
(ss) and 1.2-1.5 ps (ff) is a stated imbalance. It is far too small to be the knob that meets the
kick target (below 0.026), which stays open under the relock row.

Runs: hand runs of the blocks bench's `phase_response` and fit at tt (band 6, fine 948, 3 ps,
schematic), with the present jw_pulse (commit f05f820), with its D2 and D2B dummies at 4 + 4, and
with the previous jw_pulse (commit 97d0fac). The tap figures come from one run of the trim runs'
deck a corner. The CI run of commit 5080847 gave a kick of 0.135, beta 0.904 and an offset of
+3.71 ps at tt on the previous jw_pulse.
