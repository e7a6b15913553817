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
*   SCLK = d0 through a copy of DNB's gate chain (NOR3, three inverters, 64-fin driver and a
*          jw_inj load), then a jw_tap, the copy of the tap through which the sampler sees stage 3.
*          The sampler's own input buffers cancel its aperture, so it balances where the ring's
*          stage 3 crosses one gate chain after d0, with stage 0 falling at the window's boundary.
*   REL: a static latch; high while ARM is low, cleared by the d0 & !d1 window once ARM is high.
* On REF's falling edge the taps fall in the same order, so no window opens. The NAND3 and
* NOR3 inputs are 12 fins each and dummies even out the tap loads, so that the taps keep
* equal delays. F0..F2 are not used: on the ring they act on stage 0 alone, so on a
* two-stage replica they would be worth 1/4 of an LSB.
*.pininfo VDD:B VSS:B VDDP:B REF:I EN:I ARM:I B0:I B1:I B2:I B3:I B4:I F0:I F1:I F2:I F3:I F4:I F5:I F6:I F7:I F8:I F9:I F10:I UP:O DN:O UPB:O DNB:O SCLK:O REL:O
.subckt jw_pulse VDD VSS VDDP REF EN ARM B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10
+ UP DN UPB DNB SCLK REL
* --- input split: RB = !REF (one inverter), RT = REF (two), into the shaping stage (crossed, so
* SHP rises and R0P falls on REF's rising edge)
Nrbn  RB   REF  VSS  VSS  nmos_slvt l=20n nfin=4 delvtrand=0 $ 4 fins: RB = !REF drives the shaper's INN (3.4 fF) alone
Nrbp  RB   REF  VDD  VDD  pmos_slvt l=20n nfin=4 delvtrand=0 $ matched to Nrbn
Nrxn  RX   REF  VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ 2 fins: first of RT's two inverters
Nrxp  RX   REF  VDD  VDD  pmos_slvt l=20n nfin=2 delvtrand=0 $ matched to Nrxn
Nrtn  RT   RX   VSS  VSS  nmos_slvt l=20n nfin=6 delvtrand=0 $ 6 fins: RT = REF drives the shaper's INP; sized so the shaper's pair crosses with the ring's own P/N skew
Nrtp  RT   RX   VDD  VDD  pmos_slvt l=20n nfin=6 delvtrand=0 $ matched to Nrtn
* --- shaping stage and three replica stages on VDDP, loaded like ring nodes
Xsh VDDP VSS RB RT SHP SHN jw_stage
Xs0 VDDP VSS SHP SHN R0P R0N jw_stage
Xs1 VDDP VSS R0P R0N R1P R1N jw_stage
Xs2 VDDP VSS R1P R1N R2P R2N jw_stage
Xish SHP SHN VSS VSS VDD VDD VSS jw_inj
Xi0 R0P R0N VSS VSS VDD VDD VSS jw_inj
Xi1 R1P R1N VSS VSS VDD VDD VSS jw_inj
Xi2 R2P R2N VSS VSS VDD VDD VSS jw_inj
Xbshp SHP VSS B0 B1 B2 B3 B4 jw_cband
Xbshn SHN VSS B0 B1 B2 B3 B4 jw_cband
Xb0p R0P VSS B0 B1 B2 B3 B4 jw_cband
Xb0n R0N VSS B0 B1 B2 B3 B4 jw_cband
Xb1p R1P VSS B0 B1 B2 B3 B4 jw_cband
Xb1n R1N VSS B0 B1 B2 B3 B4 jw_cband
Xb2p R2P VSS B0 B1 B2 B3 B4 jw_cband
Xb2n R2N VSS B0 B1 B2 B3 B4 jw_cband
Xfshp SHP VSS VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xfshn SHN VSS VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf0p R0P VSS VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf0n R0N VSS VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf1p R1P VSS VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf1n R1N VSS VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf2p R2P VSS VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf2n R2N VSS VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xtshp VDD VSS SHP TSHP jw_tap
Xtshn VDD VSS SHN TSHN jw_tap
Xt0p VDD VSS R0P D0 jw_tap
Xt0n VDD VSS R0N D0B jw_tap
Xt1p VDD VSS R1P D1B jw_tap
Xt1n VDD VSS R1N D1 jw_tap
Xt2p VDD VSS R2P D2 jw_tap
Xt2n VDD VSS R2N D2B jw_tap
* phase-buffer dummies: each ring pair also drives a jw_buf's cross-coupled first stage, whose
* outputs drive about 16 fins in the real cell (here one 8+8-fin inverter each)
NznSp ZSP  SHP  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
NzpSp ZSP  SHP  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
NzkpSp ZSN ZSP VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
NzknSp ZSN ZSP VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
NzlnSp ZLSP ZSP VSS VSS nmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
NzlpSp ZLSP ZSP VDD VDD pmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
NznSn ZSN  SHN  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
NzpSn ZSN  SHN  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
NzkpSn ZSP ZSN VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
NzknSn ZSP ZSN VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
NzlnSn ZLSN ZSN VSS VSS nmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
NzlpSn ZLSN ZSN VDD VDD pmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
Nzn0p Z0P  R0P  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's Nn1p: 3+3 fins on the node
Nzp0p Z0P  R0P  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's Np1p
Nzkp0p Z0N Z0P VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ as jw_buf's keepers, 1 fin
Nzkn0p Z0N Z0P VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln0p ZL0P Z0P VSS VSS nmos_slvt l=20n nfin=8 delvtrand=0 $ 8+8 fins: the ~16 fins jw_buf's first stage drives
Nzlp0p ZL0P Z0P VDD VDD pmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
Nzn0n Z0N  R0N  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzp0n Z0N  R0N  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzkp0n Z0P Z0N VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzkn0n Z0P Z0N VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln0n ZL0N Z0N VSS VSS nmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
Nzlp0n ZL0N Z0N VDD VDD pmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
Nzn1p Z1P  R1P  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzp1p Z1P  R1P  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzkp1p Z1N Z1P VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzkn1p Z1N Z1P VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln1p ZL1P Z1P VSS VSS nmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
Nzlp1p ZL1P Z1P VDD VDD pmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
Nzn1n Z1N  R1N  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzp1n Z1N  R1N  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzkp1n Z1P Z1N VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzkn1n Z1P Z1N VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln1n ZL1N Z1N VSS VSS nmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
Nzlp1n ZL1N Z1N VDD VDD pmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
Nzn2p Z2P  R2P  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzp2p Z2P  R2P  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzkp2p Z2N Z2P VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzkn2p Z2N Z2P VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln2p ZL2P Z2P VSS VSS nmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
Nzlp2p ZL2P Z2P VDD VDD pmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
Nzn2n Z2N  R2N  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzp2n Z2N  R2N  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ as jw_buf's first stage
Nzkp2n Z2P Z2N VDD VDD pmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzkn2n Z2P Z2N VSS VSS nmos_slvt l=20n nfin=1 delvtrand=0 $ keeper
Nzln2n ZL2N Z2N VSS VSS nmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
Nzlp2n ZL2N Z2N VDD VDD pmos_slvt l=20n nfin=8 delvtrand=0 $ INB's load
* --- the next stage's input on the last pair, as every ring node drives one
Nxn2p X2P  R2P  VSS  VSS  nmos_slvt l=40n nfin=16 delvtrand=0 $ as a jw_stage driver NMOS (16 fins, 2x L), its own output
Nxp2p X2P  R2P  VDDP VDDP pmos_slvt l=40n nfin=20 delvtrand=0 $ as a jw_stage driver PMOS (20 fins, 2x L)
Nxn2n X2N  R2N  VSS  VSS  nmos_slvt l=40n nfin=16 delvtrand=0 $ as a jw_stage driver NMOS (16 fins, 2x L), its own output
Nxp2n X2N  R2N  VDDP VDDP pmos_slvt l=40n nfin=20 delvtrand=0 $ as a jw_stage driver PMOS (20 fins, 2x L)
* --- tap-load dummies (an inverter, 6 + 6 fins, on its own output): every tap drives ~24-26 fins
Nyn0  YD0  D0   VSS  VSS  nmos_slvt l=20n nfin=6 delvtrand=0 $ load only
Nyp0  YD0  D0   VDD  VDD  pmos_slvt l=20n nfin=6 delvtrand=0 $ load only
Nyn2  YD2  D2   VSS  VSS  nmos_slvt l=20n nfin=6 delvtrand=0 $ load only
Nyp2  YD2  D2   VDD  VDD  pmos_slvt l=20n nfin=6 delvtrand=0 $ load only
Nyn2b YD2B D2B  VSS  VSS  nmos_slvt l=20n nfin=6 delvtrand=0 $ load only
Nyp2b YD2B D2B  VDD  VDD  pmos_slvt l=20n nfin=6 delvtrand=0 $ load only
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
* --- SCLK: d0 through the same NOR3, inverters, driver and load as DNB's fall at d1
Nsap1 SX   D0B  SX1  VDD  pmos_slvt l=20n nfin=9 delvtrand=0 $ as Neap1: D0B takes D1B's place in the stack
Nsap2 SX1  VSS  SX2  VDD  pmos_slvt l=20n nfin=9 delvtrand=0 $ as Neap2: D2 is low while the boundary passes
Nsap3 SX2  VSS  VDD  VDD  pmos_slvt l=20n nfin=9 delvtrand=0 $ as Neap3: ENB is low while injection is on
Nsan1 SX   D0B  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as Nean1
Nsan2 SX   VSS  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as Nean2: off, its drain load kept
Nsan3 SX   VSS  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ as Nean3: off, its drain load kept
Nsbn1 SXA  SX   VSS  VSS  nmos_slvt l=20n nfin=6 delvtrand=0 $ as Nebn1
Nsbp1 SXA  SX   VDD  VDD  pmos_slvt l=20n nfin=6 delvtrand=0 $ as Nebp1
Nsbn2 SXB  SXA  VSS  VSS  nmos_slvt l=20n nfin=20 delvtrand=0 $ as Nebn2
Nsbp2 SXB  SXA  VDD  VDD  pmos_slvt l=20n nfin=20 delvtrand=0 $ as Nebp2
Nsbn3 SY   SXB  VSS  VSS  nmos_slvt l=20n nfin=64 delvtrand=0 $ as Nebn3: SY falls as DNB does
Nsbp3 SY   SXB  VDD  VDD  pmos_slvt l=20n nfin=64 delvtrand=0 $ as Nebp3
* DNB's load: jw_inj's DN-half sources and the STOP device on the DNB rail, with the cell's other
* pins tied off as on stages 1-3. Its outputs sit at VSS, so the copy drives no injection current.
Xsl VSS VSS VSS VSS VDD SY VSS jw_inj
Xts VDD VSS SY SCLK jw_tap
* --- REL latch
Nrl1  RL   D0   RL1  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ window stack: clears RL at d0 once ARM is high
Nrl2  RL1  D1B  RL2  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ window stack
Nrl3  RL2  ARM  VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ window stack: off while ARM is low
Nrlp  RL   ARM  VDD  VDD  pmos_slvt l=20n nfin=4 delvtrand=0 $ sets RL (REL high) at once while ARM is low; beats the keeper
Nrkn  RLB  RL   VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ keeper inverter
Nrkp  RLB  RL   VDD  VDD  pmos_slvt l=20n nfin=2 delvtrand=0 $ keeper inverter
Nrfn  RL   RLB  VSS  VSS  nmos_slvt l=80n nfin=1 delvtrand=0 $ weak feedback: 1 fin at 4x L loses to the stack and to Nrlp
Nrfp  RL   RLB  VDD  VDD  pmos_slvt l=80n nfin=1 delvtrand=0 $ weak feedback
Nr1n  RLC  RLB  VSS  VSS  nmos_slvt l=20n nfin=2 delvtrand=0 $ REL delay: two more inverters put the wake's first P0 fall nearer the window centre
Nr1p  RLC  RLB  VDD  VDD  pmos_slvt l=20n nfin=2 delvtrand=0 $ matched to Nr1n
Nr2n  RLD  RLC  VSS  VSS  nmos_slvt l=20n nfin=3 delvtrand=0 $ fan-out ~3 to Nro*
Nr2p  RLD  RLC  VDD  VDD  pmos_slvt l=20n nfin=3 delvtrand=0 $ matched to Nr2n
Nron  REL  RLD  VSS  VSS  nmos_slvt l=20n nfin=8 delvtrand=0 $ 8 fins: drives STOP (jw_inj's 2 x 32-fin gates)
Nrop  REL  RLD  VDD  VDD  pmos_slvt l=20n nfin=8 delvtrand=0 $ matched to Nron
Cw_rb RB VSS {0.15f*wire*cscale}
Cw_zsp ZSP VSS {0.15f*wire*cscale}
Cw_zsn ZSN VSS {0.15f*wire*cscale}
Cw_zlsp ZLSP VSS {0.15f*wire*cscale}
Cw_zlsn ZLSN VSS {0.15f*wire*cscale}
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
Cw_sx1 SX1 VSS {0.15f*wire*cscale}
Cw_sx2 SX2 VSS {0.15f*wire*cscale}
Cw_sy SY VSS {0.15f*wire*cscale}
Cw_x2p X2P VSS {0.15f*wire*cscale}
Cw_x2n X2N VSS {0.15f*wire*cscale}
Cw_yd0 YD0 VSS {0.15f*wire*cscale}
Cw_yd2 YD2 VSS {0.15f*wire*cscale}
Cw_yd2b YD2B VSS {0.15f*wire*cscale}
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
Cw_z0p Z0P VSS {0.15f*wire*cscale}
Cw_z0n Z0N VSS {0.15f*wire*cscale}
Cw_z1p Z1P VSS {0.15f*wire*cscale}
Cw_z1n Z1N VSS {0.15f*wire*cscale}
Cw_z2p Z2P VSS {0.15f*wire*cscale}
Cw_z2n Z2N VSS {0.15f*wire*cscale}
Cw_zl0p ZL0P VSS {0.15f*wire*cscale}
Cw_zl0n ZL0N VSS {0.15f*wire*cscale}
Cw_zl1p ZL1P VSS {0.15f*wire*cscale}
Cw_zl1n ZL1N VSS {0.15f*wire*cscale}
Cw_zl2p ZL2P VSS {0.15f*wire*cscale}
Cw_zl2n ZL2N VSS {0.15f*wire*cscale}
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
