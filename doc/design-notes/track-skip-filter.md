# jw_track: the skip-referenced filter

The filter runs two integral-only loops on the one sampler decision. While either loop is enabled,
a counter skips one window in K (inj_en low for that window); with both loops off every window
injects. Each falling edge takes the decision of the window that just ran, and its class comes from
two flops of skip history: unused if that window was skipped, class S if the window before it was
skipped, class I otherwise. Because K must be at least 3, no two skips are ever adjacent, so each
period holds one class S decision and K - 2 class I decisions (six at K = 8).

We move the trim on the skipped window's edge, by the sign of the class I sum since the previous
skip. The next window's class S decision and all class I decisions of the period then see one trim
code, so the trim step itself never separates the two classes. The offset loop starts with a binary
search after a load (cfg_ofs_acq steps, halving from 64), then moves one LSB a period. The bench top
lets the tracking loop join when the search ends.

| Code | Moved by | Sign |
|---|---|---|
| fine | class S decisions, decimated in the tracking gear | late: down |
| trim | the sum of a period's class I decisions | late: up |
| inj_en | the skip counter | low for one window in K |

The skip history runs on every edge, including the load edge, so a decision right after a load is
classed by the windows that really ran. A load only stops the next window from being skipped.

## Problems met while building it

Icarus reports "sorry: constant selects in always_* processes" when a carry bit is selected inside
always_comb. The co-simulation build treats any Icarus message as a failure, so the carry and sum
are split out with continuous assignments, as the first filter did.

Icarus accepts an elaboration $error in a generate block only with a single string argument. The
K < 3 check therefore prints a fixed message. Icarus, Verilator and Yosys (read_slang) all stop on
it.

The replay testbench first left every output at x. Its reset started low, so the asynchronous reset
never saw a falling edge. It now starts high and pulses low on the first stimulus word. The bench
top does not have this problem because the filter sees a clock falling edge while reset is held.

## Checks

tests/unit/test_track.py runs the RTL in Icarus and model/track.py on 12,000 windows of seeded
random decisions at K = 8 (3,000 at K = 5), with enables, gears, loads, presets and resets changed
along the way, and compares every output at every edge. The same file holds the known answers for
the skip pattern, the classes, the trim's period rule and search, and the refusal of K = 2.
With a fixed sampler offset and white noise of half a trim step, the trim that class S decisions
meet averages within a quarter step of the class I balance (twin only, 2,000 periods).
