* jw_cband: coarse band bank on one ring node. Five binary bits, each an ideal cap in
* series with an NMOS switch to VSS (gate Bk high = cap on). Code 0 (all off) is the
* fastest band. Bit k has 2^k times the fins of bit 0; its cap is sized so that its
* on-off step is 2^k times bit 0's (1.550 fF at tt) with the switch's off-capacitance
* and the mid node's wire load in series. The switches are RVT: at 100 C an off SLVT
* switch leaked enough to clamp its mid node 50 mV under VSS every cycle, and a free
* run's period then took 8 ns to settle.
* Every mid node has an off SLVT PMOS to NODE (gate and bulk on VDD) that leaks 10-100x more than
* the switch. Through a long standby it keeps the mid node where the running ring leaves it: at
* NODE's level when NODE is held high (the swing's top), at the switch's level, 0 V, when held low.
* A holder to a fixed level can't do both, because the mid node's swing nearly fills the rails.
*.pininfo VDD:B VSS:B NODE:B B0:I B1:I B2:I B3:I B4:I
.subckt jw_cband VDD VSS NODE B0 B1 B2 B3 B4
Cb NODE VSS {2.00f*cscale}                        $ fixed part: sets band 0 (with the devices and the fine bank's off load)
C0 NODE m0 {1.7254f*cscale}                    $ step 1.550 fF = 1 x bit 0
Ns0 m0 B0 VSS VSS nmos_rvt l=20n nfin=4 delvtrand=0      $ 4 fins: Ron*C 2.5 ps << 31 ps stage delay
Nh0 m0 VDD NODE VDD pmos_slvt l=20n nfin=1 delvtrand=0     $ 1 fin: m0 within 12 mV of NODE's high level against the 4-fin switch, 0-100 C
C1 NODE m1 {3.3242f*cscale}                    $ step 3.100 fF = 2 x bit 0
Ns1 m1 B1 VSS VSS nmos_rvt l=20n nfin=8 delvtrand=0     $ 8 fins: Ron*C 2.4 ps << 31 ps stage delay
Nh1 m1 VDD NODE VDD pmos_slvt l=20n nfin=1 delvtrand=0     $ 1 fin: within 34 mV against 8 fins
C2 NODE m2 {6.5148f*cscale}                    $ step 6.200 fF = 4 x bit 0
Ns2 m2 B2 VSS VSS nmos_rvt l=20n nfin=16 delvtrand=0    $ 16 fins: Ron*C 2.4 ps << 31 ps stage delay
Nh2 m2 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0     $ 2 fins: one a 8 switch fins keeps m2..m4 within 34 mV, ff at 0 C the worst
C3 NODE m3 {12.8921f*cscale}                    $ step 12.400 fF = 8 x bit 0
Ns3 m3 B3 VSS VSS nmos_rvt l=20n nfin=32 delvtrand=0    $ 32 fins: Ron*C 2.4 ps << 31 ps stage delay
Nh3 m3 VDD NODE VDD pmos_slvt l=20n nfin=4 delvtrand=0     $ 4 fins: one a 8 switch fins
C4 NODE m4 {25.6444f*cscale}                    $ step 24.800 fF = 16 x bit 0
Ns4 m4 B4 VSS VSS nmos_rvt l=20n nfin=64 delvtrand=0    $ 64 fins: Ron*C 2.4 ps << 31 ps stage delay
Nh4 m4 VDD NODE VDD pmos_slvt l=20n nfin=8 delvtrand=0     $ 8 fins: one a 8 switch fins (4 fins left m4 132 mV under NODE at ff, 0 C)
Cw_m0 m0 VSS {0.15f*wire*cscale}                          $ wire load
Cw_m1 m1 VSS {0.15f*wire*cscale}                          $ wire load
Cw_m2 m2 VSS {0.15f*wire*cscale}                          $ wire load
Cw_m3 m3 VSS {0.15f*wire*cscale}                          $ wire load
Cw_m4 m4 VSS {0.15f*wire*cscale}                          $ wire load
.ends jw_cband
