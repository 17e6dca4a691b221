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

* First order: with second-order Gear the run stopped on "timestep too small" as the
* rail rose, with slow NMOS and fast PMOS at -40 C and 3.6 V.
option maxord=1
tran 0.5u 300u 0 0.1u
meas tran vout_300 find v(vout) at=300u
meas tran vref_300 find v(xdut.vref) at=300u
meas tran vref_dc find v(vref_dc) at=300u
let vout_final = vref_dc * 127 / 128
let error_pct = abs(vout_300 - vout_final) / vout_final * 100
let vref_settle_pct = abs(vref_300 - vref_dc) / vref_dc * 100
print error_pct vref_settle_pct

* CORE TURN-ON
* The R1 branch current is read as the voltage across R1, since the extracted core's
* devices are renumbered. Turn-on is when it first passes half its value at 300 us.
let r1_volts = v(xdut.xcore.nr) - v(xdut.vbe8)
meas tran r1_final find r1_volts at=300u
let r1_half = r1_final / 2
meas tran turn_on when r1_volts=$&r1_half rise=1
let turn_on_us = turn_on * 1e6
print turn_on_us
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(xdut.vref) v(vout)
rusage all

* DEVICE VOLTAGES
source benches/include/hv_devices.ctl
.endc
.end
