* jw_tap: small inverter on every ring node, on VDD. Feeds the sampler (stage 3), the
* divider (phase 0), the pulse path's gates (replica) or nothing (dummy), so that every
* ring node sees one equal tap. The node swings to VDDR (~0.1 V below VDD), so the tap's
* threshold is pulled down to VDDR/2 (3 N : 2 P fins): a node's rising and falling
* crossings then reach OUT with equal delay, and a pair's two taps switch together.
*.pininfo VDD:B VSS:B IN:I OUT:O
.subckt jw_tap VDD VSS IN OUT
Np1 OUT IN VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ 2 fins: ~0.3 fF on the ring node with Nn1
Nn1 OUT IN VSS VSS nmos_slvt l=20n nfin=3 delvtrand=0   $ 3 fins: threshold 0.31 V at tt (0.30 ss, 0.33 ff) = VDDR/2
Cw_out OUT VSS {0.15f*wire*cscale}                      $ wire load
.ends jw_tap
