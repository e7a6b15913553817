# Loop bench: the frequency step was judged on the settled phase as well

**What was seen.** After the null search was mended (see the note on the null search and the bent
fine bank), the loop bench at ss still missed `freq_step_err_pct` by a little: 20.6 % against 20.
The frozen run settled at 24.15 ps before the +4 LSB step and moved 3.76 ps after it, while the
model's shift was 3.86 ps. A difference of 0.10 ps in the shift is 2.5 %, yet the figure was eight
times that.

**Cause.** The model's frequency-step trace started from the transistors' phase at the step. The
model's own settled phase at the null is 24.85 ps, so the model trace first relaxed 0.7 ps onto that
phase and then took the step. The 0.7 ps is the difference between the two settled phases. It is
already counted by `phase_step_err_pct`, and there it is measured against a 90 degree start rather than
a 3.9 ps shift. With a code step of zero the old figure would still have read 18 %.

**Fix.** `freq_step_err_pct` now compares the two responses. Each side is taken against its own
phase at the step, the transistors' from their phase at the step and the model's from its settled
phase at the null, and the worst difference is divided by the model's shift (4 N LSB / beta), as
before. A unit test gives 0 % for transistors settled 0.7 ps off the model that then move exactly as
the model does. It also gives more than 20 % for a ring still drifting at the step, more than 20 % for
half the response, and more than 150 % for a response of the wrong sign. The tests for beta or the LSB
off by 2x and for a late cycle still pass.

Note that the figure no longer sees a wrong settled phase at all. That is the phase-step row's job,
together with the in-lock figures of the frozen run. The sign-off run of the wrongly placed ss null
(fine 449), recomputed from its own waveforms, reads 17.7 % under the new measure. It still misses
the phase step at 65.4 %, with 22.0 ps of phase error in lock.

**Result.** The loop bench after the null fix (schematic against the model), recomputed from its
waveforms, reads 2.6 % at ss and 2.1 % at tt for the frequency step. Under the old measure the same
runs read 20.6 % and 19.4 %. At tt the transistors settle 0.39 ps off the model and the shift is only
2.2 ps (LSB 126 ppm), so the old figure rose from 4.1 % in the sign-off run to 19.4 % while the
response itself matched within 0.05 ps. The phase step reads 9.5 % (ss) and 7.1 % (tt) under both
measures. ff has not been rerun.

**At ff.** The same comparison read 102 % at ff in the sign-off run of commit 6a97937. There the
transistor phase sat flat at 14.853 ps before the step (within 0.002 ps over windows 5 to 12) and
the step moved it by 1.230 ps, against the model's 1.289 ps. The model's settled phase at the null
was 16.109 ps, so its trace relaxed 1.26 ps towards it as well as taking the step. Re-analysed from
the waveforms of a loop bench run at ff (commit 540ff26, schematic against the model), a comparison
of the two responses reads 4.5 %.

The ring at ff sat about 300 ppm fast against the model's null, mostly because of the time step.
The frozen run and the phase-response run stopped with "timestep too small" and were run again at
1.33 ps, while the null's free runs stayed at 2 ps. Free runs of band 19, fine 1193 gave 3.999963 GHz
at 2 ps and 4.000774 GHz at 1.33 ps, 203 ppm (2.8 LSB) apart.

Every ff run now takes 4/3 ps from the start (design note on the loop bench's time step). The loop
bench at ff found its null at 1196 and no run stopped, and the frozen run's free periods sat 35 ppm
slow against the null, where they had sat 250 ppm fast. The phase step then read 5.1 % and the
frequency step 3.0 % (`signoff sim signoff/jewil.toml loop --corner ff` on a working copy of commit
5dff33e with that change, schematic against the model).
