* Start-up: VOUT 300 us after a 100 us supply ramp begins
.include benches/include/ramp.inc
.include benches/include/code63.inc

.control
set num_threads=1

* T = 0 POINT
* The powered-down device beside the running copy defeats Newton, whose failed iterate
* then spoils the fallbacks. Newton is skipped, and the copy is found by gmin stepping or
* else by a pseudo-transient with a 100 us supply ramp.
optran 0 1 0 0.1u 300u 100u

tran 0.5u 300u 0 0.1u
meas tran vout_300 find v(vout) at=300u
meas tran vref_300 find v(xdut.vref) at=300u
meas tran vref_dc find v(vref_dc) at=300u
let vout_final = vref_dc * 127 / 128
let error_pct = abs(vout_300 - vout_final) / vout_final * 100
let vref_settle_pct = abs(vref_300 - vref_dc) / vref_dc * 100
print error_pct vref_settle_pct
rusage all

* DEVICE VOLTAGES
source benches/include/hv_devices.ctl
.endc
.end
