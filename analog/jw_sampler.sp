* jw_sampler: bang-bang phase sampler. Input buffers, a StrongARM comparator and a NOR set-reset
* latch: Q = 1 when V(INP) > V(INN) at CLK's rising edge, held as a static level until the next
* rising edge (the latch keeps Q through CLK low, while the comparator precharges).
* CLK low: OL, OR, XP, XN precharged to VDD. CLK high: the tail pulls the pair's sources down;
* the side with the higher input discharges its X node first, the cross-coupled pair regenerates,
* and the side that wins pulls its output low (OL when INP > INN), which sets the latch. A second
* latch pair runs straight to the tail, so a decision still finishes when the data cross during it.
* The comparator's decision weighs its inputs over the first ps after CLK rises (its aperture);
* the two inverters in front of each input delay the data by about as much, so that the balance
* sits within about 1.5 ps of CLK's 50 % crossing. They also keep the comparator's kickback off the
* taps.
* CLK load: tail 3 fins + four 1-fin precharge gates. INP, INN load: one 3+3-fin inverter each.
* After a decision the losing X node is held at VDD by a keeper, so it never floats into TAIL when
* its input rises, which stopped trap at ff.
*.pininfo VDD:B VSS:B CLK:I INP:I INN:I Q:O
.subckt jw_sampler VDD VSS CLK INP INN Q
* input buffers (non-inverting): INP -> BP -> AP, INN -> BN -> AN
Nbpn  BP   INP VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ 3 fins: a fixed 6-fin load on the tap; with Nap* sets the delay
Nbpp  BP   INP VDD  VDD pmos_slvt l=20n nfin=3 delvtrand=0  $ kit PMOS ~ NMOS per fin: balanced edges
Nbnn  BN   INN VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ same as Nbpn: both sides alike
Nbnp  BN   INN VDD  VDD pmos_slvt l=20n nfin=3 delvtrand=0  $ same as Nbpp
Napn  AP   BP  VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0  $ 2 fins: with the 3-fin pair, sets the delay that matches the aperture
Napp  AP   BP  VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0  $ balanced with Napn
Nann  AN   BN  VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0  $ same as Napn
Nanp  AN   BN  VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0  $ same as Napp
* comparator
Ntail TAIL CLK VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ 3 fins: sets the aperture that the buffers match
Ninp  XP   AP  TAIL VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ 3 fins: gm for a few-mV decision
Ninn  XN   AN  TAIL VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ matched to Ninp
Nll   OL   OR  XP   VSS nmos_slvt l=20n nfin=2 delvtrand=0  $ latch NMOS: 2 fins, regeneration tau of a few ps
Nlr   OR   OL  XN   VSS nmos_slvt l=20n nfin=2 delvtrand=0  $ matched to Nll
Npl   OL   OR  VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0  $ latch PMOS: holds the losing side at VDD
Npr   OR   OL  VDD  VDD pmos_slvt l=20n nfin=2 delvtrand=0  $ matched to Npl
Ntl   OL   OR  TAIL VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ latch straight to the tail: completes the decision after the data pass by
Ntr   OR   OL  TAIL VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ matched to Ntl
Nrol  OL   CLK VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ precharge: 1 fin restores OL well within CLK low
Nror  OR   CLK VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ matched to Nrol
Nrxp  XP   CLK VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ precharge of XP: no memory of the last decision
Nrxn  XN   CLK VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ matched to Nrxp
Nkxp  XP   OR  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ keeper: 1 fin, on only once OR falls, holds the losing XP at VDD
Nkxn  XN   OL  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ matched to Nkxp
* output inverters: OL and OR see equal loads whatever the latch holds (no hysteresis)
Nsln  SL   OL  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ 1 fin: only resets SL while CLK is low
Nslp  SL   OL  VDD  VDD pmos_slvt l=20n nfin=3 delvtrand=0  $ 3 fins: SL rises fast and trips early as OL falls
Nrln  RL   OR  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ matched to Nsln
Nrlp  RL   OR  VDD  VDD pmos_slvt l=20n nfin=3 delvtrand=0  $ matched to Nslp
* set-reset latch, two NOR2: Q = !(RL | QB), QB = !(SL | Q)
Nqn1  Q    RL  VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0  $ resets Q: 2 fins drive the kit inverter (3 fins)
Nqn2  Q    QB  VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0  $ holds Q low
Nqp1  QM   QB  VDD  VDD pmos_slvt l=20n nfin=4 delvtrand=0  $ series pull-up, 4 fins: Q rises as fast as it falls
Nqp2  Q    RL  QM   VDD pmos_slvt l=20n nfin=4 delvtrand=0  $ series with Nqp1
Nbn1  QB   SL  VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0  $ mirror of the Q gate, so SL and RL see equal loads
Nbn2  QB   Q   VSS  VSS nmos_slvt l=20n nfin=2 delvtrand=0  $ holds QB low
Nbp1  QBM  Q   VDD  VDD pmos_slvt l=20n nfin=4 delvtrand=0  $ matched to Nqp1
Nbp2  QB   SL  QBM  VDD pmos_slvt l=20n nfin=4 delvtrand=0  $ matched to Nqp2
* dummy on QB equal to the logic's kit inverter on Q, so both latch edges are alike; drains on the
* rails, because an output node with only its wire load rings under trap at ff
Ndqn  VSS  QB  VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ dummy: gate load as INVx1 (3 fins)
Ndqp  VDD  QB  VDD  VDD pmos_slvt l=20n nfin=3 delvtrand=0  $ dummy: gate load as INVx1 (3 fins)
* wire loads on every net the block owns
Cw_bp   BP   VSS {0.15f*wire*cscale}
Cw_bn   BN   VSS {0.15f*wire*cscale}
Cw_ap   AP   VSS {0.15f*wire*cscale}
Cw_an   AN   VSS {0.15f*wire*cscale}
Cw_tail TAIL VSS {0.15f*wire*cscale}
Cw_xp   XP   VSS {0.15f*wire*cscale}
Cw_xn   XN   VSS {0.15f*wire*cscale}
Cw_ol   OL   VSS {0.15f*wire*cscale}
Cw_or   OR   VSS {0.15f*wire*cscale}
Cw_sl   SL   VSS {0.15f*wire*cscale}
Cw_rl   RL   VSS {0.15f*wire*cscale}
Cw_qm   QM   VSS {0.15f*wire*cscale}
Cw_qbm  QBM  VSS {0.15f*wire*cscale}
Cw_qb   QB   VSS {0.15f*wire*cscale}
Cw_q    Q    VSS {0.15f*wire*cscale}
.ends jw_sampler
