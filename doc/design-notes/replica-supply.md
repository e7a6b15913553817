# jw_bias: the replica's decoupling was too small and kicked VDDR

**What failed.** With VDDP fed from VDDR through 100 ohm and 200 fF, the replica's rising nodes
came 6-10 ps late (its P/N pairs crossed 3-7 ps apart against 1.45 ps on the ring), so
d2 - d1 ran 34.4 ps against T/8 = 30.4 ps; VDDP sagged from 0.631 to 0.568 V at each REF edge
and VDDR rippled 24 mV (hand-run deck at tt, band 5, injection off).

**Cause.** Three replica nodes rise on each REF edge and draw ~54 fC, 0.3 of the charge of a whole
ring cycle. On 200 fF that is a 0.27 V step; through 100 ohm it reached VDDR at once, taking the
charge out of the ring's current (the header is a current source), which moves the ring's phase.

**Fix.** Cdp = 200 pF and Rp = 100 ohm (Rp*Cdp = 20 ns): VDDP moves 0.3 mV at an edge, its DC
drop is 2 mV (~20 uA), and VDDR's ripple fell to 0.3 mV; Cdr = 2 pF. The replica's pairs then
cross 0.8-1.8 ps apart. Power-up settling is now ~0.2 us (the header charges Cdp); decks that start
in place set VDDR and VDDP by .ic.

Run: scratch scripts, not kept, p2.py (tt, band 5); transistor schematic.
