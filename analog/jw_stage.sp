* jw_stage: one pseudo-differential ring stage on the ring supply VDDR.
* Two inverters (OUTP = !INP, OUTN = !INN) and a cross-coupled keeper pair that
* holds OUTP and OUTN apart, so that the eight nodes oscillate in the differential mode.
*.pininfo VDDR:B VSS:B INP:I INN:I OUTP:O OUTN:O
.subckt jw_stage VDDR VSS INP INN OUTP OUTN
Npp OUTP INP VDDR VDDR pmos_slvt l=40n nfin=20 delvtrand=0  $ 2x L for flicker; 20 fins: PMOS is ~0.8x the NMOS per fin at 2x L
Nnp OUTP INP VSS  VSS  nmos_slvt l=40n nfin=16 delvtrand=0  $ 2x L for flicker; SLVT: most overdrive at 0.6 V, least delay spread per mV
Npn OUTN INN VDDR VDDR pmos_slvt l=40n nfin=20 delvtrand=0  $ matched to Npp
Nnn OUTN INN VSS  VSS  nmos_slvt l=40n nfin=16 delvtrand=0  $ matched to Nnp
Nkpp OUTN OUTP VDDR VDDR pmos_slvt l=40n nfin=4 delvtrand=0 $ keeper: 4 of 20 fins (20 %), keeps P and N apart
Nknp OUTN OUTP VSS  VSS  nmos_slvt l=40n nfin=4 delvtrand=0 $ keeper: 4 of 16 fins (25 %)
Nkpn OUTP OUTN VDDR VDDR pmos_slvt l=40n nfin=4 delvtrand=0 $ keeper, mirror of Nkpp
Nknn OUTP OUTN VSS  VSS  nmos_slvt l=40n nfin=4 delvtrand=0 $ keeper, mirror of Nknp
Cw_outp OUTP VSS {0.15f*wire*cscale}                        $ wire load
Cw_outn OUTN VSS {0.15f*wire*cscale}                        $ wire load
.ends jw_stage
