* jw_inj: gated bipolar injection on a stage's outputs. The pulse lines are the rails.
* UP half (UP high, UPB low): OUTP pulled up to UP, OUTN down to UPB.
* DN half (DN high, DNB low): OUTP pulled down to DNB, OUTN up to DN.
* STOP high: two small clamps set the held state, OUTP high (an NMOS to DNB, which idles high)
* and OUTN low (an NMOS to DN, which idles low). Stage 0's drivers are opened by STOP at the
* same time, so its keepers hold that state and the clamps only set it. On release OUTP falls
* first (the edge the injection aligns to d1). The DN pair, not the UP pair, is their rail: at
* wake STOP falls inside the first UP half, which must not reach the held nodes through these
* devices. Same cell on every stage; tied off (UP DN STOP low, UPB DNB high) on stages 1-3, so
* every node sees the same load.
*.pininfo OUTP:B OUTN:B UP:I DN:I UPB:I DNB:I STOP:I
.subckt jw_inj OUTP OUTN UP DN UPB DNB STOP
Npu OUTP UPB UP  UP  pmos_slvt l=20n nfin=32 delvtrand=0  $ UP pulls OUTP up; 32 fins at 1x L overpower the 16-fin driver at 2x L within T/8
Nnu OUTN UP  UPB UPB nmos_slvt l=20n nfin=32 delvtrand=0  $ UP pulls OUTN down
Nnd OUTP DN  DNB DNB nmos_slvt l=20n nfin=32 delvtrand=0  $ DN pulls OUTP down; same strength as Npu for an odd response
Npd OUTN DNB DN  DN  pmos_slvt l=20n nfin=32 delvtrand=0  $ DN pulls OUTN up
Nsp OUTP STOP DNB DNB nmos_slvt l=20n nfin=4 delvtrand=0  $ clamp: OUTP up to VDD - Vt, the keeper takes it on to VDDR; 4 fins beat the 4-fin keeper NMOS
Nsn OUTN STOP DN  DN  nmos_slvt l=20n nfin=4 delvtrand=0  $ clamp: OUTN low; same size as Nsp, so loads stay equal
.ends jw_inj
