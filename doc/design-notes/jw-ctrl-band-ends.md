# Band step: none was measured at the ends of the bank

At calibration the sequencer measures the band step on the neighbour band that the expected hop
would use: the band above when fine sits above mid-code, the band below otherwise. At band 31 with
fine above mid-code (and at band 0 below it) that neighbour does not exist, so no step was measured
and hops stayed off. A ring that then drifts towards the inner band ran fine onto its rail and lost
lock with the inner band free.

At either end only the inward hop exists, so we now measure the inward neighbour there, which gives
exactly the step that hop will use. The Icarus cases hop_top (N = 12, band 31, fine above mid-code) and
hop_bottom (N = 16, band 0, fine below) lock at the end of the bank, check that the step counts 500
LSB within 10 %, then drift the ring 16 ps towards the inner band and check for a hop with lock kept.
With the old choice of neighbour hop_top fails (test_band_end_without_a_neighbour_is_caught).
