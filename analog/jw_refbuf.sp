* jw_refbuf: reference input buffer, 250 MHz. Two inverters (OUT in phase with IN): the first is
* small, so the slow edge of the reference (30-50 ps) sees a light load and its crowbar current
* stays small; the second is sized for the load (the pulse block's replica input, a few fins, and
* a kit inverter to the logic) so that OUT has sharp edges (< 15 ps) whatever IN's edge.
*.pininfo VDD:B VSS:B IN:I OUT:O
.subckt jw_refbuf VDD VSS IN OUT
Nn1 INB IN  VSS VSS nmos_slvt l=20n nfin=3 delvtrand=0  $ 3 fins: light load on the slow input, drives Nn2/Np2 (FO ~3)
Np1 INB IN  VDD VDD pmos_slvt l=20n nfin=3 delvtrand=0  $ matched to Nn1 (kit PMOS ~ NMOS per fin): threshold near VDD/2
Nn2 OUT INB VSS VSS nmos_slvt l=20n nfin=8 delvtrand=0  $ 8 fins: 12 fins of load plus wire at FO ~1.5: OUT edges ~4 ps (tt), ~6 ps (ss)
Np2 OUT INB VDD VDD pmos_slvt l=20n nfin=8 delvtrand=0  $ matched to Nn2: equal rise and fall
Cw_inb INB VSS {0.15f*wire*cscale}
Cw_out OUT VSS {0.15f*wire*cscale}
.ends jw_refbuf
