# ff check run: the first skip moves the phase a tenth of the model's

In the CI run of commit 5080847 the loop bench locked at tt and ss and missed at ff on one check of
the check run. The model's settling run at ff locked (fine 1020 against the null 1019, trim 85, 7 of
16 class S decisions late), and the check run started on transistors at fine 1024 with skips at its
windows 2 and 6. The first skip moved the phase 0.11 ps where the model gave 1.41 ps, and the
second, once fine had stepped to 1023, 0.95 ps against 1.12 ps. Both class S decisions moved fine
toward the settled code, and every cycle held 16 periods. So in its first windows the ring ran
close to the null's frequency, not 5 LSB slow.

Code 1024 is the fine bank's largest carry: bit 10 on and bits 0 to 9 off, so ten off bits' mid
nodes are held by their leakers. The decks start those mid nodes at their bank node's level, and
the leakers are weak, so a start that is not where the running ring leaves them would settle over
tens of ns, longer than the check run. The tuning bench finds the fine code monotonic with every
carry at least 0.95 LSB, which argues against the carry alone, since 1023 ran at the model's
frequency. Neither cause has been run apart yet. The runs to make are the check deck alone at ff
from 1024 and from 1023, with the off mid nodes' levels printed over the run, beside a free run at
1024 that settles for 8 ns first.
