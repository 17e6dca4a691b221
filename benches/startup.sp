* Start-up: VOUT 300 us after a 100 us supply ramp begins
.include benches/include/ramp.inc
.include benches/include/code63.inc

.control
* CORRECT STATE
op
let vref_dc = v(xdut.vref)
let vout_final = vref_dc * 127 / 128
print vref_dc v(vout)

* RAMP
tran 0.5u 300u
meas tran vout_300 find v(vout) at=300u
meas tran vref_300 find v(xdut.vref) at=300u
let error_pct = abs(vout_300 - op1.vout_final) / op1.vout_final * 100
let vref_settle_pct = abs(vref_300 - op1.vref_dc) / op1.vref_dc * 100
print error_pct vref_settle_pct

* DEVICE VOLTAGES
rusage all
source benches/include/hv_devices.ctl
.endc
.end
