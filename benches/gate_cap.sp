* JEWIL: gate capacitance a fin of the kit's SLVT devices, off and in strong inversion
* Source, drain and bulk on one rail and the gate ramped across the supply in 1 ns: C = i / (dV/dt).
* A fin under a gate takes the fin pitch by the gate pitch, 27 nm x 54 nm.
Vs vs 0 {vdd}
Vgn gn 0 pwl(0 0 1n {vdd})
Vgp gp 0 pwl(0 {vdd} 1n 0)
Nn 0 gn 0 0 nmos_slvt l=20n nfin=100
Np vs gp vs vs pmos_slvt l=20n nfin=100
.tran 1p 1n
.meas tran in_off find i(vgn) at=20p
.meas tran in_on find i(vgn) when v(gn)='vdd-0.02'
.meas tran ip_off find i(vgp) at=20p
.meas tran ip_on find i(vgp) when v(gp)=0.02
.meas tran nmos_cg_off_ff param='abs(in_off) / (vdd / 1n) / 100 * 1e15'
.meas tran nmos_cg_on_ff param='abs(in_on) / (vdd / 1n) / 100 * 1e15'
.meas tran pmos_cg_off_ff param='abs(ip_off) / (vdd / 1n) / 100 * 1e15'
.meas tran pmos_cg_on_ff param='abs(ip_on) / (vdd / 1n) / 100 * 1e15'
.meas tran nmos_density_ff_um2 param='nmos_cg_on_ff / (0.027 * 0.054)'
.end
