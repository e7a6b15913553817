* jw_core: the JEWIL analog core. Places leaves and the ring parent only; every net here is an output
* of a leaf, which carries that net's wire load.
*
* Phases: the ring's stage k drives Pk (OUTP) and Nk (OUTN); rising edges come in the order
* P0 N1 P2 N3 N0 P1 N2 P3, one stage delay (T/8) apart, so PH0..PH7 are buffered in that order.
* Phase 0 (PH0) is stage 0's OUTP; at lock it falls at d1, the middle of the injection window.
*
* Ports:
*   VDD VSS            supply (VDD also feeds the phase buffers and the divider)
*   REF                reference input, 250 MHz, from the bench's kit inverters
*   INJEN              injection enable (logic: inj_en)
*   ARM                ring release (logic: stop inverted, held low while rst_n is low, so that it is low
*                      while VDD comes up); low holds the ring stopped
*   OE                 phase-buffer enable (logic: out_en), glitch-free in each buffer
*   DIVRSTB            divider reset, active low (logic: div_rst)
*   B0..B4 F0..F10     band and fine codes (logic, registered on clk_ref's falling edge)
*   T0..T7             SCLK's trim code (logic: trim), T7 the MSB; higher codes clock the sampler later
*   N0..N4             division ratio (logic: n_div)
*   PH0..PH7           the eight phases, each into a fanout-of-four load outside the core
*   CLKREF             the buffered reference, to the logic (clk_ref)
*   BBLATE             the bang-bang sampler's decision, 1 = ring late (to the logic)
*   DIVOUT             the divided clock, to the logic (div_out)
.subckt jw_core VDD VSS REF INJEN ARM OE DIVRSTB B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10
+ T0 T1 T2 T3 T4 T5 T6 T7 N0 N1 N2 N3 N4 PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 CLKREF BBLATE DIVOUT
xbias VDD VSS VDDR VDDP jw_bias
xrefbuf VDD VSS REF CLKREF jw_refbuf
xpulse VDD VSS VDDP CLKREF INJEN ARM B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10
+ T0 T1 T2 T3 T4 T5 T6 T7 UP DN UPB DNB SCLK REL RELB jw_pulse
xring VDD VSS VDDR B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 UP DN UPB DNB REL RELB
+ RP0 RN0 RP1 RN1 RP2 RN2 RP3 RN3 TP0 TN0 TP1 TN1 TP2 TN2 TP3 TN3 jw_ring
* The sampler sees stage 3 through its taps at SCLK = d0: BBLATE = 1 while stage 3 has not yet crossed.
xsamp VDD VSS SCLK TN3 TP3 BBLATE jw_sampler
xdiv VDD VSS TP0 DIVRSTB N0 N1 N2 N3 N4 DIVOUT jw_div
* each phase buffer takes both nodes of its stage
xph04 VDD VSS RP0 RN0 OE PH0 PH4 jw_buf
xph51 VDD VSS RP1 RN1 OE PH5 PH1 jw_buf
xph26 VDD VSS RP2 RN2 OE PH2 PH6 jw_buf
xph73 VDD VSS RP3 RN3 OE PH7 PH3 jw_buf
.ends jw_core
