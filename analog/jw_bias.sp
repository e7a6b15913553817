* jw_bias: one current-mirror header for the whole ring, from an ideal reference resistor.
* VDDR: the ring's supply, about 0.03 V below VDD at tt (very light starving: the header is
* a low impedance, so the injection's correction current, drawn through the ring's drivers
* while the ring is off lock, does not sag VDDR and slow the ring).
* VDDP: the pulse path's replica supply, taken from VDDR through a small R, so that the
* replica sits at the ring's own supply (DC drop ~2 mV at tt: the replica runs at fref,
* so it does not move with N). Its charge at each REF edge (~54 fC, 0.3 of a ring cycle's)
* lands on its own decoupling and reaches VDDR spread over Rp*Cdp = 20 ns, so the ring's
* current is not modulated at fref. Settling from power-up takes ~0.2 us (the header
* charges Cdp); decks that start in place set VDDR and VDDP by .ic. Stays on in standby: the held ring draws about
* its running current (stage 0's drivers against jw_inj's STOP devices), so VDDR stays put.
*.pininfo VDD:B VSS:B VDDR:B VDDP:B
.subckt jw_bias VDD VSS VDDR VDDP
Rref PG VSS {6k*rscale}                                  $ Iref = (VDD - Vsg)/R, about 60 uA at tt
Npd PG PG VDD VDD pmos_slvt l=40n nfin=4 delvtrand=0     $ diode; 2x L as the header
Nph VDDR PG VDD VDD pmos_slvt l=40n nfin=640 delvtrand=0 $ the one header, 160x the diode: 0.03 V drop at tt; stiff enough that the injection's fight current off lock does not sag VDDR and slow the ring (160 fins did)
Cdr VDDR VSS {2p*cscale}                                 $ ring decoupling: ripple at 8 f0 ~10 mV; tau = C/(dI/dV of the ring) ~0.5 ns
Rp VDDR VDDP {100*rscale}                                $ replica feed: ~20 uA average, 2 mV drop
Cdp VDDP VSS {200p*cscale}                               $ replica decoupling: a 54 fC kick moves VDDP 0.3 mV
Cw_pg PG VSS {0.15f*wire*cscale}                         $ wire load
Cw_vddr VDDR VSS {0.15f*wire*cscale}                     $ wire load
Cw_vddp VDDP VSS {0.15f*wire*cscale}                     $ wire load
.ends jw_bias
