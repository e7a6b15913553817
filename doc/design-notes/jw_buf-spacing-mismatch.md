# jw_buf: rising-edge delay spread above the 0.4 ps a buffer path (open)

**What fails.** The budget gives each phase buffer 0.4 ps (one sigma) of the phase spacing. In a
hand-run ngspice deck (IN from two kit inverters on VDDR = VDD - 0.1 V at 4 GHz, loaded to about
28 ps (tt) and 30 ps (ss) 20-80 % rise; four INVx1 on OUT), 10 mV on one transistor at a time
gives a root-sum-square spread of the IN-to-OUT rising delay of 0.65 ps at tt and 0.78 ps at ss;
a 16-seed run at ss (10 mV sigma on every transistor, first cut) gave 0.82 ps. The duty-cycle
spread is small: 0.42 % (tt), 0.48 % (ss).

**Cause.** The first stage's NMOS sets the rising edge: a threshold offset shifts its whole current
in time by about the offset over the slope of IN (0.34 V over 30 ps at ss, ~11 mV/ps). The offset
is one value a transistor whatever its size, so wider or longer devices do not help: a 5-fin first
stage gave 0.76 ps against 0.77 ps (first cut, ss), and the rest of the buffer adds under 0.25 ps.

**Status.** Not fixed. The spread scales with IN's edge: 18 ps (20-80 %) at ss gave 0.55 ps, and
the budget needs about 13 ps. Ways out, none taken yet: faster ring edges at the tapped nodes;
a buffer that senses both nodes of a stage (a port change); or a wider budget for the buffers,
with less for the ring.
