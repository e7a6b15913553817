* jw_inj: gated bipolar injection on a stage's outputs. The pulse lines are the rails.
* UP half (UP high, UPB low): OUTP pulled up to UP, OUTN down to UPB.
* DN half (DN high, DNB low): OUTP pulled down to DNB, OUTN up to DN.
* STOP high: OUTN held low through an NMOS to DN (idles low) and OUTP high through an NMOS
* to DNB (idles high), against stage 0's drivers: the ring is held with an edge parked at
* stage 0, so that on release OUTP falls first (the edge the injection aligns to d1). The
* DN pair, not the UP pair, is their rail: at wake STOP falls inside the first UP half,
* which must not reach the held nodes through these devices. Same cell on every stage;
* tied off (UP DN STOP low, UPB DNB high) on stages 1-3, so every node sees the same load.
*.pininfo OUTP:B OUTN:B UP:I DN:I UPB:I DNB:I STOP:I
.subckt jw_inj OUTP OUTN UP DN UPB DNB STOP
Npu OUTP UPB UP  UP  pmos_slvt l=20n nfin=32 delvtrand=0  $ UP pulls OUTP up; 32 fins at 1x L overpower the 16-fin driver at 2x L within T/8
Nnu OUTN UP  UPB UPB nmos_slvt l=20n nfin=32 delvtrand=0  $ UP pulls OUTN down
Nnd OUTP DN  DNB DNB nmos_slvt l=20n nfin=32 delvtrand=0  $ DN pulls OUTP down; same strength as Npu for an odd response
Npd OUTN DNB DN  DN  pmos_slvt l=20n nfin=32 delvtrand=0  $ DN pulls OUTN up
Nsp OUTP STOP DNB DNB nmos_slvt l=20n nfin=32 delvtrand=0 $ STOP: OUTP up to VDD - Vt; 32 fins hold it near 0.3 V against the driver NMOS
Nsn OUTN STOP DN  DN  nmos_slvt l=20n nfin=32 delvtrand=0 $ STOP: OUTN low against the driver PMOS; same size as Nsp: equal loads
.ends jw_inj
