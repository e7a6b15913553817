# jw_inj: STOP must hold both nodes of stage 0, from the DN pair

**What failed (1).** The first cut held the ring with one NMOS from stage 0's OUTP to UP (idle
low) and left OUTN to the keeper. Hand-run ngspice deck at tt (ring with 8 fF ideal node loads,
injection tied off, STOP high for 0.5 ns, transistor schematic): during STOP, OUTN sat at 0.19 V,
not high; after release the ring did not oscillate and drew 224 uA of static current.

**Cause.** With keepers at <= 25 % of the drivers the keeper cannot hold OUTN against stage 0's
driver. The held state then decays into the common-mode state (P = N at every stage, the
8-inverter loop consistent, every keeper losing to its drivers), which is a stable DC state of the
pseudo-differential ring: releasing STOP changes nothing. A releasable hold keeps the differential
state, which costs a fight at both of stage 0's outputs.

**Fix.** Two 32-fin STOP NMOS, one on each node, against stage 0's drivers (same size on both
nodes, equal loads on every stage). The held edge was turned over so that OUTP falls first on
release: OUTP is pulled up to VDD - Vt, OUTN down. Held at tt (wake deck: bias, refbuf, pulse
path, ring, band 5): P0 0.325 V, N0 0.152 V, ring supply 0.71 mA (0.74 mA running), so VDDR
stays within 4 mV of its running value through standby.

**What failed (2).** With the STOP devices' rails taken from the UP pair (UPB for the pull-up, UP
for the pull-down), a wake with EN high (ARM rising 0.4 ns before a REF edge) made P0's first fall
33.5 ps before the window's centre: the first UP half opens (UPB low, UP high) while REL is still
high, and the STOP devices then pull the held nodes the wrong way.

**Cause.** REL falls at d0 + 33 ps, inside the first UP half (d0 + 16 ps to d1 + 20 ps).

**Fix.** The STOP devices take their rails from the DN pair (DNB for OUTP, DN for OUTN), whose
first half opens only after REL has fallen; two inverters more in REL's driver. Same deck:
P0's first fall lands 0.9 ps after the window's centre (tt, band 5, fine 1400, EN high, 16-fin
injectors) and 3.6 ps after it with the final 32-fin injectors (band 6, fine 800; zero work is
4 ps before the centre, so the wake starts ~8 ps late); the first period is 241.5 ps, then 250.
With EN low P0 falls ~15 ps early (the held P0, 0.33 V, sits just above the taps' threshold).

Run: scratch scripts, not kept, r0.sp, wake.py (tt); transistor schematic.
