* Supply current after settling, from a transient, then a brown-out and its recovery
.include benches/include/ramp.inc
.include benches/include/code63.inc
.csparam vdd_nominal={vdd}

.control
set num_threads=1

* T = 0 POINT
* The powered-down device beside the running copy defeats Newton, whose failed iterate
* then spoils the fallbacks. Newton is skipped, and the copy is found by gmin stepping or
* else by a pseudo-transient with a 100 us supply ramp.
optran 0 1 0 0.1u 300u 100u

* BROWN-OUT
* The ramp fixture's supply gains a dip once the current is taken. VDD falls to 2.0 V
* over 1 us at 500 us, stays there for 20 us and returns over 1 us, which leaves the
* rail's pass device in dropout with its gate pulled to ground.
let vdd_low = 2.0
alter @vsupply[pwl] = [ 0 0 100u $&vdd_nominal 500u $&vdd_nominal 501u $&vdd_low 521u $&vdd_low 522u $&vdd_nominal ]

tran 0.5u 825u 0 0.1u
meas tran idd_avg avg i(vsupply) from=400u to=500u
meas tran iddl_avg avg i(vlogic) from=400u to=500u
meas tran vref_end find v(xdut.vref) at=500u
meas tran vref_dc find v(vref_dc) at=500u
let idd_ua = -(idd_avg + iddl_avg) * 1e6
let iddl_ua = -iddl_avg * 1e6
let vref_settle_pct = abs(vref_end - vref_dc) / vref_dc * 100
print idd_ua iddl_ua vref_settle_pct

* RECOVERY
* The rail is read over the whole run, VOUT at code 63 300 us after VDD is back. The
* reference copy runs on a steady supply, so vref_dc holds for the whole run.
meas tran rail_max_v max v(xdut.vrail) from=0 to=825u
meas tran rail_dip_min_v min v(xdut.vrail) from=500u to=522u
meas tran vout_recovered find v(vout) at=822u
meas tran vref_recovered find v(xdut.vref) at=822u
let brownout_error_lsb = abs(vout_recovered - vref_recovered * 127 / 128) / (vref_recovered / 128)
let brownout_vref_pct = abs(vref_recovered - vref_dc) / vref_dc * 100
print rail_max_v rail_dip_min_v brownout_error_lsb brownout_vref_pct
rusage all

* DEVICE VOLTAGES
* Over the power-up, the brown-out and the recovery.
source benches/include/hv_devices.ctl
.endc
.end
