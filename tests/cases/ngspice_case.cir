* kit inverter driven by a pulse: the deck behind the ngspice cases of tests/unit/test_measure.py
* (ngspice-45, 7nm_TT).  As written it gave wrdata_single.txt and ngspice_clean.log; without
* `set wr_singlescale`, wrdata_paired.txt; with v(nosuch) in wrdata, ngspice_novector.log; with
* ".options itl4=1 reltol=1e-9 abstol=1e-20 vntol=1e-15 chgtol=1e-25", ngspice_abort.log
* (exit code 1); ngspice_meas_failed.log is a longer run with a .meas that cannot succeed.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
Vdd vdd 0 0.7
Vin in 0 pulse(0 0.7 5p 5p 5p 20p 50p)
Np1 out in vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0
Nn1 out in 0 0 nmos_slvt l=20n nfin=2 delvtrand=0
C1 out 0 1f
.tran 1p 60p
.control
set wr_singlescale
set wr_vecnames
run
wrdata wrdata_single.txt v(in) v(out) i(Vdd)
meas tran tr when v(out)=0.35 rise=1
.endc
.end
