# jw_pulse: the SCLK trim

SCLK comes from D0B through a light copy of DNB's inverter chain and a jw_tap. The node between the
chain's 20-fin inverter and its 16-fin driver (SXB, which only SCLK's path drives) carries a bank of
switched PMOS gate loads set by T0..T7. A higher code clocks the sampler later, by about 0.07 ps a
code. The code is meant to come from the offset loop in the logic, which settles it where the
sampler's balance meets the injection's zero-work point. Every bench with static codes runs at
mid-code 128 (`Deck.trim`), and decks whose codes come from the logic take the nodes t0..t7.

## How the bank works

Each load is a PMOS at 4x L whose gate is SXB and whose source and drain sit on a line of its own.
With the line at VDD (bit on) the channel inverts as SXB rises from ground, which is SCLK's rising
edge, and the load counts in full. With the line at VSS (bit off) the device stays off and only its
overlap and fringe load SXB. T0..T4 drive five binary loads of 1 to 16 fins. T5..T7 are decoded to
a thermometer of seven 32-fin segments (NOR3, NOR2, AOI21, T7 itself, OAI21, NAND2 and NAND3, each
followed by the line's inverter), so that no carry trades one large device for many small ones.
Every line's driver has one fin for two load fins (one fin on bit 0 and bit 1), so that an on line
moves by about the same share of its swing while SXB switches, and every bit weighs what its fins
say.

The loads are MOS gates without cscale, so the step follows the chain's own gate delays over the
corners. At tt one fin at 4x L is worth about 0.07 ps on SXB, which gives the 0.2 ps step limit a
factor of about 2.5 at every corner.

## The fixed path

The needed code must keep 3 ps from either end of the range at every corner, and mismatch will move
it by an amount the mismatch bench has yet to give, so we aim it at mid-code. SCLK's path is DNB's
chain made lighter in three places:

- an inverter (9 + 3 fins) in the NOR3's place, so SX rises through one PMOS instead of a stack of
  three; D0B still sees 12 fins, as D1B does at DNB's NOR3,
- an 8-fin second inverter instead of 6 fins, since SX has no stack's drive behind it,
- a 16-fin driver for SY in place of the 64-fin one and its jw_inj load, which takes 96 gate fins
  off SXB.

Code 0 now comes 3.3 ps (tt), 4.3 ps (ss) and 2.8 ps (ff) sooner after d0 than with the previous
path, a full copy of DNB's chain whose two always-on stack devices were widened to 72 fins. Both
columns are SCLK's rise after d0 on the trim runs' deck at the codes of the table below, the
previous path from the jw_pulse of commit 97d0fac:

| Corner | Previous path, code 0 (ps) | Code 0 (ps) | Code 255 (ps) |
|---|---|---|---|
| tt | 20.36 | 17.04 | 34.49 |
| ss | 26.68 | 22.33 | 41.45 |
| ff | 16.71 | 13.92 | 31.53 |

At code 128 the new path is 3.5 (tt), 4.5 (ss) and 3.0 ps (ff) sooner. The first form's offset moved
by as much, within 0.1 ps, from the CI run of commit 5080847 (+3.71, +4.15 and +3.21 ps) to the
figures below, so the tap loads changed in the same commit hardly move the zero-work point against
d0.

## Measured figures

The figures below are hand runs of the blocks bench's own functions on commit f05f820 (schematic),
run one after another in a scratch folder with signoff's tt header and netlist, and the ss and ff
headers written alike (model file, supply, temperature and scales of the corner). At each corner a
free run at the null's code (`free_run`, 12.5 ns) gave the supplies, then `trim_runs` (the 16 carry
codes), `sampler_offset` (both priors), `phase_response` (30 windows) and the bench's own fit
(`_detector`, `trim.figures`). The codes are band 6, fine 948 (tt, 4.0003 GHz free), band 0, fine
348 (ss, 3.9999 GHz) and band 19, fine 1019 (ff, 4.0000 GHz), the nulls of the latest loop benches.

| Figure | tt | ss | ff |
|---|---|---|---|
| trim_range_ps | 17.45 | 19.12 | 17.61 |
| trim_step_ps (127-128) | 0.077 | 0.086 | 0.078 |
| trim_monotonic | 1 | 1 | 1 |
| detector_delta_ps (at code 128) | +0.13 | -0.48 | +0.17 |
| trim_needed_code | 126.2 | 134.3 | 125.7 |
| needed delay above code 0 (ps) | 8.38 | 9.84 | 8.34 |
| needed delay below code 255 (ps) | 9.07 | 9.28 | 9.27 |
| trim_margin_ps (at least 3) | 8.38 | 9.28 | 8.34 |
| sampler_own_offset_ps | -1.03 | -1.01 | -1.10 |
| wall time, trim runs and phase response, one run at a time (min) | 13.6 | 12.6 | 17.2 |

The needed code now sits within 7 codes of mid-code at every corner, and the 3 ps rule leaves 5.3 to
6.3 ps at either end for mismatch and the crossings.

## What failed first

The first bank put NMOS loads at 1x L on SXA, the copy's 6-fin node. Its range was 15.7 ps at tt and
16.1 ps at ff, but it added 10.4 ps at code 0 (tt). At 1x L the off load is about a third of the on
load (0.023 against 0.067 fF a fin, from the gate_cap bench), so the base delay was two thirds of
the range, and no part of the copy is that slow to give back.

The PMOS bank at 4x L on SXB added 2.8 ps at code 0 (tt). We first gave back only that much, by
widening the copy's two always-on NOR3 stack devices to 72 fins, which kept code 0 within 0.1-0.4 ps
of the copy without a trim. The blocks bench of the CI run of commit 5080847 then placed the needed
code at 74.8 (tt), 73.4 (ss) and 82.7 (ff), only 5.0, 5.4 and 5.5 ps above code 0, while 12 to 14 ps
at the top went unused. The cause was the copy's own offset: the copy's sampler balance sat 5 ps
early of the zero-work point (design note on SCLK as a copy of the window's boundary), and the fixed
path had been set to the copy rather than to the middle of the range. The fix is the lighter path
above. A wider SXB driver (24 and 28 fins) had taken only 0.1-0.2 ps off, since SXA slowed by as
much.
