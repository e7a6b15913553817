* jw_div: programmable TSPC divider, OUT period = N CLK periods, N = {N4..N0} = 12..16.
*
* A 2/3 prescaler (flops A, B) on CLK feeds a Johnson counter of four flops (J0..J3) clocked by the
* prescaler's output QA; the counter divides by M = N div 2 (6: three flops, inverted feedback;
* 7: four flops, NOR feedback; 8: four flops, inverted feedback). In the one counter state with Q0 = 1,
* Q1 = 0, and only if N0 = 1, the prescaler divides by 3 once: N = 2M + N0.
*   prescaler: QA' = !(QA | QB),  QB' = QA & N0 & Q0 & !Q1           (QA rising clocks the counter)
*   counter:   Q0' = !(Q2 & !N4 | Q3 & (N4 | N1) | !Q0 & (Q1 | Q2)),  Q1' = Q0, Q2' = Q1, Q3' = Q2
*   OUT = Q0, buffered: high for 6, 7, 6, 7, 8 CLK periods at N = 12..16.
* The term !Q0 & (Q1 | Q2) never changes a legal sequence and drains the counter's illegal cycles:
* from any of the 64 states of the six flops the divider settles to period N.
* Decoded bits: N4, N1, N0 only (N = 12 + 2*N1 + N0 if N4 = 0, 16 + N0 if N4 = 1); N2 and N3 are not
* read. The logic keeps N in 12..16 and changes it only while RSTB is low.
* Reset: RSTB low sets RST at once (flop R, set through one PMOS), and RST discharges every flop's
* second-stage node and cuts its precharge: every output is held statically at Q = 0 (OUT low)
* whether CLK runs or stands. R clears RST only just after a CLK rising edge, so the flops are always
* released in a CLK-high phase and precharge through a whole low phase before they first evaluate.
* After RSTB rises, the first OUT rising edge follows the second CLK rising edge (edge 1 releases RST,
* edge 2 is the prescaler's first count) by the CLK-to-OUT delay (about 28 ps tt, 36 ps ss, 24 ps ff).
* Edge 1 is the first CLK rising edge after RSTB rises; an RSTB edge up to 3.7 ps after a CLK edge
* (tt, at the pins) still counts as before it. OUT then rises every N CLK periods.
* Flops (R, A, B, J0..J3): Yuan-Svensson TSPC, positive edge, output from the third stage (= !D).
* In stage 1 the clocked PMOS sits next to X (no charge sharing into X while CLK is high); in stage 3
* the clocked NMOS sits next to the output (the output holds through the CLK-low phase). Flops A and
* J0, whose outputs are a clock (QA) or leave the block (OUT), carry a third NMOS gated by !X in the
* output pull-down, so that the output does not dip while Y is still falling after the edge.
*.pininfo VDD:B VSS:B CLK:I RSTB:I N0:I N1:I N2:I N3:I N4:I OUT:O
.subckt jw_div VDD VSS CLK RSTB N0 N1 N2 N3 N4 OUT

* ---- reset flop R: RST = !RSTB, set at once by RSTB low, cleared only just after a CLK rising edge ----
Np_r1   sr   RSTB VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ stage 1 input (D = RSTB); 1 fin, X has a whole CLK period
Np_r2   xr   CLK  sr   VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ clocked PMOS next to X
Nn_r1   xr   RSTB VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ stage 1 input
Np_r3   yr   CLK  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ precharges Y
Nn_r2   yr   xr   vr   VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ X on top
Nn_r3   vr   CLK  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ evaluates on CLK rising
Np_r4   rst  yr   VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ output stage: RST drives 12 reset gates (16 fins)
Np_r5   rst  RSTB VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ RSTB low sets RST at once, CLK running or not
Nn_r4   rst  CLK  wr   VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ clocked NMOS next to RST; 3 fins: RST falls early in the CLK-high phase
Nn_r5   wr   yr   wr2  VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ clears RST when Y stays high (RSTB = 1)
Nn_r6   wr2  RSTB VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ no fight with Np_r5, no dip of RST while RSTB is low

* ---- static decode ----
Np_n4b  n4b  N4   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ static decode (!N4); 1 fin, off the timing path
Nn_n4b  n4b  N4   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ static decode

* ---- prescaler flop A: QA' = NOR(QA, QB); X = NAND(QAb, QBb) = QA | QB ----
Np_a1   sa   qab  VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ full-rate stage 1: 2 fins, X settles within the CLK-low phase
Np_a2   sa   qbb  VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ second NAND input, as Np_a1
Np_a3   xa   CLK  sa   VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ clocked PMOS next to X; 2 fins in series with Np_a1/a2
Nn_a1   xa   qab  ta   VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ NAND stack, 2 fins: X falls within half a CLK period
Nn_a2   ta   qbb  VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ NAND stack
Np_a4   ua   rst  VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ reset cuts the precharge (no fight with Nn_a5); 2 fins
Np_a5   ya   CLK  ua   VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ precharges Y in the CLK-low phase
Nn_a3   ya   xa   va   VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ X on top; 2 fins: Y falls before the output stage can move
Nn_a4   va   CLK  VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ evaluates on CLK rising
Nn_a5   ya   rst  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ reset: Y low holds QAb high statically; 1 fin (static)
Np_a6   qab  ya   VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ output stage: QA inverter, own NAND and wire; 2 fins
Nn_a6   qab  CLK  wa   VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ clocked NMOS next to QAb (holds in CLK low); 3 fins: 3-stack
Nn_a7   wa   ya   wa2  VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ pulls QAb down when Y stays high (D = 1)
Nn_a8   wa2  xab  VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ !X, settled before the edge: no dip while Y falls (QA is a clock)
Np_a9   xab  xa   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ !X for Nn_a8; X falls only while CLK is high, after Y has fallen
Nn_a9   xab  xa   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ matched to Np_a9; 1 fin drives one gate
Np_qa   qa   qab  VDD  VDD pmos_slvt l=20n nfin=3 delvtrand=0   $ QA clocks 4 counter flops (16 one-fin gates), flop B: 3 fins
Nn_qa   qa   qab  VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ matched to Np_qa

* ---- prescaler flop B: QB' = QA & N0 & Q0 & !Q1; X = NAND4 ----
Np_b1   sb   qa   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ NAND4 inputs in parallel: 1 fin each keeps X light
Np_b2   sb   N0   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ static N0
Np_b3   sb   q0   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ counter state Q0
Np_b4   sb   q1b  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ counter state !Q1
Np_b5   xb   CLK  sb   VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ clocked PMOS next to X; 2 fins
Nn_b1   xb   q0   tb1  VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ 4-stack, 3 fins; Q0 and !Q1 arrive last, so they sit at the top
Nn_b2   tb1  q1b  tb2  VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ 4-stack, !Q1
Nn_b3   tb2  qa   tb3  VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ 4-stack, QA arrives a flop delay before Q0 and !Q1
Nn_b4   tb3  N0   VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ static N0 at the bottom
Np_b6   ub   rst  VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ reset cuts the precharge
Np_b7   yb   CLK  ub   VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ precharges Y
Nn_b5   yb   xb   vb   VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ as Nn_a3
Nn_b6   vb   CLK  VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ evaluates on CLK rising
Nn_b7   yb   rst  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ reset: QBb high
Np_b8   qbb  yb   VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ drives flop A's NAND only; 2 fins (full rate)
Nn_b8   qbb  CLK  wb   VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ clocked NMOS next to QBb
Nn_b9   wb   yb   VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ pulls QBb down when Y stays high

* ---- counter feedback, half rate (a CLK period of slack at least) ----
* d0 = !(Q2 & !N4 | Q3 & (N4 | N1) | !Q0 & (Q1 | Q2)). The last term is 0 in every legal counter state
* where it could matter (it only meets states whose feedback is 0 already) and breaks the counter's
* illegal cycles: from any of the 64 prescaler and counter states the divider settles to period N.
Nn_f1   d0   q2   tf1  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ Q2 & !N4 (M = 6, 7); 1 fin: a counter period (2 CLK) to settle
Nn_f2   tf1  n4b  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ static
Nn_f3   d0   q3   tf2  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ Q3 & (N4 | N1) (M = 7, 8)
Nn_f4   tf2  N4   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ static
Nn_f5   tf2  N1   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ static
Nn_f6   d0   q0b  tf5  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ !Q0 & (Q1 | Q2): self-correction
Nn_f7   tf5  q1   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ self-correction
Nn_f8   tf5  q2   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ self-correction
Np_f1   tf3  q2   VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ dual network; the pull-up is up to 5 PMOS deep: 2 fins
Np_f2   tf3  n4b  VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ static
Np_f3   tf6  q3   tf3  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ dual of Nn_f3
Np_f4   tf4  N4   tf3  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ static
Np_f5   tf6  N1   tf4  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ static
Np_f6   d0   q0b  tf6  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ dual of the self-correction term
Np_f7   tf7  q1   tf6  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ dual
Np_f8   d0   q2   tf7  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ dual

* ---- counter flops J0..J3: clock QA, D = d0, Q0, Q1, Q2; half rate, so 1 fin throughout ----
Np_j01  s0   d0   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ stage 1 input; counter runs at CLK/2 or /3: 1 fin throughout
Np_j02  x0   qa   s0   VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ clocked PMOS next to X
Nn_j01  x0   d0   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ stage 1 input
Np_j03  u0   rst  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ reset cuts the precharge
Np_j04  y0   qa   u0   VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ precharges Y while QA is low
Nn_j02  y0   x0   v0   VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ X on top
Nn_j03  v0   qa   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ evaluates on QA rising
Nn_j04  y0   rst  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ reset: Q = 0
Np_j05  q0b  y0   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ output stage, !Q0: OUT buffer, Q0 inverter, feedback
Nn_j05  q0b  qa   w0   VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ clocked NMOS next to the output; 2 fins for the 3-stack
Nn_j06  w0   y0   w0x  VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ pulls !Q0 down when Y0 stays high
Nn_j08  w0x  x0b  VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ !X: no dip on !Q0 while Y0 falls (Q0 is OUT)
Np_j09  x0b  x0   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ !X for Nn_j08
Nn_j09  x0b  x0   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ matched to Np_j09
Np_j07  q0   q0b  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ Q0: to J1 and flop B
Nn_j07  q0   q0b  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ matched

Np_j11  s1   q0   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ as J0: stage 1 input, 1 fin
Np_j12  x1   qa   s1   VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ clocked PMOS next to X
Nn_j11  x1   q0   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ as J0: stage 1 input, 1 fin
Np_j13  u1   rst  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ reset cuts the precharge
Np_j14  y1   qa   u1   VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ precharges Y while QA is low
Nn_j12  y1   x1   v1   VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ X on top
Nn_j13  v1   qa   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ evaluates on QA rising
Nn_j14  y1   rst  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ reset: Q = 0
Np_j15  q1b  y1   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ output stage, !Q1: to flop B
Nn_j15  q1b  qa   w1   VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ clocked NMOS next to the output
Nn_j16  w1   y1   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ pulls the output down when Y stays high
Np_j17  q1   q1b  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ Q1: to J2 and the feedback
Nn_j17  q1   q1b  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ matched

Np_j21  s2   q1   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ as J0: stage 1 input, 1 fin
Np_j22  x2   qa   s2   VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ clocked PMOS next to X
Nn_j21  x2   q1   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ as J0: stage 1 input, 1 fin
Np_j23  u2   rst  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ reset cuts the precharge
Np_j24  y2   qa   u2   VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ precharges Y while QA is low
Nn_j22  y2   x2   v2   VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ X on top
Nn_j23  v2   qa   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ evaluates on QA rising
Nn_j24  y2   rst  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ reset: Q = 0
Np_j25  q2b  y2   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ output stage, !Q2
Nn_j25  q2b  qa   w2   VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ clocked NMOS next to the output
Nn_j26  w2   y2   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ pulls the output down when Y stays high
Np_j27  q2   q2b  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ Q2: to J3 and the feedback
Nn_j27  q2   q2b  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ matched

Np_j31  s3   q2   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ as J0: stage 1 input, 1 fin
Np_j32  x3   qa   s3   VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ clocked PMOS next to X
Nn_j31  x3   q2   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ as J0: stage 1 input, 1 fin
Np_j33  u3   rst  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ reset cuts the precharge
Np_j34  y3   qa   u3   VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ precharges Y while QA is low
Nn_j32  y3   x3   v3   VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ X on top
Nn_j33  v3   qa   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ evaluates on QA rising
Nn_j34  y3   rst  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ reset: Q = 0
Np_j35  q3b  y3   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ output stage, !Q3
Nn_j35  q3b  qa   w3   VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ clocked NMOS next to the output
Nn_j36  w3   y3   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ pulls the output down when Y stays high
Np_j37  q3   q3b  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0   $ Q3: to the feedback
Nn_j37  q3   q3b  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0   $ matched

* ---- output buffer (own inverter, so the outside load stays off Q0's timing path) ----
Np_out  OUT  q0b  VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ drives a kit INVx1 (3+3 fins) and the wire: 2 fins
Nn_out  OUT  q0b  VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ matched to Np_out

* ---- wire loads on every net the block owns ----
Cw_rst rst VSS {0.15f*wire*cscale}
Cw_sr  sr  VSS {0.15f*wire*cscale}
Cw_xr  xr  VSS {0.15f*wire*cscale}
Cw_yr  yr  VSS {0.15f*wire*cscale}
Cw_vr  vr  VSS {0.15f*wire*cscale}
Cw_wr  wr  VSS {0.15f*wire*cscale}
Cw_wr2 wr2 VSS {0.15f*wire*cscale}
Cw_n4b n4b VSS {0.15f*wire*cscale}
Cw_sa  sa  VSS {0.15f*wire*cscale}
Cw_xa  xa  VSS {0.15f*wire*cscale}
Cw_ta  ta  VSS {0.15f*wire*cscale}
Cw_ua  ua  VSS {0.15f*wire*cscale}
Cw_ya  ya  VSS {0.15f*wire*cscale}
Cw_va  va  VSS {0.15f*wire*cscale}
Cw_qab qab VSS {0.15f*wire*cscale}
Cw_wa  wa  VSS {0.15f*wire*cscale}
Cw_wa2 wa2 VSS {0.15f*wire*cscale}
Cw_xab xab VSS {0.15f*wire*cscale}
Cw_qa  qa  VSS {0.15f*wire*cscale}
Cw_sb  sb  VSS {0.15f*wire*cscale}
Cw_xb  xb  VSS {0.15f*wire*cscale}
Cw_tb1 tb1 VSS {0.15f*wire*cscale}
Cw_tb2 tb2 VSS {0.15f*wire*cscale}
Cw_tb3 tb3 VSS {0.15f*wire*cscale}
Cw_ub  ub  VSS {0.15f*wire*cscale}
Cw_yb  yb  VSS {0.15f*wire*cscale}
Cw_vb  vb  VSS {0.15f*wire*cscale}
Cw_qbb qbb VSS {0.15f*wire*cscale}
Cw_wb  wb  VSS {0.15f*wire*cscale}
Cw_d0  d0  VSS {0.15f*wire*cscale}
Cw_tf1 tf1 VSS {0.15f*wire*cscale}
Cw_tf2 tf2 VSS {0.15f*wire*cscale}
Cw_tf3 tf3 VSS {0.15f*wire*cscale}
Cw_tf4 tf4 VSS {0.15f*wire*cscale}
Cw_tf5 tf5 VSS {0.15f*wire*cscale}
Cw_tf6 tf6 VSS {0.15f*wire*cscale}
Cw_tf7 tf7 VSS {0.15f*wire*cscale}
Cw_s0  s0  VSS {0.15f*wire*cscale}
Cw_x0  x0  VSS {0.15f*wire*cscale}
Cw_u0  u0  VSS {0.15f*wire*cscale}
Cw_y0  y0  VSS {0.15f*wire*cscale}
Cw_v0  v0  VSS {0.15f*wire*cscale}
Cw_q0b q0b  VSS {0.15f*wire*cscale}
Cw_w0  w0  VSS {0.15f*wire*cscale}
Cw_w0x w0x VSS {0.15f*wire*cscale}
Cw_x0b x0b VSS {0.15f*wire*cscale}
Cw_q0  q0  VSS {0.15f*wire*cscale}
Cw_s1  s1  VSS {0.15f*wire*cscale}
Cw_x1  x1  VSS {0.15f*wire*cscale}
Cw_u1  u1  VSS {0.15f*wire*cscale}
Cw_y1  y1  VSS {0.15f*wire*cscale}
Cw_v1  v1  VSS {0.15f*wire*cscale}
Cw_q1b q1b  VSS {0.15f*wire*cscale}
Cw_w1  w1  VSS {0.15f*wire*cscale}
Cw_q1  q1  VSS {0.15f*wire*cscale}
Cw_s2  s2  VSS {0.15f*wire*cscale}
Cw_x2  x2  VSS {0.15f*wire*cscale}
Cw_u2  u2  VSS {0.15f*wire*cscale}
Cw_y2  y2  VSS {0.15f*wire*cscale}
Cw_v2  v2  VSS {0.15f*wire*cscale}
Cw_q2b q2b  VSS {0.15f*wire*cscale}
Cw_w2  w2  VSS {0.15f*wire*cscale}
Cw_q2  q2  VSS {0.15f*wire*cscale}
Cw_s3  s3  VSS {0.15f*wire*cscale}
Cw_x3  x3  VSS {0.15f*wire*cscale}
Cw_u3  u3  VSS {0.15f*wire*cscale}
Cw_y3  y3  VSS {0.15f*wire*cscale}
Cw_v3  v3  VSS {0.15f*wire*cscale}
Cw_q3b q3b  VSS {0.15f*wire*cscale}
Cw_w3  w3  VSS {0.15f*wire*cscale}
Cw_q3  q3  VSS {0.15f*wire*cscale}
Cw_out OUT VSS {0.15f*wire*cscale}
.ends jw_div
