* jw_cfine: fine bank on one ring node, 11 bits, binary. Every bit is the same cell: a
* series cap Cs into a mid node that holds a fixed cap Cp to VSS across a 20-fin NMOS
* switch (gate Fk high = mid node grounded). With the same total at every mid node
* (Cs + Cp + wire + switch = 4.820 fF at tt) the on-off step of every bit is Cs^2/total,
* so the bits stay binary at every cscale, wire load and edge rate; the divider gives
* small, well-controlled steps where a tiny cap alone would vanish behind the switch.
* An on bit's step arrives through Ron*total, so every bit has the same switch. With the
* fins scaled to Cs instead, the small bits came out slow and carry 1024 stepped +18 LSB.
* 20 fins keep the upper bits' switches near triode on their 0.6 V mid-node swing (2 fins
* stepped -17 LSB there), and RVT leaks 50x less than SLVT when hot.
* F3..F10 are live on all eight nodes (step of F3 = 8 LSB, 32.00 aF/node at tt).
* F0..F2 are live on one stage's pair only (tied to VSS elsewhere), so their steps are
* 4x an all-node LSB per node: F0 = 1 LSB of frequency, F2 = 4 LSB.
* Every mid node also has the band bank's leaker, an off 2-fin SLVT PMOS to NODE (gate and bulk on
* VDD), so that a long standby leaves an off bit's mid node where the running ring leaves it. It
* adds the same load to every mid node, so the bits stay binary.
*.pininfo VDD:B VSS:B NODE:B F0:I F1:I F2:I F3:I F4:I F5:I F6:I F7:I F8:I F9:I F10:I
.subckt jw_cfine VDD VSS NODE F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10
Cs0 NODE m0 {0.27770f*cscale}            $ F0 step 16.00 aF = 4 all-node LSB
Cp0 m0 VSS {4.16556f*cscale}             $ rest of the common mid-node total
Ns0 m0 F0 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0    $ the common switch
Nh0 m0 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ 2 fins: mid node within 54 mV of NODE's high level against the 20-fin switch (1 fin: 174 mV at ff, 0 C)
Cw_m0 m0 VSS {0.15f*wire*cscale}                  $ wire load
Cs1 NODE m1 {0.39273f*cscale}            $ F1 step 32.00 aF = 8 all-node LSB
Cp1 m1 VSS {4.05053f*cscale}             $ rest of the common mid-node total
Ns1 m1 F1 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0    $ the common switch
Nh1 m1 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ the common leaker
Cw_m1 m1 VSS {0.15f*wire*cscale}                  $ wire load
Cs2 NODE m2 {0.55541f*cscale}            $ F2 step 64.00 aF = 16 all-node LSB
Cp2 m2 VSS {3.88785f*cscale}             $ rest of the common mid-node total
Ns2 m2 F2 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0    $ the common switch
Nh2 m2 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ the common leaker
Cw_m2 m2 VSS {0.15f*wire*cscale}                  $ wire load
Cs3 NODE m3 {0.39273f*cscale}            $ F3 step 32.00 aF = 8 all-node LSB
Cp3 m3 VSS {4.05053f*cscale}             $ rest of the common mid-node total
Ns3 m3 F3 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0    $ the common switch
Nh3 m3 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ the common leaker
Cw_m3 m3 VSS {0.15f*wire*cscale}                  $ wire load
Cs4 NODE m4 {0.55541f*cscale}            $ F4 step 64.00 aF = 16 all-node LSB
Cp4 m4 VSS {3.88785f*cscale}             $ rest of the common mid-node total
Ns4 m4 F4 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0    $ the common switch
Nh4 m4 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ the common leaker
Cw_m4 m4 VSS {0.15f*wire*cscale}                  $ wire load
Cs5 NODE m5 {0.78546f*cscale}            $ F5 step 128.00 aF = 32 all-node LSB
Cp5 m5 VSS {3.65779f*cscale}             $ rest of the common mid-node total
Ns5 m5 F5 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0    $ the common switch
Nh5 m5 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ the common leaker
Cw_m5 m5 VSS {0.15f*wire*cscale}                  $ wire load
Cs6 NODE m6 {1.11081f*cscale}            $ F6 step 256.00 aF = 64 all-node LSB
Cp6 m6 VSS {3.33244f*cscale}             $ rest of the common mid-node total
Ns6 m6 F6 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0    $ the common switch
Nh6 m6 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ the common leaker
Cw_m6 m6 VSS {0.15f*wire*cscale}                  $ wire load
Cs7 NODE m7 {1.57093f*cscale}            $ F7 step 512.00 aF = 128 all-node LSB
Cp7 m7 VSS {2.87233f*cscale}             $ rest of the common mid-node total
Ns7 m7 F7 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0    $ the common switch
Nh7 m7 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ the common leaker
Cw_m7 m7 VSS {0.15f*wire*cscale}                  $ wire load
Cs8 NODE m8 {2.22163f*cscale}            $ F8 step 1024.00 aF = 256 all-node LSB
Cp8 m8 VSS {2.22163f*cscale}             $ rest of the common mid-node total
Ns8 m8 F8 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0    $ the common switch
Nh8 m8 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ the common leaker
Cw_m8 m8 VSS {0.15f*wire*cscale}                  $ wire load
Cs9 NODE m9 {3.14186f*cscale}            $ F9 step 2048.00 aF = 512 all-node LSB
Cp9 m9 VSS {1.30140f*cscale}             $ rest of the common mid-node total
Ns9 m9 F9 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0    $ the common switch
Nh9 m9 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ the common leaker
Cw_m9 m9 VSS {0.15f*wire*cscale}                  $ wire load
Cs10 NODE m10 {4.44326f*cscale}            $ F10 step 4096.00 aF = 1024 all-node LSB; no Cp, so it sets the total
Ns10 m10 F10 VSS VSS nmos_rvt l=20n nfin=20 delvtrand=0    $ the common switch
Nh10 m10 VDD NODE VDD pmos_slvt l=20n nfin=2 delvtrand=0    $ the common leaker
Cw_m10 m10 VSS {0.15f*wire*cscale}                  $ wire load
.ends jw_cfine
