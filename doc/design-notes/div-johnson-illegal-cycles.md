# jw_div: the counter could sit in an illegal cycle and divide by 4, 5 or 6 for good

**What failed.** A cycle-level model of the divider's logic (prescaler 2/3 and the four-flop Johnson
counter, exactly as in `analog/jw_div.sp`; script `selfcorr.py` in a scratch folder, not kept),
started from each of the 64 prescaler and counter states in turn, showed that for N = 12, 13 and 16
sixteen or more start states never reach period N: N = 12 settles at period 4, N = 13 at 5, N = 16 at
4 or 6. Reset starts the counter in a legal state, so the transistor runs from reset counted right;
but any state upset (a runt on QA from an RSTB edge that meets a CLK edge, a supply step, a particle)
would have left the divider at the wrong ratio until the next reset, and the loop would then
calibrate the ring to the wrong frequency.

**Cause.** A Johnson counter keeps the illegal states in cycles of their own: the three-flop ring
(M = 6) has 010 <-> 101, the four-flop ring (M = 8) has an 8-state illegal cycle, and only the
NOR feedback (M = 7) drains every illegal state.

**Fix.** One more product term in the feedback gate: d0 = !(Q2 & !N4 | Q3 & (N4 | N1) | !Q0 & (Q1 | Q2)).
In a legal cycle !Q0 & (Q1 | Q2) is only true where the feedback is already 0, so the counted sequence
and the OUT waveform are unchanged; an exhaustive search over one- and two-literal extra terms
(`search2.py`, `search3.py`) found no smaller term that corrects all five ratios. After the fix the same
model settles to period N from all 64 states at every N, and the reset sequence is the same as
before. Six transistors more (112); the pull-up of the gate is up to five PMOS deep, so its devices
have 2 fins (the gate has a full counter period, two CLK periods or more).
