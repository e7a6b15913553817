# Settling run with skips: the offset search runs at the preset's drift

The model's settling run (model/settle.py) starts at the null + 8 LSB with the trim at mid-code, and
the offset loop's binary search runs first, in the first eight skip periods, with tracking off. At
+8 LSB the ring drifts about 3.3 ps a reference cycle, so the class I phase sits about d/β late of
the zero-work point and the search puts the balance there. On a sampler 6 ps early with a 0.1 ps
trim step the search ended near code 222 against 188 for the null.

With a 24-decision acquisition gear the loop did not lock in the model: the trim walks back one step a
skip period, the tracking loop follows it at d = b·β/(1 + β), and the tracking gear (1/64 LSB a group
of four class S decisions) froze fine 2 LSB off the null with every class S decision late. The
acquisition gear now lasts 48 class S decisions, which lets the trim return before the tracking gear
starts; the run then takes 634 reference cycles and locks (unit test at β = 0.95 and 0.7). The
tracking gear alone moves too little over a lock window to bring d onto r, so a residual is tracked
within the acquisition gear's dither only. A search taken after the acquisition gear, or a second
search when the gears change, would shorten the run; that is the logic's choice.
