# Loop bench: the ring sat stopped until the first reference edge

**What was seen.** In the first runs of the loop bench (tt, schematic), the free-running runs showed a
first phase-0 period of 1233 ps: the ring stood still from t = 0 until about 1.1 ns, when the first
reference edge reached the pulse block. The null fine code taken from those runs was 3 to 7 LSB off,
and the first lock run started from a wake rather than from the intended 90 degree phase error.

**Cause.** The pulse block's hold latch (node RL in `jw_pulse`) has no defined state at the operating
point. With ARM tied high it is only cleared by the first d0 & !d1 window, so the operating point could
(and did) settle with RL high, REL high and the ring held by STOP.

**Fix.** The bench's `.ic` line sets RL low together with the ring's nodes, so every run starts with
the ring released and running from its initial state (checked in a 1.5 ns copy of the preset run:
phase-0 periods of 288, 249, 250, 250 ps from t = 0). The product's own start is a wake through ARM;
the bench starts released because the loop figures are defined from a running ring with a phase error.
