* Setpoint: VOUT against (64 + code)/128 of V_REF for codes 63, 0, 21 and 42, after a 10 us supply ramp

* SUPPLIES
* Both supplies and the code rise in 10 us, so VDD is full before the core runs.
vsupply vdd 0 pwl(0 0 10u {vdd})
vlogic vddl 0 pwl(0 0 10u {vddl})
.include benches/include/fixture.inc

* CODE SEQUENCE
* 63 until 500 us, then 0, 21 and 42 for 200 us each, with 1 ns edges.
vcode0 code0_drive 0 pwl(0 0 10u {vddl} 500u {vddl} 500.001u 0 700u 0 700.001u {vddl} 900u {vddl} 900.001u 0)
vcode1 code1_drive 0 pwl(0 0 10u {vddl} 500u {vddl} 500.001u 0 700u 0 700.001u 0 900u 0 900.001u {vddl})
vcode2 code2_drive 0 pwl(0 0 10u {vddl} 500u {vddl} 500.001u 0 700u 0 700.001u {vddl} 900u {vddl} 900.001u 0)
vcode3 code3_drive 0 pwl(0 0 10u {vddl} 500u {vddl} 500.001u 0 700u 0 700.001u 0 900u 0 900.001u {vddl})
vcode4 code4_drive 0 pwl(0 0 10u {vddl} 500u {vddl} 500.001u 0 700u 0 700.001u {vddl} 900u {vddl} 900.001u 0)
vcode5 code5_drive 0 pwl(0 0 10u {vddl} 500u {vddl} 500.001u 0 700u 0 700.001u 0 900u 0 900.001u {vddl})
ven0 en0_drive 0 0
ven1 en1_drive 0 0
ven2 en2_drive 0 0
ven3 en3_drive 0 0

.control
set num_threads=1

* T = 0 POINT
* The powered-down device beside the running copy defeats Newton, whose failed iterate
* then spoils the fallbacks. Newton is skipped, and the copy is found by gmin stepping or
* else by a pseudo-transient with a 100 us supply ramp.
optran 0 1 0 0.1u 300u 100u

* First order: with second-order Gear the run stopped on "timestep too small" in an npn of
* the core at ff_hot, as KX fell at the trip after the fast ramp, on a smooth trajectory.
option maxord=1
tran 0.5u 1100u 0 0.1u

* FAST RAMP
meas tran vout_300 find v(vout) at=300u
meas tran vref_300 find v(xdut.vref) at=300u
meas tran vref_dc_300 find v(vref_dc) at=300u
let ramp_error_pct = abs(vout_300 - vref_dc_300 * 127 / 128) / (vref_dc_300 * 127 / 128) * 100
let ramp_vref_pct = abs(vref_300 - vref_dc_300) / vref_dc_300 * 100
print ramp_error_pct ramp_vref_pct

* ERROR AT THE END OF EACH CODE
meas tran vout_63 find v(vout) at=500u
meas tran vref_63 find v(xdut.vref) at=500u
meas tran vout_0 find v(vout) at=700u
meas tran vref_0 find v(xdut.vref) at=700u
meas tran vout_21 find v(vout) at=900u
meas tran vref_21 find v(xdut.vref) at=900u
meas tran vout_42 find v(vout) at=1100u
meas tran vref_42 find v(xdut.vref) at=1100u
let error_63 = abs(vout_63 - vref_63 * 127 / 128) / (vref_63 / 128)
let error_0 = abs(vout_0 - vref_0 * 64 / 128) / (vref_0 / 128)
let error_21 = abs(vout_21 - vref_21 * 85 / 128) / (vref_21 / 128)
let error_42 = abs(vout_42 - vref_42 * 106 / 128) / (vref_42 / 128)
let error_lsb = max(max(error_63, error_0), max(error_21, error_42))
meas tran vref_dc find v(vref_dc) at=1100u
let vref_settle_pct = abs(vref_42 - vref_dc) / vref_dc * 100
print error_63 error_0 error_21 error_42 error_lsb vref_settle_pct
rusage all

* DEVICE VOLTAGES
source benches/include/hv_devices.ctl
.endc
.end
