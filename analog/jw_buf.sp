* jw_buf: phase buffers for the two nodes of one ring stage, with a glitch-free enable
*.pininfo VDD:B VSS:B INP:I INN:I EN:I OUTP:O OUTN:O
.subckt jw_buf VDD VSS INP INN EN OUTP OUTN
* The ring swings 0..VDDR and an inverter on VDD switches below the stage's crossing, so a
* single-ended first stage skews rise against fall. Each side's first stage is cross-coupled to the
* other by keepers, so INBP and INBN switch together where INP and INN cross, whatever the corner
* or VDDR. OUTP = INP & EN, OUTN = INN & EN.

* first stage, cross-coupled
Nn1p INBP INP  VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ 3+3 fins on the ring node, the only load there; drives ~16 fins
Np1p INBP INP  VDD  VDD pmos_slvt l=20n nfin=3 delvtrand=0  $ SLVT as the NMOS, so the pair tracks over corners
Nn1n INBN INN  VSS  VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ as Nn1p
Np1n INBN INN  VDD  VDD pmos_slvt l=20n nfin=3 delvtrand=0  $ as Np1p
Nkpp INBN INBP VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ keeper, 1 of 3 fins: pulls the two sides to one crossing; 2 fins slow INB and skew 0.2 ps more
Nknp INBN INBP VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ keeper
Nkpn INBP INBN VDD  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ keeper, mirror of Nkpp
Nknn INBP INBN VSS  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ keeper, mirror of Nknp

* Each side's enable passes two C2MOS latches clocked by its own INB: a master transparent while
* the input is high and a slave transparent while it is low (output already low). ENLB changes
* only in the low half, from a value settled through the high half, so the output starts and stops
* on whole cycles and EN may change at any time. The latches run while disabled, so the ring's load
* does not change with EN.

* P side: clock CKNP = !INBP
Ncknp CKNP  INBP  VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ drives four 1-fin gates only
Nckpp CKNP  INBP  VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ matched to Ncknp
* P side master, transparent while INBP = 0
Nm1pp MPMP  EN    VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ ENMBP has a half-cycle to settle
Nm2pp ENMBP INBP  MPMP  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch
Nm2np ENMBP CKNP  MNMP  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch
Nm1np MNMP  EN    VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nminp ENMP  ENMBP VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nmipp ENMP  ENMBP VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0
* P side master keeper, active while INBP = 1
Nk1pp KPMP  ENMP  VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ holds ENMBP through the low half
Nk2pp ENMBP CKNP  KPMP  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch
Nk2np ENMBP INBP  KNMP  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch
Nk1np KNMP  ENMP  VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
* P side slave, transparent while INBP = 1
Nd1pp DPMP  ENMP  VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ ENLBP has a half-cycle to settle
Nd2pp ENLBP CKNP  DPMP  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch
Nd2np ENLBP INBP  DNMP  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch
Nd1np DNMP  ENMP  VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nlinp ENLP  ENLBP VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nlipp ENLP  ENLBP VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0
* P side slave keeper, active while INBP = 0
Nf1pp FPMP  ENLP  VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ holds ENLBP through the high half
Nf2pp ENLBP INBP  FPMP  VDD pmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch
Nf2np ENLBP CKNP  FNMP  VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ clock switch
Nf1np FNMP  ENLP  VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
* P side output: NOR2(INBP, ENLBP), INBP next to the output
Non1p OUTP  INBP  VSS   VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ as strong as a kit INVx1 into the FO4 load; 4 fins skew +1.9 ps
Non2p OUTP  ENLBP VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0  $ only holds OUTP low while disabled
Nop1p OMP   ENLBP VDD   VDD pmos_slvt l=20n nfin=6 delvtrand=0  $ series pair of 6 fins for equal rise and fall; 5 fins skew +1.6 ps
Nop2p OUTP  INBP  OMP   VDD pmos_slvt l=20n nfin=6 delvtrand=0  $ switching device next to the output

* N side, as the P side
Ncknn CKNN  INBN  VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nckpn CKNN  INBN  VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nm1pn MPMN  EN    VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nm2pn ENMBN INBN  MPMN  VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nm2nn ENMBN CKNN  MNMN  VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nm1nn MNMN  EN    VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nminn ENMN  ENMBN VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nmipn ENMN  ENMBN VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nk1pn KPMN  ENMN  VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nk2pn ENMBN CKNN  KPMN  VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nk2nn ENMBN INBN  KNMN  VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nk1nn KNMN  ENMN  VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nd1pn DPMN  ENMN  VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nd2pn ENLBN CKNN  DPMN  VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nd2nn ENLBN INBN  DNMN  VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nd1nn DNMN  ENMN  VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nlinn ENLN  ENLBN VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nlipn ENLN  ENLBN VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nf1pn FPMN  ENLN  VDD   VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nf2pn ENLBN INBN  FPMN  VDD pmos_slvt l=20n nfin=1 delvtrand=0
Nf2nn ENLBN CKNN  FNMN  VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nf1nn FNMN  ENLN  VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Non1n OUTN  INBN  VSS   VSS nmos_slvt l=20n nfin=3 delvtrand=0
Non2n OUTN  ENLBN VSS   VSS nmos_slvt l=20n nfin=1 delvtrand=0
Nop1n OMN   ENLBN VDD   VDD pmos_slvt l=20n nfin=6 delvtrand=0
Nop2n OUTN  INBN  OMN   VDD pmos_slvt l=20n nfin=6 delvtrand=0

* wire loads
Cw_inbp  INBP  VSS {0.15f*wire*cscale}
Cw_cknp  CKNP  VSS {0.15f*wire*cscale}
Cw_mpmp  MPMP  VSS {0.15f*wire*cscale}
Cw_mnmp  MNMP  VSS {0.15f*wire*cscale}
Cw_enmbp ENMBP VSS {0.15f*wire*cscale}
Cw_enmp  ENMP  VSS {0.15f*wire*cscale}
Cw_kpmp  KPMP  VSS {0.15f*wire*cscale}
Cw_knmp  KNMP  VSS {0.15f*wire*cscale}
Cw_dpmp  DPMP  VSS {0.15f*wire*cscale}
Cw_dnmp  DNMP  VSS {0.15f*wire*cscale}
Cw_enlbp ENLBP VSS {0.15f*wire*cscale}
Cw_enlp  ENLP  VSS {0.15f*wire*cscale}
Cw_fpmp  FPMP  VSS {0.15f*wire*cscale}
Cw_fnmp  FNMP  VSS {0.15f*wire*cscale}
Cw_omp   OMP   VSS {0.15f*wire*cscale}
Cw_outp  OUTP  VSS {0.15f*wire*cscale}
Cw_inbn  INBN  VSS {0.15f*wire*cscale}
Cw_cknn  CKNN  VSS {0.15f*wire*cscale}
Cw_mpmn  MPMN  VSS {0.15f*wire*cscale}
Cw_mnmn  MNMN  VSS {0.15f*wire*cscale}
Cw_enmbn ENMBN VSS {0.15f*wire*cscale}
Cw_enmn  ENMN  VSS {0.15f*wire*cscale}
Cw_kpmn  KPMN  VSS {0.15f*wire*cscale}
Cw_knmn  KNMN  VSS {0.15f*wire*cscale}
Cw_dpmn  DPMN  VSS {0.15f*wire*cscale}
Cw_dnmn  DNMN  VSS {0.15f*wire*cscale}
Cw_enlbn ENLBN VSS {0.15f*wire*cscale}
Cw_enln  ENLN  VSS {0.15f*wire*cscale}
Cw_fpmn  FPMN  VSS {0.15f*wire*cscale}
Cw_fnmn  FNMN  VSS {0.15f*wire*cscale}
Cw_omn   OMN   VSS {0.15f*wire*cscale}
Cw_outn  OUTN  VSS {0.15f*wire*cscale}
.ends jw_buf
