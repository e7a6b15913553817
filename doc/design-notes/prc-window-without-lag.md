# Phase response: a window near the unstable root with no stage 3 crossing near SCLK

The sign-off run of commit 6470a64 stopped the blocks and loop benches at ss with "window 20: no
stage 3 crossing within half a UI of SCLK". Every window of the phase-response run looks for stage
3's crossing within half a UI of SCLK, to place the sampler's balance on the phase axis. With the
trim at its mid-code SCLK comes about 9 ps later than it did before the trim, and at ss window 20,
which sits near the unstable root, crossed just outside that half UI.

Only windows within 2.5/24 UI of the zero-work point place the balance, so a window near the root
needs no crossing. Such a window now gets no lag, and the balance fails only when a window near the
zero has none. Replayed on that run's ss waveforms, the response gives beta 0.901, one window with
no lag (window 20) and the first form's offset at code 128 as +3.92 ps; the loop bench's frozen run
at ss, replayed the same way, measures all 24 windows with 16 phase-0 periods in each.
