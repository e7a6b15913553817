* jw_tap: small inverter on every ring node, on VDD
*.pininfo VDD:B VSS:B IN:I OUT:O
.subckt jw_tap VDD VSS IN OUT
* The timing reference is the crossing of a stage's two nodes, at 0.468 VDD at every corner (it
* tracks VDD, not VDDR/2, which sits 0.01 V higher). A 3:3-fin SLVT inverter switches at 0.475 VDD
* (DC), so a node's rising and falling crossings reach OUT within 1 ps of each other.
Np1 OUT IN VDD VDD pmos_slvt l=20n nfin=3 delvtrand=0   $ 3 fins: 3:2 (the earlier VDDR/2 ratio) skewed rise against fall by +3 ps
Nn1 OUT IN VSS VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ 3 fins: drives the divider's clock (about 25 fins) with sharp edges
Cw_out OUT VSS {0.15f*wire*cscale}                      $ wire load
.ends jw_tap
