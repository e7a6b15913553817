* jw_stage: one pseudo-differential ring stage on the ring supply VDDR.
* Two inverters (OUTP = !INP, OUTN = !INN) and a cross-coupled keeper pair that
* holds OUTP and OUTN apart, so that the eight nodes oscillate in the differential mode.
* The two inverters share a header and a footer, which STOP opens (STOPB is its complement).
* The ring is held by opening stage 0 this way: its keepers, which stay on the real rails,
* then hold the parked state without a fight. Every stage carries the pair, so delays match.
*.pininfo VDDR:B VSS:B INP:I INN:I OUTP:O OUTN:O STOP:I STOPB:I
.subckt jw_stage VDDR VSS INP INN OUTP OUTN STOP STOPB
* series pair
Nhd VT STOP  VDDR VDDR pmos_slvt l=20n nfin=240 delvtrand=0 $ header: 12x the driver's fins at half its L; 40 fins cost 9 % of fmax at ss, 240 cost 2.4 %
Nft VB STOPB VSS  VSS  nmos_slvt l=20n nfin=192 delvtrand=0 $ footer: 12x the driver's fins at half its L, as the header

* drivers
Npp OUTP INP VT VT pmos_slvt l=40n nfin=20 delvtrand=0  $ 2x L for flicker; 20 fins: PMOS is ~0.8x the NMOS per fin at 2x L
Nnp OUTP INP VB VB nmos_slvt l=40n nfin=16 delvtrand=0  $ 2x L for flicker; SLVT: most overdrive at 0.6 V, least delay spread per mV
Npn OUTN INN VT VT pmos_slvt l=40n nfin=20 delvtrand=0  $ matched to Npp
Nnn OUTN INN VB VB nmos_slvt l=40n nfin=16 delvtrand=0  $ matched to Nnp

* keepers on the real rails
Nkpp OUTN OUTP VDDR VDDR pmos_slvt l=40n nfin=4 delvtrand=0 $ keeper: 4 of 20 fins (20 %), keeps P and N apart
Nknp OUTN OUTP VSS  VSS  nmos_slvt l=40n nfin=4 delvtrand=0 $ keeper: 4 of 16 fins (25 %)
Nkpn OUTP OUTN VDDR VDDR pmos_slvt l=40n nfin=4 delvtrand=0 $ keeper, mirror of Nkpp
Nknn OUTP OUTN VSS  VSS  nmos_slvt l=40n nfin=4 delvtrand=0 $ keeper, mirror of Nknp

Cw_outp OUTP VSS {0.15f*wire*cscale}                        $ wire load
Cw_outn OUTN VSS {0.15f*wire*cscale}                        $ wire load
Cw_vt VT VSS {0.15f*wire*cscale}                            $ wire load
Cw_vb VB VSS {0.15f*wire*cscale}                            $ wire load
.ends jw_stage
