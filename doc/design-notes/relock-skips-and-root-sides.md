# Relock: the skips after the blanking and the starts beside the root

The model's relock now runs the logic's own skip pattern. Every window injects from ARM until the
wake's blanking ends, and from then on one window in K is skipped, as the tracking loop's twin
sets it. The blanking is the worst relock of the sweep in reference cycles, rounded up and never
shorter than K, and the bench prints it as `relock_blanking_cycles`. The sweep is run first with no
skip to find the roots and the worst start, then again with the skips after that blanking. If the
second pass comes out slower, the blanking is widened and the sweep repeated (four passes at most,
then the bench fails).

**What went wrong at first.** The settle check compared phase 0 with the fixed point of the map,
which holds only while every window injects. A skipped window leaves the ring to drift for a whole
cycle by the slip left after the wake. A ring 2000 ppm slow slips 8 ps in that cycle, more than the
5 ps band, so with skips running no start ever counted as settled, the one already on the fixed
point included. The fix is to let the settled phase run the same map as the starts after the first
skip (with the final slip, since the wake's course has ended by then), and to measure each start
against it. While every window injects, nothing changes, and the existing relock figures are the
same. A unit test holds a ring 2000 ppm slow with skips from the first window and from the eighth,
and the settled start stays settled.

**The root outside the span.** The sweep found the unstable root only where two neighbouring
starts inside ±170 degrees settle a whole cycle apart. A root between +170 and +190 degrees was
never searched, so the starts 0.5 degrees either side of it could not be run. The search now also
covers that gap, using the start at −170 degrees one cycle on. The starts 0.5 degrees either side
of every root are run. They count in `relock_ns` only where they lie inside the span, and the worse
of the two is printed on its own as `relock_root_side_ns`. For a sine response (root at 180
degrees) that figure is beyond the span's worst, as expected.

**The response's shape.** The bench fits the 24-point table by least squares with a constant and
four harmonics, and prints the kick ratio (the constant over the first harmonic's amplitude,
signed), the second harmonic's ratio, the fit's rms, the stable root in (−180, 180] and the
unstable root in [0, 360) degrees on the table's axis. The unstable root also prints as the
model's relock sees it, with the wake's frequency course (`prc_unstable_root_wake_deg`). That one
comes from the fitted table, linear between its points, so it can differ from the harmonic fit's
root by a degree or so even with no error after wake.

None of this was run on the blocks bench here. The numbers above come from the unit tests' made-up
tables (model).
