# Lock detection: the eight-window sum in the count synchroniser's aperture

The logic bench's case with div_out's rising edge on clk_ref's rising edge (3 ps rms of seeded
jitter on every divider edge) lost the lock within a few hundred cycles of the claim, and the
sequencer went back to a fine search by count. Each window read W - 1, W or W + 1, which the window
rule allows. The eight-window sum did not stay exact, though. The windows abut, so their sum is the
difference of the count sampled at the span's two ends, and each end can read one count early or
late. A locked ring therefore gives a sum of -1, 0 or +1 there, and two such windows in a row
raised loss of lock.

We expected the divider's reset, released on a falling edge, to keep div_out's edges about 2 ns
from the sampling edge in lock. That holds only until the ring slips. After a cold start the
divider runs through the whole search, so in lock its edge sits at one of N positions a ring
period apart, set by the search's history. In the model at tt the positions are 47 ps plus a
multiple of the 250 ps UI after the reference edge at N = 16, and at N = 12 one of them falls about
50 ps after the sampling edge. A corner with a longer divider delay can put it inside the aperture.

A window is now good when the last eight errors add up to within one (jw_lock). A locked ring in
the aperture passes, and a ring that slips two cycles in eight windows still gives a bad window.
A ring that slips one cycle in more than eight windows is no longer seen by the counts. It runs
less than 1/(8 W N) beyond the hold range (1.2e-4 at W = 64, N = 16), and the vote conditions and
the cap on one-sided class I runs still refuse a claim on it.

Results are in the review table's rows R7 and S2, from the logic bench (cocotb, model at tt).
