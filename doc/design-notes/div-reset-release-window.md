# jw_div: an RSTB edge 13 ps before a CLK edge cut the first OUT period by two CLK periods

**What failed.** With the reset taken straight from RSTB through an inverter (112-transistor version
of `analog/jw_div.sp`), a sweep of the RSTB release against the CLK rising edge (tt, 4 GHz, N = 12,
RSTB and CLK through kit inverters; decks `window.sp` and `window_fine.sp` in the run folder
a scratch folder, not kept, 5 ps and then 1 ps steps) gave the first OUT rise 27 ps after the next CLK edge for
RSTB 20 ps or more before it, and after the edge that follows for RSTB 12 ps or less before it. In
between the first OUT rise came late (32 ps at -14 ps), and at -13 ps it came 74 ps after the edge
and the first OUT period was 9.8 CLK periods instead of 12. Later periods were right.

**Cause.** The reset held each flop's second-stage node Y low. Released late in the CLK-low phase,
the Y of prescaler flop A was only partly precharged at the CLK edge, so QA came out as a runt: it
clocked counter flop J0 (Q0 went to 1) but left A itself in its old state, and the counter ran one
state ahead of the prescaler for the first cycle: N - 2 periods, then N.

**Fix.** The reset now comes from a TSPC flop R clocked by CLK (D = RSTB, output RST = !RSTB), which
RSTB low sets at once through one PMOS (static, with CLK running or standing) and which clears RST
only just after a CLK rising edge. The flops are therefore always released inside a CLK-high phase
and precharge through a whole CLK-low phase before they first evaluate; the aperture moves to R,
whose late or partial output only delays that release within the high phase. The first OUT rise
now follows the second CLK rising edge after RSTB. The same sweeps after the fix (`window.sp`,
`window_r.sp`, `window_rr.sp`; 5 ps, 0.5 ps and 0.05 ps steps) took the release at that edge for
RSTB up to 3.7 ps after it (on the pins) and at the next one from 3.84 ps; inside the 0.1 ps between,
the first OUT rise came up to 3 ps late and the first period was 11.988 CLK periods. No sweep point
gave a wrong count. Nine transistors more (121; R replaces the reset inverter).
