* jw_div: programmable TSPC divider, OUT period = N CLK periods, N = {N4..N0} = 12..16.
*
* A 2/3 prescaler (flops A, B) on CLK feeds a Johnson counter of four flops (J0..J3) clocked by the
* prescaler's output QA. The Johnson counter divides by M = N div 2 = 6, 7 or 8 (three flops and an
* inverted feedback for 6, four flops and a NOR feedback for 7, four flops for 8). While J0 = 1 and
* J1 = 0 (exactly one Johnson state a cycle) and N0 = 1, the prescaler divides by 3 once: N = 2M + N0.
*   prescaler: QA' = NOR(QA, QB), QB' = QA & N0 & Q0 & !Q1      (QA rising clocks the counter)
*   counter:   Q0' = !(Q2 & !N4 | Q3 & (N4 | N1) | !Q0 & (Q1 | Q2)),  Q1' = Q0, Q2' = Q1, Q3' = Q2
*   OUT = Q0 (buffered): high 6, 7, 6, 7, 8 CLK periods for N = 12..16.
* Only N4, N1 and N0 are decoded; N2 and N3 are not read (the logic range-checks N to 12..16).
* Reset: RSTB low discharges the second-stage node of every flop and cuts its precharge, so every
* output stage is held statically at Q = 0 (OUT low) whether CLK runs or stands. The first OUT rising
* edge follows the first CLK rising edge that comes after RSTB has risen (and a CLK low phase has
* precharged the flops), by the prescaler's and one counter flop's clock-to-output delay.
* Flops are Yuan-Svensson TSPC, positive edge, with the output taken from the third stage (= !D).
* Stacks: the clocked PMOS of stage 1 sits next to its output (no charge sharing into X while CLK is
* high); the clocked NMOS of stage 3 sits next to its output (Q holds through the CLK-low phase).
*.pininfo VDD:B VSS:B CLK:I RSTB:I N0:I N1:I N2:I N3:I N4:I OUT:O
.subckt jw_div VDD VSS CLK RSTB N0 N1 N2 N3 N4 OUT

* ---- static inputs ----
Np_rst  rst RSTB VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ drives 6+6 reset gates; static, 2 fins settle it in ~10 ps
Nn_rst  rst RSTB VSS VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ matched to Np_rst
Np_n4b  n4b N4 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0     $ static decode (!N4 for the feedback gate)
Nn_n4b  n4b N4 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0     $ static decode

* ---- prescaler flop A: QA' = NOR(QA, QB); X = NAND(QAb, QBb) = QA | QB ----
Np_a1   sa  qab VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ full-rate stage 1: 2 fins settle X in < T/2 at 7.5 GHz
Np_a2   sa  qbb VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ parallel input of the NAND
Np_a3   xa  CLK sa  VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ clocked PMOS next to X: no charge sharing while CLK high
Nn_a1   xa  qab ta  VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ series NAND stack
Nn_a2   ta  qbb VSS VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ series NAND stack
Np_a4   ua  rst VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ reset cuts the precharge (no fight with Nn_a5)
Np_a5   ya  CLK ua  VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ precharge of Y in the CLK-low phase
Nn_a3   ya  xa  va  VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ Y falls fast (X on top), keeps the stage-3 glitch short
Nn_a4   va  CLK VSS VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ evaluate on CLK rising
Nn_a5   ya  rst VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ reset: Y low holds QAb high statically
Np_a6   qab ya  VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ output stage drives QA inverter, own NAND, wire
Nn_a6   qab CLK wa  VSS nmos_slvt l=20n nfin=3 delvtrand=0    $ clocked NMOS next to QAb: QAb holds while CLK low; 3 fins for the 3-stack
Nn_a7   wa  ya  wa2 VSS nmos_slvt l=20n nfin=3 delvtrand=0    $ pull-down when Y stays high (D = 1)
Nn_a8   wa2 xab VSS VSS nmos_slvt l=20n nfin=3 delvtrand=0    $ !X, settled before the edge: no pull-down while Y is still falling (QA is a clock: no glitch)
Np_a9   xab xa  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ !X for Nn_a8; X only falls while CLK is high, so !X only opens later
Nn_a9   xab xa  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ matched
Np_qa   qa  qab VDD VDD pmos_slvt l=20n nfin=3 delvtrand=0    $ QA clocks 4 counter flops (16 gates) and flop B
Nn_qa   qa  qab VSS VSS nmos_slvt l=20n nfin=3 delvtrand=0    $ matched to Np_qa

* ---- prescaler flop B: QB' = QA & N0 & Q0 & !Q1; X = NAND4 ----
Np_b1   sb  qa  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ parallel NAND4 inputs: 1 fin each keeps X light
Np_b2   sb  N0  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ static input
Np_b3   sb  q0  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ counter state
Np_b4   sb  q1b  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ counter state
Np_b5   xb  CLK sb  VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ clocked PMOS next to X
Nn_b1   xb  q0  tb1 VSS nmos_slvt l=20n nfin=3 delvtrand=0    $ 4-stack: 3 fins so X falls within one CLK period at ss
Nn_b2   tb1 q1b  tb2 VSS nmos_slvt l=20n nfin=3 delvtrand=0    $ latest inputs (Q0, !Q1) at the top of the stack
Nn_b3   tb2 qa  tb3 VSS nmos_slvt l=20n nfin=3 delvtrand=0    $ QA arrives a flop delay earlier
Nn_b4   tb3 N0  VSS VSS nmos_slvt l=20n nfin=3 delvtrand=0    $ static N0 at the bottom
Np_b6   ub  rst VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ reset cuts the precharge
Np_b7   yb  CLK ub  VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ precharge of Y
Nn_b5   yb  xb  vb  VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ as flop A
Nn_b6   vb  CLK VSS VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ evaluate on CLK rising
Nn_b7   yb  rst VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ reset: QBb high
Np_b8   qbb yb  VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ drives flop A's NAND only
Nn_b8   qbb CLK wb  VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ clocked NMOS next to QBb
Nn_b9   wb  yb  VSS VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ pull-down

* ---- counter feedback, half rate (a CLK period of slack at least) ----
* d0 = !(Q2 & !N4 | Q3 & (N4 | N1) | !Q0 & (Q1 | Q2)). The last term is 0 in every legal counter state
* where it could matter (it only meets states whose feedback is 0 already) and breaks the counter's
* illegal cycles: from any of the 64 prescaler and counter states the divider settles to period N.
Nn_f1   d0  q2  tf1 VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ Q2 & !N4 (M = 6, 7)
Nn_f2   tf1 n4b VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ static
Nn_f3   d0  q3  tf2 VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ Q3 & (N4 | N1) (M = 7, 8)
Nn_f4   tf2 N4  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ static
Nn_f5   tf2 N1  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ static
Nn_f6   d0  q0b tf5 VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ !Q0 & (Q1 | Q2): self-correction
Nn_f7   tf5 q1  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ self-correction
Nn_f8   tf5 q2  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ self-correction
Np_f1   tf3 q2  VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ dual network; pull-up is up to 5 deep: 2 fins
Np_f2   tf3 n4b VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ static
Np_f3   tf6 q3  tf3 VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ dual network
Np_f4   tf4 N4  tf3 VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ static
Np_f5   tf6 N1  tf4 VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ static
Np_f6   d0  q0b tf6 VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ dual of the self-correction term
Np_f7   tf7 q1  tf6 VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ dual
Np_f8   d0  q2  tf7 VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ dual

* ---- counter flops J0..J3: clock QA, D = d0, Q0, Q1, Q2; half rate, so 1 fin throughout ----
Np_j01  s0  d0  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ stage 1 input
Np_j02  x0  qa  s0  VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ clocked PMOS next to X
Nn_j01  x0  d0  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ stage 1 input
Np_j03  u0  rst VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ reset cuts the precharge
Np_j04  y0  qa  u0  VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ precharge
Nn_j02  y0  x0  v0  VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ evaluate
Nn_j03  v0  qa  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ evaluate
Nn_j04  y0  rst VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ reset: Q0 = 0
Np_j05  q0b  y0  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ output stage, = !Q0
Nn_j05  q0b  qa  w0  VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ clocked NMOS next to the output; 2 fins for the 3-stack
Nn_j06  w0  y0  w0x VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ pull-down
Nn_j08  w0x x0b VSS VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ !X: no glitch on !Q0 while Y0 falls (Q0 is OUT)
Np_j09  x0b x0  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ !X for Nn_j08
Nn_j09  x0b x0  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ matched
Np_j07  q0  q0b  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ Q0: to J1, flop B
Nn_j07  q0  q0b  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0    $ matched

Np_j11  s1  q0  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ as J0
Np_j12  x1  qa  s1  VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nn_j11  x1  q0  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Np_j13  u1  rst VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0
Np_j14  y1  qa  u1  VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nn_j12  y1  x1  v1  VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nn_j13  v1  qa  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nn_j14  y1  rst VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Np_j15  q1b  y1  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ q1b = !Q1: to flop B
Nn_j15  q1b  qa  w1  VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nn_j16  w1  y1  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Np_j17  q1  q1b  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ Q1: to J2
Nn_j17  q1  q1b  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0

Np_j21  s2  q1  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ as J0
Np_j22  x2  qa  s2  VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nn_j21  x2  q1  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Np_j23  u2  rst VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0
Np_j24  y2  qa  u2  VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nn_j22  y2  x2  v2  VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nn_j23  v2  qa  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nn_j24  y2  rst VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Np_j25  q2b  y2  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nn_j25  q2b  qa  w2  VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nn_j26  w2  y2  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Np_j27  q2  q2b  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ Q2: to J3, feedback
Nn_j27  q2  q2b  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0

Np_j31  s3  q2  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ as J0
Np_j32  x3  qa  s3  VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nn_j31  x3  q2  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Np_j33  u3  rst VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0
Np_j34  y3  qa  u3  VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nn_j32  y3  x3  v3  VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nn_j33  v3  qa  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nn_j34  y3  rst VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Np_j35  q3b  y3  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nn_j35  q3b  qa  w3  VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nn_j36  w3  y3  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0
Np_j37  q3  q3b  VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0    $ Q3: feedback
Nn_j37  q3  q3b  VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0

* ---- output buffer (own inverter, so the outside load stays off Q0's timing path) ----
Np_out  OUT q0b  VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ drives a kit INVx1 (3+3 fins) and the wire in ~10 ps
Nn_out  OUT q0b  VSS VSS nmos_slvt l=20n nfin=2 delvtrand=0    $ matched to Np_out

* ---- wire loads on every net the block owns ----
Cw_rst rst VSS {0.15f*wire*cscale}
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
