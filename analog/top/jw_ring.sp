* jw_ring: the four-stage pseudo-differential ring with its loads. Stage k drives Pk/Nk;
* stage k+1 takes Pk/Nk; stage 0 takes the twist (INP = N3, INN = P3). Injection cell on
* every stage (live on stage 0), band and fine banks and one tap on each of the eight nodes.
* F0..F2 are live on stage 0's pair only; on the other nodes they are tied to VSS.
* STOP (STOPB its complement) opens stage 0's header and footer; stages 1-3 carry theirs closed.
.subckt jw_ring VDD VSS VDDR B0 B1 B2 B3 B4 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 UP DN UPB DNB STOP STOPB
+ P0 N0 P1 N1 P2 N2 P3 N3 TP0 TN0 TP1 TN1 TP2 TN2 TP3 TN3
Xs0 VDDR VSS N3 P3 P0 N0 STOP STOPB jw_stage
Xs1 VDDR VSS P0 N0 P1 N1 VSS VDD jw_stage
Xs2 VDDR VSS P1 N1 P2 N2 VSS VDD jw_stage
Xs3 VDDR VSS P2 N2 P3 N3 VSS VDD jw_stage
Xi0 P0 N0 UP DN UPB DNB STOP jw_inj
Xi1 P1 N1 VSS VSS VDD VDD VSS jw_inj
Xi2 P2 N2 VSS VSS VDD VDD VSS jw_inj
Xi3 P3 N3 VSS VSS VDD VDD VSS jw_inj
Xb0p VDD VSS P0 B0 B1 B2 B3 B4 jw_cband
Xb0n VDD VSS N0 B0 B1 B2 B3 B4 jw_cband
Xb1p VDD VSS P1 B0 B1 B2 B3 B4 jw_cband
Xb1n VDD VSS N1 B0 B1 B2 B3 B4 jw_cband
Xb2p VDD VSS P2 B0 B1 B2 B3 B4 jw_cband
Xb2n VDD VSS N2 B0 B1 B2 B3 B4 jw_cband
Xb3p VDD VSS P3 B0 B1 B2 B3 B4 jw_cband
Xb3n VDD VSS N3 B0 B1 B2 B3 B4 jw_cband
Xf0p VDD VSS P0 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf0n VDD VSS N0 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf1p VDD VSS P1 VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf1n VDD VSS N1 VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf2p VDD VSS P2 VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf2n VDD VSS N2 VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf3p VDD VSS P3 VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xf3n VDD VSS N3 VSS VSS VSS F3 F4 F5 F6 F7 F8 F9 F10 jw_cfine
Xt0p VDD VSS P0 TP0 jw_tap
Xt0n VDD VSS N0 TN0 jw_tap
Xt1p VDD VSS P1 TP1 jw_tap
Xt1n VDD VSS N1 TN1 jw_tap
Xt2p VDD VSS P2 TP2 jw_tap
Xt2n VDD VSS N2 TN2 jw_tap
Xt3p VDD VSS P3 TP3 jw_tap
Xt3n VDD VSS N3 TN3 jw_tap
.ends jw_ring
