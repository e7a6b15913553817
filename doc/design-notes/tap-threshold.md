# jw_tap: threshold at VDDR/2, so that a pair's two taps switch together

**What failed.** In the pulse path the taps of the replica nodes that rise on a REF edge (D0B,
D1B, D2B) switched 8-14 ps after the taps of the nodes that fall (D0, D1, D2); UPB fell 10 ps
after UP rose and rose 11 ps before it fell, so jw_inj's UP devices conducted the wrong way at
both ends of every window (hand-run deck at tt: bias, refbuf, pulse path, ring, band 5).

**Cause.** A 2:2-fin SLVT tap on VDD switches at 0.33 V; the ring nodes swing to VDDR (0.61-0.63
V), so a rising node crosses the threshold late and a falling one early.

**Fix.** 3 NMOS : 2 PMOS fins: the threshold is 0.311 V at tt, 0.295 V at ss, 0.325 V at ff (DC
sweep), VDDR/2 at each corner. Same deck: D0/D0B 36.4/35.9 ps, D1/D1B 63.9/64.4 ps, D2/D2B
95.0/95.6 ps after REF; UP/UPB skew 0.9 and 1.8 ps, DN/DNB 0.5 and 0.1 ps.

Run: scratch scripts, not kept, tapdc.sp, p1.py, p2.py, p3.py; transistor schematic.

Superseded when the header raised VDDR: the taps are now centred on the crossing of a stage's
two nodes, not on VDDR/2 (design note "Taps and phase buffers: switch at the stage's crossing").
