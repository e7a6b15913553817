# jw_pulse: the SCLK trim

SCLK still comes from D0B through the copy of DNB's gate chain and a jw_tap, but the node between
the copy's 20-fin inverter and its 64-fin driver (SXB, which only SCLK's path drives) now carries a
bank of switched PMOS gate loads set by T0..T7. A higher code clocks the sampler later, by about
0.07 ps a code. The code is meant to come from the offset loop in the logic, which the RTL
does not have yet; every bench with static codes runs at mid-code 128 (`Deck.trim`), and decks
whose codes come from the logic take the nodes t0..t7.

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

## Base delay and the fixed path

The bank adds delay even at code 0, and the copy's fixed path was shortened by that much. The two
PMOS devices of the copy's NOR3 stack whose gates sit at VSS (always on, in the places of DNB's D2
and ENB inputs) are 72 fins instead of 9, which speeds SX's rise. Code 0 then comes within
0.1-0.4 ps of the copy as it was (the previous jw_pulse on the trim bench's deck, hand runs, schematic):

| Corner | SCLK after d0, copy without the trim (ps) | Code 0 (ps) | Code 255 (ps) |
|---|---|---|---|
| tt | 20.16 | 20.48 | 38.04 |
| ss | 26.67 | 27.03 | 46.26 |
| ff | 16.81 | 16.92 | 34.64 |

## Measured figures

These come from the trim bench's deck (`benches/trim.py`: jw_pulse alone on transistors, the
schematic, VDDP held at the corner's settled level, REF through two kit inverters, SCLK into a
jw_sampler), run by hand on commit e439e0f's devices with each corner's model file, supply,
temperature and scales as signoff's header sets them, at band 8 (tt), 2 (ss) and 14 (ff), fine
1024. They cover the 16 carry codes and both sides of the segments' carries (95/96, 159/160,
191/192, 223/224), 24 codes a corner and about 4.7 core minutes each on a loaded machine. The bench
itself measures the 16 carry codes only.

| Corner | Range (ps) | Largest step (ps, codes) | Monotonic | Mean step (ps) |
|---|---|---|---|---|
| tt | 17.56 | 0.073 (95-96) | yes | 0.069 |
| ss | 19.23 | 0.084 (127-128) | yes | 0.075 |
| ff | 17.72 | 0.077 (127-128) | yes | 0.069 |

The trim bench as it stands (one reference edge a code, the 16 carry codes, commit 5012ab9) gave
19.22 ps, 0.085 ps (127-128) and monotonic at ss in 1.4 core minutes, and 17.72 ps, 0.078 ps
(127-128) and monotonic at ff in 1.2 core minutes (hand runs, same settings).

The needed code is the one that moves SCLK by -delta from code 128, where delta is the first form's
offset (`detector_delta_ps`, the sampler's balance minus the zero-work point) measured in the
phase-response run at code 128. With the offsets of the sign-off run of commit 03c10a1 (-5.08,
-5.73 and -5.65 ps, measured with SCLK where code 0 now puts it), the needed code comes to about
72 (tt), 73 (ss) and 83 (ff), 4.8, 5.4 and 5.5 ps above code 0 and 12.8, 13.9 and 12.2 ps below code
255. The lower end sets the margin, and the 3 ps required leaves 1.8-2.5 ps for mismatch on that
side. These ss and ff margins are estimates from the pulse block and the earlier offsets.

The blocks bench at tt (`signoff sim signoff/jewil.toml blocks --corner tt` on commit 82382cd,
schematic, band 6, fine null 1098) measured the trim and the first form's offset together:

| Figure | tt |
|---|---|
| detector_delta_ps (at code 128) | +3.65 |
| trim_range_ps | 17.56 |
| trim_step_ps (127-128) | 0.076 |
| trim_monotonic | 1 |
| trim_needed_code | 75.6 |
| trim_margin_ps | 5.05 |
| core_minutes_trim (two reference edges a code then) | 2.33 |

At code 128 the sampler now balances 3.65 ps late, where it balanced 5.08 ps early with the copy
alone, so code 128 moved SCLK 8.73 ps, and the pulse block alone gave 8.69 ps from code 0 to code
128. The whole bench took 31.0 core minutes.

## What failed first

The first bank put NMOS loads at 1x L on SXA, the copy's 6-fin node. Its range was 15.7 ps at tt and
16.1 ps at ff, but it added 10.4 ps at code 0 (tt). At 1x L the off load is about a third of the on
load (0.023 against 0.067 fF a fin, from the gate_cap bench), so the base delay was two thirds of
the range, and no part of the copy is that slow to give back. Three ways of giving back the base
delay of the PMOS bank at 4x L on SXB (2.8 ps at tt) were tried on the same deck at code 0 (hand runs, tt and ss). A wider
SXB driver (24 and 28 fins) took 0.1-0.2 ps off, since SXA slowed by as much. Removing the copy's
jw_inj load gave 0.5 ps (tt), and a 40-fin driver for SY 1.0 ps. The wider always-on stack
devices were kept, since they take the delay out of the copy's slowest edge (SX's rise through
three series PMOS) without touching any tap's load or the copy's other devices.
