* jw_buf: phase buffer, one a ring node (eight identical copies). IN swings 0..VDDR (~0.6 V,
* 4 GHz); OUT is full swing on VDD into a fanout-of-four load. Two stages, net non-inverting:
*   INB = !IN           first stage: the only load on the ring node, fixed whatever EN does
*   OUT = !(INB | ENLB) second stage: a NOR2 that is the gate of the enable
* Glitch-free enable: EN passes two C2MOS latches, a master transparent while IN is high and a
* slave transparent while IN is low (OUT already low), which drives the gate. ENLB so changes only
* while IN is low, from a value that had the whole high half-cycle to settle: OUT starts and stops
* on whole cycles, stays low while disabled, and EN may change at any time (it is asynchronous to
* the ring while the loop is out of lock). The first stage and the latches keep running while
* disabled, so the ring's load does not change.
*.pininfo VDD:B VSS:B IN:I EN:I OUT:O
.subckt jw_buf VDD VSS IN EN OUT
* first stage: threshold at ~VDDR/2, so the 0..VDDR swing keeps its duty cycle
Nn1  INB  IN   VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ 3+3 fins on the ring node; drives ~15 fins (FO ~5)
Np1  INB  IN   VDD  VDD pmos_lvt  l=20n nfin=3 delvtrand=0  $ LVT: threshold 0.30 V (VDDR/2) on VDD, and off at IN = VDDR
* clock of the latches: CKN = !INB
Nckn CKN  INB  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ 1 fin: drives four 1-fin gates only
Nckp CKN  INB  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ matched to Nckn
* master latch, transparent while INB = 0 (IN high): ENMB = !EN, ENM = EN
Nm1p MPM  EN   VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ 1 fin: ENMB has 125 ps to settle
Nm2p ENMB INB  MPM  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch, on while INB = 0
Nm2n ENMB CKN  MNM  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch, on while CKN = 1
Nm1n MNM  EN   VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ 1 fin, as Nm1p
Nmin ENM  ENMB VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ 1-fin inverter: ENM for the keeper and the slave
Nmip ENM  ENMB VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ matched to Nmin
* master keeper, active while INB = 1: ENMB = !ENM
Nk1p KPM  ENM  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ 1 fin: holds ENMB through IN low
Nk2p ENMB CKN  KPM  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch, on while CKN = 0
Nk2n ENMB INB  KNM  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch, on while INB = 1
Nk1n KNM  ENM  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ 1 fin, as Nk1p
* slave latch, transparent while INB = 1 (IN low): ENLB = !ENM
Nd1p DPM  ENM  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ 1 fin: ENLB has 125 ps to settle
Nd2p ENLB CKN  DPM  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch, on while CKN = 0
Nd2n ENLB INB  DNM  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch, on while INB = 1
Nd1n DNM  ENM  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ 1 fin, as Nd1p
Nlin ENL  ENLB VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ 1-fin inverter: ENL for the keeper
Nlip ENL  ENLB VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ matched to Nlin
* slave keeper, active while INB = 0: ENLB = !ENL
Nf1p FPM  ENL  VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ 1 fin: holds ENLB through IN high
Nf2p ENLB INB  FPM  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch, on while INB = 0
Nf2n ENLB CKN  FNM  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch, on while CKN = 1
Nf1n FNM  ENL  VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ 1 fin, as Nf1p
* output stage: NOR2(INB, ENLB), as strong as a kit INVx1 (3 fins); INB next to OUT, ENLB next to VDD
Non1 OUT  INB  VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ 3 fins: falls into the FO4 load (4 x INVx1)
Non2 OUT  ENLB VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ 1 fin: only holds OUT low while disabled
Nop1 OM   ENLB VDD  VDD pmos_slvt l=20n nfin=6 delvtrand=0  $ series pair of 6 fins ~ one 3-fin PMOS: rise = fall
Nop2 OUT  INB  OM   VDD pmos_slvt l=20n nfin=6 delvtrand=0  $ series with Nop1, switching device next to OUT
* wire loads on every net the block owns
Cw_inb  INB  VSS {0.15f*wire*cscale}
Cw_ckn  CKN  VSS {0.15f*wire*cscale}
Cw_mpm  MPM  VSS {0.15f*wire*cscale}
Cw_mnm  MNM  VSS {0.15f*wire*cscale}
Cw_enmb ENMB VSS {0.15f*wire*cscale}
Cw_enm  ENM  VSS {0.15f*wire*cscale}
Cw_kpm  KPM  VSS {0.15f*wire*cscale}
Cw_knm  KNM  VSS {0.15f*wire*cscale}
Cw_dpm  DPM  VSS {0.15f*wire*cscale}
Cw_dnm  DNM  VSS {0.15f*wire*cscale}
Cw_enlb ENLB VSS {0.15f*wire*cscale}
Cw_enl  ENL  VSS {0.15f*wire*cscale}
Cw_fpm  FPM  VSS {0.15f*wire*cscale}
Cw_fnm  FNM  VSS {0.15f*wire*cscale}
Cw_om   OM   VSS {0.15f*wire*cscale}
Cw_out  OUT  VSS {0.15f*wire*cscale}
.ends jw_buf
