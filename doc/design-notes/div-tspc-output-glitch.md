# jw_div: 0.3 V glitch on the prescaler's clock output and on OUT's flop

**What failed.** The first cut of `analog/jw_div.sp` (100 transistors, plain 9-transistor TSPC flops)
counted right at tt, 4 GHz, N = 12..16, but a transient of its internal nodes (tt, N = 13, 5 ns,
scratch folder, not kept, deck `dbg.sp`) showed the third-stage output of prescaler flop A (QAb, whose
inverse QA clocks the counter) dropping 314 mV below VDD at CLK edges where it should stay high, and
the same on the counter flop J0 (!Q0, whose inverse is OUT): 317 mV. Through the inverters this left
a 34 mV bump on QA and 38 mV on OUT at tt; at the other corners the race can only be worse, and both
nets are clocks (QA inside, OUT in the logic).

**Cause.** The known race of the 9-transistor TSPC flop: at the rising clock edge with D = 0, the
second-stage node Y is still precharged high, so the output's pull-down (clocked NMOS in series with
the Y-gated NMOS) conducts until Y has fallen. With equal fin counts in stages 2 and 3 the two
discharges run at the same speed.

**Fix.** A third NMOS in the output pull-down of flops A and J0, gated by !X (an inverter on the
first-stage node X). !X has settled before the edge, so the pull-down is off whenever D = 0; X can
only fall while the clock is high, which opens the path only after Y is already low. The stack fins
went to 3 (A) and 2 (J0) to keep the fall time. Six transistors more (106). Same deck after the fix:
QAb droop 38 mV, !Q0 29 mV, QA 3 mV, OUT 0.7 mV. The other flops keep the plain stage: their
outputs feed only logic that samples them a CLK period later (counter flops J1..J3, flop B).
