* jw_bias: one current-mirror header for the whole ring, from an ideal reference resistor.
* VDDR: the ring's supply, about 0.02 V below VDD at tt (very light starving: the header is
* a low impedance, so the injection's correction current, drawn through the ring's drivers
* while the ring is off lock, does not sag VDDR and slow the ring).
* VDDP: the replica's supply, taken from VDDR through Rp so that the replica sits at the
* ring's own supply (DC drop ~4 mV at tt; the replica switches on both REF edges, so its
* current does not move with N). Each REF edge draws ~54 fC from Cdp; Rp*Cdp = 2 ns spreads
* its return from VDDR over half a reference cycle while VDDP still settles within ~10 ns of
* any upset. Stays on in standby, where the held ring draws only leakage: VDDR rises to
* within a few mV of VDD, and a wake starts from there.
*.pininfo VDD:B VSS:B VDDR:B VDDP:B
.subckt jw_bias VDD VSS VDDR VDDP
Rref PG VSS {6k*rscale}                                  $ Iref = (VDD - Vsg)/R, about 60 uA at tt
Npd PG PG VDD VDD pmos_slvt l=40n nfin=4 delvtrand=0     $ diode; 2x L as the header
Nph VDDR PG VDD VDD pmos_slvt l=40n nfin=640 delvtrand=0 $ the one header, 160x the diode: 0.03 V drop at tt; stiff enough that the injection's fight current off lock does not sag VDDR and slow the ring (160 fins did)
Cdr VDDR VSS {2p*cscale}                                 $ ring decoupling, 43 um2: ripple at 8 f0 ~10 mV
Rp VDDR VDDP {100*rscale}                                $ replica feed: ~40 uA average, 4 mV drop
Cdp VDDP VSS {20p*cscale}                                $ replica decoupling, 430 um2 of MOS gate: a 54 fC kick moves VDDP 2.7 mV
Cw_pg PG VSS {0.15f*wire*cscale}                         $ wire load
Cw_vddr VDDR VSS {0.15f*wire*cscale}                     $ wire load
Cw_vddp VDDP VSS {0.15f*wire*cscale}                     $ wire load
.ends jw_bias
