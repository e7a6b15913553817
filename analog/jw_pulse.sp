* jw_pulse: the injection window and the sampler's clock, timed by a replica of the ring.
* REF (full swing on VDD) enters a shaping stage and three replica ring stages on VDDP, all
* four loaded like ring nodes (same band and fine codes, a tied-off jw_inj, a jw_tap and a
* phase-buffer dummy on each node), so d1 - d0 and d2 - d1 are each one ring stage delay
* and d2 - d0 = T/4 at every band and corner. The shaping stage gives R0 ring-like input
* edges: driven from REF's inverters, R0's taps had D0B 1.8 ps ahead of D0 while D1B trailed
* D1 by 1.8 ps, which moved SCLK (timed from D0B) 3.6 ps against the boundary (from D1B). On REF's rising edge R0P, R1N and R2P fall,
* so their taps D0, D1, D2 rise at d0, d1, d2; the taps of R0N, R1P, R2N (D0B, D1B, D2B)
* are the complements.
*   UP  = d0 & !d1 & EN:  NAND3(D0, D1B, EN) and three inverters (fan-out ~3 each)
*   UPB = its complement: NOR3(D0B, D1, ENB) and the same three inverters
*   DN  = d1 & !d2 & EN:  NAND3(D1, D2B, EN) ...;  DNB: NOR3(D1B, D2, ENB) ...
*   SCLK = d0 through DNB's gate chain made lighter (an inverter in the NOR3's place, a 16-fin
*          driver with no jw_inj load), then a jw_tap, the copy of the tap through which the
*          sampler sees stage 3. The sampler's own input buffers cancel its aperture, so it
*          balances where the ring's stage 3 crosses about one gate chain after d0, with stage 0
*          falling at the window's boundary. T0..T7 trim SCLK later by about 0.07 ps a code
*          through gate loads on SXB. The chain is short enough that the balance meets the
*          zero-work point near mid-code at every corner.
*   REL: a static latch; high while ARM is low, cleared once ARM is high by the window one stage
*   before d0 (the shaping stage's tap TSHN & !d0), so that the release tracks the stage delay.
*   RELB is its complement, one inverter later.
* On REF's falling edge the taps fall in the same order, so no window opens. Every tap drives
* two 12-fin gate inputs (or 7 + 7 gate-only dummies for one) and 2 NMOS fins (REL's stack or a
* dummy), so that both halves open on time. D2 and D2B still switch 1.2-1.7 ps after D1 and D1B
* (tt), so the DN half is that much longer. We keep it: 4 + 4 dummies there even the halves out
* but raise the response's kick from 0.130 to 0.140 (tt). F0..F2 are not used: on the ring they act on
* stage 0 alone, so on a two-stage replica they would be worth 1/4 of an LSB.
*.pininfo VDD:B VSS:B VDDP:B REF:I EN:I ARM:I B0:I B1:I B2:I B3:I B4:I F0:I F1:I F2:I F3:I F4:I F5:I F6:I F7:I F8:I F9:I F10:I T0:I T1:I T2:I T3:I T4:I T5:I T6:I T7:I UP:O DN:O UPB:O DNB:O SCLK:O REL:O RELB:O
.subckt jw_pulse VDD VSS VDDP REF EN ARM B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10
+ T0 T1 T2 T3 T4 T5 T6 T7 UP DN UPB DNB SCLK REL RELB
* --- input split: RB = !REF (one inverter), RT = REF (two), into the shaping stage (crossed, so
* SHP rises and R0P falls on REF's rising edge)
Nrbn  RB   REF  VSS  VSS  nmos_slvt l=20n nfin=4 delvtrand=0 $ 4 fins: RB = !REF drives the shaper's INN (3.4 fF) alone
Nrbp  RB   REF  VDD  VDD  pmos_slvt l=20n nfin=4 delvtrand=0 $ matched to Nrbn
Nrxn  RX   REF  VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ 2 fins: first of RT's two inverters
Nrxp  RX   REF  VDD  VDD  pmos_slvt l=20n nfin=2 delvtrand=0 $ matched to Nrxn
Nrtn  RT   RX   VSS  VSS  nmos_slvt l=20n nfin=6 delvtrand=0 $ 6 fins: RT = REF drives the shaper's INP; sized so the shaper's pair crosses with the ring's own P/N skew
Nrtp  RT   RX   VDD  VDD  pmos_slvt l=20n nfin=6 delvtrand=0 $ matched to Nrtn
* --- shaping stage and three replica stages on VDDP, loaded like ring nodes
Xsh VDDP VSS RB RT SHP SHN VSS VDD jw_stage
Xs0 VDDP VSS SHP SHN R0P R0N VSS VDD jw_stage
Xs1 VDDP VSS R0P R0N R1P R1N VSS VDD jw_stage
Xs2 VDDP VSS R1P R1N R2P R2N VSS VDD jw_stage
Xish SHP SHN VSS VSS VDD VDD VSS jw_inj
Xi0 R0P R0N VSS VSS VDD VDD VSS jw_inj
Xi1 R1P R1N VSS VSS VDD VDD VSS jw_inj
Xi2 R2P R2N VSS VSS VDD VDD VSS jw_inj
Xbshp VDD VSS SHP B0 B1 B2 B3 B4 jw_cband
Xbshn VDD VSS SHN B0 B1 B2 B3 B4 jw_cband
Xb0p VDD VSS R0P B0 B1 B2 B3 B4 jw_cband
Xb0n VDD VSS R0N B0 B1 B2 B3 B4 jw_cband
Xb1p VDD VSS R1P B0 B1 B2 B3 B4 jw_cband
Xb1n VDD VSS R1N B0 B1 B2 B3 B4 jw_cband
Xb2p VDD VSS R2P B0 B1 B2 B3 B4 jw_cband
Xb2n VDD VSS R2N B0 B1 B2 B3 B4 jw_cband
Xfshp VDD VSS SHP VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xfshn VDD VSS SHN VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf0p VDD VSS R0P VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf0n VDD VSS R0N VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf1p VDD VSS R1P VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf1n VDD VSS R1N VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf2p VDD VSS R2P VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf2n VDD VSS R2N VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xtshp VDD VSS SHP TSHP jw_tap
Xtshn VDD VSS SHN TSHN jw_tap
Xt0p VDD VSS R0P D0 jw_tap
Xt0n VDD VSS R0N D0B jw_tap
Xt1p VDD VSS R1P D1B jw_tap
Xt1n VDD VSS R1N D1 jw_tap
Xt2p VDD VSS R2P D2 jw_tap
Xt2n VDD VSS R2N D2B jw_tap
* phase-buffer dummies: each ring pair also drives a jw_buf's cross-coupled first stage, whose
* outputs drive about 16 fins in the real cell. Here each drives the gates of 9+9 fins with their
* drains on the rails, because an inverter's output with only its wire load rings under trap at ff
* and stops it. Without the inverter's Miller charge a gate takes 1/7 to 1/5 less charge, hence 9 for 8.
NznSp ZSP  SHP  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
NzpSp ZSP  SHP  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
NzkpSp ZSN ZSP VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
NzknSp ZSN ZSP VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
NzlnSp VSS ZSP VSS VSS nmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
NzlpSp VDD ZSP VDD VDD pmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
NznSn ZSN  SHN  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
NzpSn ZSN  SHN  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
NzkpSn ZSP ZSN VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
NzknSn ZSP ZSN VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
NzlnSn VSS ZSN VSS VSS nmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
NzlpSn VDD ZSN VDD VDD pmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
Nzn0p Z0P  R0P  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's Nn1p: 3+3 fins on the node
Nzp0p Z0P  R0P  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's Np1p
Nzkp0p Z0N Z0P VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ as jw_buf's keepers, 1 fin
Nzkn0p Z0N Z0P VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln0p VSS Z0P VSS VSS nmos_slvt l=20n nfin=9 delvtrand=0 $ 9+9 gates: the ~16 fins jw_buf's first stage drives
Nzlp0p VDD Z0P VDD VDD pmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
Nzn0n Z0N  R0N  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzp0n Z0N  R0N  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzkp0n Z0P Z0N VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzkn0n Z0P Z0N VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln0n VSS Z0N VSS VSS nmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
Nzlp0n VDD Z0N VDD VDD pmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
Nzn1p Z1P  R1P  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzp1p Z1P  R1P  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzkp1p Z1N Z1P VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzkn1p Z1N Z1P VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln1p VSS Z1P VSS VSS nmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
Nzlp1p VDD Z1P VDD VDD pmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
Nzn1n Z1N  R1N  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzp1n Z1N  R1N  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzkp1n Z1P Z1N VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzkn1n Z1P Z1N VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln1n VSS Z1N VSS VSS nmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
Nzlp1n VDD Z1N VDD VDD pmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
Nzn2p Z2P  R2P  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzp2p Z2P  R2P  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzkp2p Z2N Z2P VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzkn2p Z2N Z2P VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln2p VSS Z2P VSS VSS nmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
Nzlp2p VDD Z2P VDD VDD pmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
Nzn2n Z2N  R2N  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzp2n Z2N  R2N  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzkp2n Z2P Z2N VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzkn2n Z2P Z2N VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln2n VSS Z2N VSS VSS nmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
Nzlp2n VDD Z2N VDD VDD pmos_slvt l=20n nfin=9 delvtrand=0 $ INB's load
* --- the next stage's input on the last pair, as every ring node drives one
Nxn2p X2P  R2P  VSS  VSS  nmos_slvt l=40n nfin=16 delvtrand=0 $ as a jw_stage driver NMOS (16 fins, 2x L), its own output
Nxp2p X2P  R2P  VDDP VDDP pmos_slvt l=40n nfin=20 delvtrand=0 $ as a jw_stage driver PMOS (20 fins, 2x L)
Nxn2n X2N  R2N  VSS  VSS  nmos_slvt l=40n nfin=16 delvtrand=0 $ as a jw_stage driver NMOS (16 fins, 2x L), its own output
Nxp2n X2N  R2N  VDDP VDDP pmos_slvt l=40n nfin=20 delvtrand=0 $ as a jw_stage driver PMOS (20 fins, 2x L)
* --- tap-load dummies: 7 + 7 gate fins (drains on the rails as above) stand in for a 12-fin gate
* input on D0, D2 and D2B, and 2 NMOS fins for REL's stack on every tap but D0B (TSHN carries the
* stack's other gate, TSHP its dummy). Without the 2-fin dummies D0B switched 0.7 ps and D1 0.35 ps
* early (tt).
Nyn0 VSS D0 VSS  VSS  nmos_slvt l=20n nfin=7 delvtrand=0 $ gate load only
Nyp0 VDD D0 VDD  VDD  pmos_slvt l=20n nfin=7 delvtrand=0 $ gate load only
Nyn2 VSS D2 VSS  VSS  nmos_slvt l=20n nfin=7 delvtrand=0 $ gate load only
Nyp2 VDD D2 VDD  VDD  pmos_slvt l=20n nfin=7 delvtrand=0 $ gate load only
Nyn2b VSS D2B VSS  VSS  nmos_slvt l=20n nfin=7 delvtrand=0 $ gate load only
Nyp2b VDD D2B VDD  VDD  pmos_slvt l=20n nfin=7 delvtrand=0 $ gate load only
Nyn0s VSS D0  VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ as Nrl2 on D0B
Nyn1b VSS D1B VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ as Nrl2 on D0B
Nynsh VSS TSHP VSS VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ as Nrl1 on TSHN
Nyn1  VSS D1  VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ as Nrl2 on D1B
Nyn2s VSS D2  VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ as Nrl1
Nyn2r VSS D2B VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ as Nrl2
* --- enable
Nenn  ENB  EN   VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ static
Nenp  ENB  EN   VDD  VDD  pmos_slvt l=20n nfin=2 delvtrand=0 $ static
* --- UP and UPB
Nuan1 UX   D0   UX1  VSS  nmos_slvt l=20n nfin=9 delvtrand=0 $ NAND3 stack, 9 fins each = the NOR3's 9-fin PMOS stack
Nuan2 UX1  D1B  UX2  VSS  nmos_slvt l=20n nfin=9 delvtrand=0 $ NAND3 stack
Nuan3 UX2  EN   VSS  VSS  nmos_slvt l=20n nfin=9 delvtrand=0 $ NAND3 stack, static input at the bottom
Nuap1 UX   D0   VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ NAND3 pull-up: = the NOR3's NMOS
Nuap2 UX   D1B  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ NAND3 pull-up: = the NOR3's NMOS
Nuap3 UX   EN   VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ NAND3 pull-up: = the NOR3's NMOS
Nubn1 UXA  UX   VSS  VSS  nmos_slvt l=20n nfin=6 delvtrand=0 $ fan-out ~3
Nubp1 UXA  UX   VDD  VDD  pmos_slvt l=20n nfin=6 delvtrand=0 $ matched to the NMOS
Nubn2 UXB  UXA  VSS  VSS  nmos_slvt l=20n nfin=20 delvtrand=0 $ fan-out ~3
Nubp2 UXB  UXA  VDD  VDD  pmos_slvt l=20n nfin=20 delvtrand=0 $ matched to the NMOS
Nubn3 UP   UXB  VSS  VSS  nmos_slvt l=20n nfin=64 delvtrand=0 $ 64 fins: UP is the rail of jw_inj's UP devices
Nubp3 UP   UXB  VDD  VDD  pmos_slvt l=20n nfin=64 delvtrand=0 $ matched to the NMOS
Nvap1 VX   D0B  VX1  VDD  pmos_slvt l=20n nfin=9 delvtrand=0 $ NOR3 stack, 9 fins each
Nvap2 VX1  D1   VX2  VDD  pmos_slvt l=20n nfin=9 delvtrand=0 $ NOR3 stack
Nvap3 VX2  ENB  VDD  VDD  pmos_slvt l=20n nfin=9 delvtrand=0 $ NOR3 stack, static input at the top
Nvan1 VX   D0B  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ NOR3 pull-down
Nvan2 VX   D1   VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ NOR3 pull-down
Nvan3 VX   ENB  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ NOR3 pull-down
Nvbn1 VXA  VX   VSS  VSS  nmos_slvt l=20n nfin=6 delvtrand=0 $ fan-out ~3
Nvbp1 VXA  VX   VDD  VDD  pmos_slvt l=20n nfin=6 delvtrand=0 $ matched to the NMOS
Nvbn2 VXB  VXA  VSS  VSS  nmos_slvt l=20n nfin=20 delvtrand=0 $ fan-out ~3
Nvbp2 VXB  VXA  VDD  VDD  pmos_slvt l=20n nfin=20 delvtrand=0 $ matched to the NMOS
Nvbn3 UPB  VXB  VSS  VSS  nmos_slvt l=20n nfin=64 delvtrand=0 $ 64 fins: as UP's driver
Nvbp3 UPB  VXB  VDD  VDD  pmos_slvt l=20n nfin=64 delvtrand=0 $ matched to the NMOS
* --- DN and DNB
Ndan1 DX   D1   DX1  VSS  nmos_slvt l=20n nfin=9 delvtrand=0 $ NAND3 stack, 9 fins each = the NOR3's 9-fin PMOS stack
Ndan2 DX1  D2B  DX2  VSS  nmos_slvt l=20n nfin=9 delvtrand=0 $ NAND3 stack
Ndan3 DX2  EN   VSS  VSS  nmos_slvt l=20n nfin=9 delvtrand=0 $ NAND3 stack, static input at the bottom
Ndap1 DX   D1   VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ NAND3 pull-up: = the NOR3's NMOS
Ndap2 DX   D2B  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ NAND3 pull-up: = the NOR3's NMOS
Ndap3 DX   EN   VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ NAND3 pull-up: = the NOR3's NMOS
Ndbn1 DXA  DX   VSS  VSS  nmos_slvt l=20n nfin=6 delvtrand=0 $ fan-out ~3
Ndbp1 DXA  DX   VDD  VDD  pmos_slvt l=20n nfin=6 delvtrand=0 $ matched to the NMOS
Ndbn2 DXB  DXA  VSS  VSS  nmos_slvt l=20n nfin=20 delvtrand=0 $ fan-out ~3
Ndbp2 DXB  DXA  VDD  VDD  pmos_slvt l=20n nfin=20 delvtrand=0 $ matched to the NMOS
Ndbn3 DN   DXB  VSS  VSS  nmos_slvt l=20n nfin=64 delvtrand=0 $ 64 fins: DN is the rail of jw_inj's DN devices
Ndbp3 DN   DXB  VDD  VDD  pmos_slvt l=20n nfin=64 delvtrand=0 $ matched to the NMOS
Neap1 EX   D1B  EX1  VDD  pmos_slvt l=20n nfin=9 delvtrand=0 $ NOR3 stack, 9 fins each
Neap2 EX1  D2   EX2  VDD  pmos_slvt l=20n nfin=9 delvtrand=0 $ NOR3 stack
Neap3 EX2  ENB  VDD  VDD  pmos_slvt l=20n nfin=9 delvtrand=0 $ NOR3 stack, static input at the top
Nean1 EX   D1B  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ NOR3 pull-down
Nean2 EX   D2   VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ NOR3 pull-down
Nean3 EX   ENB  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ NOR3 pull-down
Nebn1 EXA  EX   VSS  VSS  nmos_slvt l=20n nfin=6 delvtrand=0 $ fan-out ~3
Nebp1 EXA  EX   VDD  VDD  pmos_slvt l=20n nfin=6 delvtrand=0 $ matched to the NMOS
Nebn2 EXB  EXA  VSS  VSS  nmos_slvt l=20n nfin=20 delvtrand=0 $ fan-out ~3
Nebp2 EXB  EXA  VDD  VDD  pmos_slvt l=20n nfin=20 delvtrand=0 $ matched to the NMOS
Nebn3 DNB  EXB  VSS  VSS  nmos_slvt l=20n nfin=64 delvtrand=0 $ 64 fins: as DN's driver
Nebp3 DNB  EXB  VDD  VDD  pmos_slvt l=20n nfin=64 delvtrand=0 $ matched to the NMOS
* --- SCLK: d0 through DNB's inverters, made lighter so that the needed trim code sits near
* mid-code. Code 0 comes 3.3 ps sooner after d0 than through the full copy (tt).
Nsap1 SX   D0B  VDD  VDD  pmos_slvt l=20n nfin=9 delvtrand=0 $ 9 + 3 fins: D0B sees a NOR3 input, as D1B does at Neap1
Nsan1 SX   D0B  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as Nean1; no stack, 0.5 ps
Nsbn1 SXA  SX   VSS  VSS  nmos_slvt l=20n nfin=8 delvtrand=0 $ 8 fins, not 6: SX has no stack to drive it, 0.5 ps
Nsbp1 SXA  SX   VDD  VDD  pmos_slvt l=20n nfin=8 delvtrand=0 $ matched to the NMOS
Nsbn2 SXB  SXA  VSS  VSS  nmos_slvt l=20n nfin=20 delvtrand=0 $ as Nebn2: its drive sets the trim's step
Nsbp2 SXB  SXA  VDD  VDD  pmos_slvt l=20n nfin=20 delvtrand=0 $ as Nebp2
Nsbn3 SY   SXB  VSS  VSS  nmos_slvt l=20n nfin=16 delvtrand=0 $ 16 fins for the tap alone: 96 fewer on SXB, 2.3 ps
Nsbp3 SY   SXB  VDD  VDD  pmos_slvt l=20n nfin=16 delvtrand=0 $ matched to the NMOS
Xts VDD VSS SY SCLK jw_tap
* --- SCLK trim: PMOS gate loads on SXB, each with source and drain on a line that sits at VDD
* while its bit is on (the gate's channel then inverts as SXB rises) and at VSS while it is off.
* T0..T4 are binary; T5..T7 switch seven equal 32-fin segments through a thermometer decode, so
* that a carry at a multiple of 32 never trades one large device for many small ones. Each line's
* driver has one fin for two load fins, so that every on line sags by the same share while SXB
* switches and each bit weighs what its fins say.
Ntb0n TB0 T0 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ static: T0 inverted, 1 fin
Ntb0p TB0 T0 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ matched to the NMOS
Ntl0n TL0 TB0 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ line TL0: 1 fin, the smallest, for 1 load fin
Ntl0p TL0 TB0 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ matched to the NMOS
Ntb1n TB1 T1 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ static: T1 inverted, 1 fin
Ntb1p TB1 T1 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ matched to the NMOS
Ntl1n TL1 TB1 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ line TL1: 1 fin for 2 load fins
Ntl1p TL1 TB1 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ matched to the NMOS
Ntb2n TB2 T2 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ static: T2 inverted, 1 fin
Ntb2p TB2 T2 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ matched to the NMOS
Ntl2n TL2 TB2 VSS VSS nmos_slvt l=20n nfin=2 delvtrand=0 $ line TL2: 2 fins for 4 load fins
Ntl2p TL2 TB2 VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0 $ matched to the NMOS
Ntb3n TB3 T3 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ static: T3 inverted, 1 fin
Ntb3p TB3 T3 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ matched to the NMOS
Ntl3n TL3 TB3 VSS VSS nmos_slvt l=20n nfin=4 delvtrand=0 $ line TL3: 4 fins for 8 load fins
Ntl3p TL3 TB3 VDD VDD pmos_slvt l=20n nfin=4 delvtrand=0 $ matched to the NMOS
Ntb4n TB4 T4 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ static: T4 inverted, 1 fin
Ntb4p TB4 T4 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ matched to the NMOS
Ntl4n TL4 TB4 VSS VSS nmos_slvt l=20n nfin=8 delvtrand=0 $ line TL4: 8 fins for 16 load fins
Ntl4p TL4 TB4 VDD VDD pmos_slvt l=20n nfin=8 delvtrand=0 $ matched to the NMOS
* segment 0 (NOR3): Q0B low from code 32
Nq0a Q0B T5 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq0b Q0B T6 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq0c Q0B T7 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq0d Q0B T5 Q0X1 VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq0e Q0X1 T6 Q0X2 VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq0f Q0X2 T7 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nts0n TS0 Q0B VSS VSS nmos_slvt l=20n nfin=16 delvtrand=0 $ line: 16 fins for 32 load fins
Nts0p TS0 Q0B VDD VDD pmos_slvt l=20n nfin=16 delvtrand=0 $ matched to the NMOS
* segment 1 (NOR2): Q1B low from code 64
Nq1a Q1B T6 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq1b Q1B T7 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq1c Q1B T6 Q1X1 VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq1d Q1X1 T7 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nts1n TS1 Q1B VSS VSS nmos_slvt l=20n nfin=16 delvtrand=0 $ line: 16 fins for 32 load fins
Nts1p TS1 Q1B VDD VDD pmos_slvt l=20n nfin=16 delvtrand=0 $ matched to the NMOS
* segment 2 (AOI21): Q2B low from code 96
Nq2a Q2B T5 Q2X1 VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq2b Q2X1 T6 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq2c Q2B T7 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq2d Q2B T7 Q2X2 VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq2e Q2X2 T5 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq2f Q2X2 T6 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nts2n TS2 Q2B VSS VSS nmos_slvt l=20n nfin=16 delvtrand=0 $ line: 16 fins for 32 load fins
Nts2p TS2 Q2B VDD VDD pmos_slvt l=20n nfin=16 delvtrand=0 $ matched to the NMOS
* segment 3: Q3B low from code 128
Nq3n Q3B T7 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq3p Q3B T7 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nts3n TS3 Q3B VSS VSS nmos_slvt l=20n nfin=16 delvtrand=0 $ line: 16 fins for 32 load fins
Nts3p TS3 Q3B VDD VDD pmos_slvt l=20n nfin=16 delvtrand=0 $ matched to the NMOS
* segment 4 (OAI21): Q4B low from code 160
Nq4a Q4B T7 Q4X1 VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq4b Q4X1 T5 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq4c Q4X1 T6 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq4d Q4B T7 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq4e Q4B T5 Q4X2 VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq4f Q4X2 T6 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nts4n TS4 Q4B VSS VSS nmos_slvt l=20n nfin=16 delvtrand=0 $ line: 16 fins for 32 load fins
Nts4p TS4 Q4B VDD VDD pmos_slvt l=20n nfin=16 delvtrand=0 $ matched to the NMOS
* segment 5 (NAND2): Q5B low from code 192
Nq5a Q5B T6 Q5X1 VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq5b Q5X1 T7 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq5c Q5B T6 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq5d Q5B T7 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nts5n TS5 Q5B VSS VSS nmos_slvt l=20n nfin=16 delvtrand=0 $ line: 16 fins for 32 load fins
Nts5p TS5 Q5B VDD VDD pmos_slvt l=20n nfin=16 delvtrand=0 $ matched to the NMOS
* segment 6 (NAND3): Q6B low from code 224
Nq6a Q6B T5 Q6X1 VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq6b Q6X1 T6 Q6X2 VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq6c Q6X2 T7 VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq6d Q6B T5 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq6e Q6B T6 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nq6f Q6B T7 VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ decode, static: 1 fin
Nts6n TS6 Q6B VSS VSS nmos_slvt l=20n nfin=16 delvtrand=0 $ line: 16 fins for 32 load fins
Nts6p TS6 Q6B VDD VDD pmos_slvt l=20n nfin=16 delvtrand=0 $ matched to the NMOS
* loads: only SCLK's copy drives SXB
Nlt0 TL0 SXB TL0 VDD pmos_slvt l=80n nfin=1 delvtrand=0 $ bit 0: 1 fin at 4x L (0.07 ps at tt); 4x L quadruples the on load while the off load, the bank's base delay, grows far less
Nlt1 TL1 SXB TL1 VDD pmos_slvt l=80n nfin=2 delvtrand=0 $ bit 1: 2 fin(s) at 4x L, one fin a code
Nlt2 TL2 SXB TL2 VDD pmos_slvt l=80n nfin=4 delvtrand=0 $ bit 2: 4 fin(s) at 4x L, one fin a code
Nlt3 TL3 SXB TL3 VDD pmos_slvt l=80n nfin=8 delvtrand=0 $ bit 3: 8 fin(s) at 4x L, one fin a code
Nlt4 TL4 SXB TL4 VDD pmos_slvt l=80n nfin=16 delvtrand=0 $ bit 4: 16 fin(s) at 4x L, one fin a code
Nls0 TS0 SXB TS0 VDD pmos_slvt l=80n nfin=32 delvtrand=0 $ segment: 32 fins at 4x L, one device a segment so every segment matches
Nls1 TS1 SXB TS1 VDD pmos_slvt l=80n nfin=32 delvtrand=0 $ segment: 32 fins at 4x L, one device a segment so every segment matches
Nls2 TS2 SXB TS2 VDD pmos_slvt l=80n nfin=32 delvtrand=0 $ segment: 32 fins at 4x L, one device a segment so every segment matches
Nls3 TS3 SXB TS3 VDD pmos_slvt l=80n nfin=32 delvtrand=0 $ segment: 32 fins at 4x L, one device a segment so every segment matches
Nls4 TS4 SXB TS4 VDD pmos_slvt l=80n nfin=32 delvtrand=0 $ segment: 32 fins at 4x L, one device a segment so every segment matches
Nls5 TS5 SXB TS5 VDD pmos_slvt l=80n nfin=32 delvtrand=0 $ segment: 32 fins at 4x L, one device a segment so every segment matches
Nls6 TS6 SXB TS6 VDD pmos_slvt l=80n nfin=32 delvtrand=0 $ segment: 32 fins at 4x L, one device a segment so every segment matches
Cw_tb0 TB0 VSS {0.15f*wire*cscale}
Cw_tl0 TL0 VSS {0.15f*wire*cscale}
Cw_tb1 TB1 VSS {0.15f*wire*cscale}
Cw_tl1 TL1 VSS {0.15f*wire*cscale}
Cw_tb2 TB2 VSS {0.15f*wire*cscale}
Cw_tl2 TL2 VSS {0.15f*wire*cscale}
Cw_tb3 TB3 VSS {0.15f*wire*cscale}
Cw_tl3 TL3 VSS {0.15f*wire*cscale}
Cw_tb4 TB4 VSS {0.15f*wire*cscale}
Cw_tl4 TL4 VSS {0.15f*wire*cscale}
Cw_q0b Q0B VSS {0.15f*wire*cscale}
Cw_q0x1 Q0X1 VSS {0.15f*wire*cscale}
Cw_q0x2 Q0X2 VSS {0.15f*wire*cscale}
Cw_ts0 TS0 VSS {0.15f*wire*cscale}
Cw_q1b Q1B VSS {0.15f*wire*cscale}
Cw_q1x1 Q1X1 VSS {0.15f*wire*cscale}
Cw_ts1 TS1 VSS {0.15f*wire*cscale}
Cw_q2b Q2B VSS {0.15f*wire*cscale}
Cw_q2x1 Q2X1 VSS {0.15f*wire*cscale}
Cw_q2x2 Q2X2 VSS {0.15f*wire*cscale}
Cw_ts2 TS2 VSS {0.15f*wire*cscale}
Cw_q3b Q3B VSS {0.15f*wire*cscale}
Cw_ts3 TS3 VSS {0.15f*wire*cscale}
Cw_q4b Q4B VSS {0.15f*wire*cscale}
Cw_q4x1 Q4X1 VSS {0.15f*wire*cscale}
Cw_q4x2 Q4X2 VSS {0.15f*wire*cscale}
Cw_ts4 TS4 VSS {0.15f*wire*cscale}
Cw_q5b Q5B VSS {0.15f*wire*cscale}
Cw_q5x1 Q5X1 VSS {0.15f*wire*cscale}
Cw_ts5 TS5 VSS {0.15f*wire*cscale}
Cw_q6b Q6B VSS {0.15f*wire*cscale}
Cw_q6x1 Q6X1 VSS {0.15f*wire*cscale}
Cw_q6x2 Q6X2 VSS {0.15f*wire*cscale}
Cw_ts6 TS6 VSS {0.15f*wire*cscale}
* --- REL latch
Nrl1  RL   TSHN RL1  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ window stack: clears RL one stage before d0 once ARM is high
Nrl2  RL1  D0B  RL2  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ window stack
Nrl3  RL2  ARM  VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ window stack: off while ARM is low
Nrlp  RL   ARM  VDD  VDD  pmos_slvt l=20n nfin=4 delvtrand=0 $ sets RL (REL high) at once while ARM is low; beats the keeper
Nrkn  RLB  RL   VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ keeper inverter
Nrkp  RLB  RL   VDD  VDD  pmos_slvt l=20n nfin=2 delvtrand=0 $ keeper inverter
Nrfn  RL   RLB  VSS  VSS  nmos_slvt l=80n nfin=1 delvtrand=0 $ weak feedback: 1 fin at 4x L loses to the stack and to Nrlp
Nrfp  RL   RLB  VDD  VDD  pmos_slvt l=80n nfin=1 delvtrand=0 $ weak feedback
Nr1n  RLC  RLB  VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ REL delay: with the window one stage early, two more inverters put the wake's first fall near d1
Nr1p  RLC  RLB  VDD  VDD  pmos_slvt l=20n nfin=2 delvtrand=0 $ matched to Nr1n
Nr2n  RLD  RLC  VSS  VSS  nmos_slvt l=20n nfin=6 delvtrand=0 $ fan-out ~3 to Nro*
Nr2p  RLD  RLC  VDD  VDD  pmos_slvt l=20n nfin=6 delvtrand=0 $ matched to Nr2n
Nron  REL  RLD  VSS  VSS  nmos_slvt l=20n nfin=16 delvtrand=0 $ 16 fins: drives STOP (stage 0's 240-fin header, jw_inj's clamps, RELB's inverter)
Nrop  REL  RLD  VDD  VDD  pmos_slvt l=20n nfin=16 delvtrand=0 $ matched to Nron
Nrbn2 RELB REL  VSS  VSS  nmos_slvt l=20n nfin=8 delvtrand=0 $ RELB: stage 0's footer (192 fins) closes one gate after its header
Nrbp2 RELB REL  VDD  VDD  pmos_slvt l=20n nfin=8 delvtrand=0 $ matched to Nrbn2
Cw_rb RB VSS {0.15f*wire*cscale}
Cw_zsp ZSP VSS {0.15f*wire*cscale}
Cw_zsn ZSN VSS {0.15f*wire*cscale}
Cw_rx RX VSS {0.15f*wire*cscale}
Cw_rt RT VSS {0.15f*wire*cscale}
Cw_enb ENB VSS {0.15f*wire*cscale}
Cw_ux UX VSS {0.15f*wire*cscale}
Cw_ux1 UX1 VSS {0.15f*wire*cscale}
Cw_ux2 UX2 VSS {0.15f*wire*cscale}
Cw_vx VX VSS {0.15f*wire*cscale}
Cw_vx1 VX1 VSS {0.15f*wire*cscale}
Cw_vx2 VX2 VSS {0.15f*wire*cscale}
Cw_dx DX VSS {0.15f*wire*cscale}
Cw_dx1 DX1 VSS {0.15f*wire*cscale}
Cw_dx2 DX2 VSS {0.15f*wire*cscale}
Cw_ex EX VSS {0.15f*wire*cscale}
Cw_ex1 EX1 VSS {0.15f*wire*cscale}
Cw_ex2 EX2 VSS {0.15f*wire*cscale}
Cw_sx SX VSS {0.15f*wire*cscale}
Cw_sy SY VSS {0.15f*wire*cscale}
Cw_x2p X2P VSS {0.15f*wire*cscale}
Cw_x2n X2N VSS {0.15f*wire*cscale}
Cw_rl RL VSS {0.15f*wire*cscale}
Cw_rl1 RL1 VSS {0.15f*wire*cscale}
Cw_rl2 RL2 VSS {0.15f*wire*cscale}
Cw_rlb RLB VSS {0.15f*wire*cscale}
Cw_rlc RLC VSS {0.15f*wire*cscale}
Cw_rld RLD VSS {0.15f*wire*cscale}
Cw_up UP VSS {0.15f*wire*cscale}
Cw_upb UPB VSS {0.15f*wire*cscale}
Cw_dn DN VSS {0.15f*wire*cscale}
Cw_dnb DNB VSS {0.15f*wire*cscale}
Cw_rel REL VSS {0.15f*wire*cscale}
Cw_relb RELB VSS {0.15f*wire*cscale}
Cw_z0p Z0P VSS {0.15f*wire*cscale}
Cw_z0n Z0N VSS {0.15f*wire*cscale}
Cw_z1p Z1P VSS {0.15f*wire*cscale}
Cw_z1n Z1N VSS {0.15f*wire*cscale}
Cw_z2p Z2P VSS {0.15f*wire*cscale}
Cw_z2n Z2N VSS {0.15f*wire*cscale}
Cw_uxa UXA VSS {0.15f*wire*cscale}
Cw_uxb UXB VSS {0.15f*wire*cscale}
Cw_vxa VXA VSS {0.15f*wire*cscale}
Cw_vxb VXB VSS {0.15f*wire*cscale}
Cw_dxa DXA VSS {0.15f*wire*cscale}
Cw_dxb DXB VSS {0.15f*wire*cscale}
Cw_exa EXA VSS {0.15f*wire*cscale}
Cw_exb EXB VSS {0.15f*wire*cscale}
Cw_sxa SXA VSS {0.15f*wire*cscale}
Cw_sxb SXB VSS {0.15f*wire*cscale}
.ends jw_pulse
