* Supply current after settling, from a transient
.include benches/include/ramp.inc
.include benches/include/code63.inc

.control
set num_threads=1

* T = 0 POINT
* The powered-down device beside the running copy defeats Newton, whose failed iterate
* then spoils the fallbacks. Newton is skipped, and the copy is found by gmin stepping or
* else by a pseudo-transient with a 100 us supply ramp.
optran 0 1 0 0.1u 300u 100u

tran 0.5u 500u 0 0.1u
meas tran idd_avg avg i(vsupply) from=400u to=500u
meas tran iddl_avg avg i(vlogic) from=400u to=500u
meas tran vref_end find v(xdut.vref) at=500u
meas tran vref_dc find v(vref_dc) at=500u
let idd_ua = -(idd_avg + iddl_avg) * 1e6
let iddl_ua = -iddl_avg * 1e6
let vref_settle_pct = abs(vref_end - vref_dc) / vref_dc * 100
print idd_ua iddl_ua vref_settle_pct
rusage all
.endc
.end
