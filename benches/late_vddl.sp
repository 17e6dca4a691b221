* late_vddl: logic supply 100 us after VDD, a code change, then VDDL down and up again with code edges on the way down
.include top/segref.spice

* SUPPLIES
* VDD ramps over 0 to 100 us. VDDL arrives over 200 to 300 us, falls over 600 to
* 800 us and returns over 1000 to 1100 us.
vsupply vdd 0 pwl(0 0 100u {vdd})
vlogic vddl 0 pwl(0 0 200u 0 300u {vddl} 600u {vddl} 800u 0 1000u 0 1100u {vddl})

* CODE PATTERN
* Code 42 from the start, 21 at 450 us, then six changes between 21 and 42 while VDDL
* falls through 0.80, 0.74, 0.68, 0.62, 0.56 and 0.50 V, the band where HOLD is
* released at one corner or another. Each change flips every code bit at once, the
* heaviest load on the control rail.
.param t1={600u + 200u * (1 - 0.80 / vddl)}
.param t2={600u + 200u * (1 - 0.74 / vddl)}
.param t3={600u + 200u * (1 - 0.68 / vddl)}
.param t4={600u + 200u * (1 - 0.62 / vddl)}
.param t5={600u + 200u * (1 - 0.56 / vddl)}
.param t6={600u + 200u * (1 - 0.50 / vddl)}
vpattern_odd odd 0 pwl(0 0 450u 0 450.001u 1 {t1} 1 {t1 + 1n} 0 {t2} 0 {t2 + 1n} 1
+ {t3} 1 {t3 + 1n} 0 {t4} 0 {t4 + 1n} 1 {t5} 1 {t5 + 1n} 0 {t6} 0 {t6 + 1n} 1)
vpattern_even even 0 pwl(0 1 450u 1 450.001u 0 {t1} 0 {t1 + 1n} 1 {t2} 1 {t2 + 1n} 0
+ {t3} 0 {t3 + 1n} 1 {t4} 1 {t4 + 1n} 0 {t5} 0 {t5 + 1n} 1 {t6} 1 {t6 + 1n} 0)

* CODE AND TEST DRIVERS
* Logic gates on VDDL: each output is VDDL or 0, with 100 Ohm of output resistance.
* Code 42 sets bits 1, 3 and 5, code 21 bits 0, 2 and 4.
bcode0 code0_drive 0 v = v(vddl) * v(odd)
bcode1 code1_drive 0 v = v(vddl) * v(even)
bcode2 code2_drive 0 v = v(vddl) * v(odd)
bcode3 code3_drive 0 v = v(vddl) * v(even)
bcode4 code4_drive 0 v = v(vddl) * v(odd)
bcode5 code5_drive 0 v = v(vddl) * v(even)
rcode0 code0_drive code0 100
rcode1 code1_drive code1 100
rcode2 code2_drive code2 100
rcode3 code3_drive code3 100
rcode4 code4_drive code4 100
rcode5 code5_drive code5 100
ren0 0 en0 100
ren1 0 en1 100
ren2 0 en2 100
ren3 0 en3 100

* DEVICE AND LOADS
xdut vdd vddl 0 code0 code1 code2 code3 code4 code5 en0 en1 en2 en3 vout tpin segref
cload vout 0 100p
rtester tpin tester 1k
ctester tester 0 100p

.control
set num_threads=1

* With second-order Gear the run stops on "timestep too small" as HOLD releases, at a
* largest step of 1 us, 0.1 us and 50 ns alike, and with KLU too. First order carries
* it through every release and code edge at 50 ns (see the design notes).
option maxord=1
tran 0.5u 1250u 0 0.05u

* CODES
* Each code is read 140 us after it was set, over eight filter time constants at ss_cold.
* With VDDL gone HOLD forces every bit low, so the code at 990 us is 0.
meas tran vout_a find v(vout) at=440u
meas tran vref_a find v(xdut.vref) at=440u
meas tran vout_b find v(vout) at=590u
meas tran vref_b find v(xdut.vref) at=590u
meas tran vout_c find v(vout) at=990u
meas tran vref_c find v(xdut.vref) at=990u
meas tran vout_d find v(vout) at=1240u
meas tran vref_d find v(xdut.vref) at=1240u
let error_a = abs(vout_a - vref_a * (64 + 42) / 128) / (vref_a / 128)
let error_b = abs(vout_b - vref_b * (64 + 21) / 128) / (vref_b / 128)
let error_c = abs(vout_c - vref_c * 64 / 128) / (vref_c / 128)
let error_d = abs(vout_d - vref_d * (64 + 21) / 128) / (vref_d / 128)
let code_error_lsb = max(max(error_a, error_b), max(error_c, error_d))
let code_errors = (error_a gt 0.5) + (error_b gt 0.5) + (error_c gt 0.5) + (error_d gt 0.5)

* CONTROL RAIL
* From 200 us, as VDDL begins to arrive, through every VDDL edge and code change. The
* rail comes up only once the core runs, and at ss_cold it is still rising at 150 us
* (0.95 V there, 2.79 V at 198 us).
meas tran rail_settled find v(xdut.vrail) at=440u
meas tran rail_min_v min v(xdut.vrail) from=200u to=1250u
meas tran rail_max_v max v(xdut.vrail) from=200u to=1250u
let rail_dip_mv = 1000 * (rail_settled - rail_min_v)
let rail_rise_mv = 1000 * (rail_max_v - rail_settled)

* HOLD
meas tran hold_release_v find v(vddl) when v(xdut.hold)=1.5 fall=1
meas tran hold_assert_v find v(vddl) when v(xdut.hold)=1.5 rise=2

print code_errors code_error_lsb rail_min_v rail_max_v rail_dip_mv rail_rise_mv hold_release_v hold_assert_v
print vout_a vout_b vout_c vout_d vref_d rail_settled

* DEVICE VOLTAGES
source benches/include/hv_devices.ctl
rusage all
.endc
.end
