* Whole-circuit fixture for DC, AC and noise benches: code from .param code, test off. The
* level shifters and vddl_detect are ideal drivers here (see gen/fixed_logic.tcl).
.include benches/include/segref_fixed_logic.spice
.param code=63 ac_supply=0

* SUPPLIES
vsupply vdd 0 dc {vdd} ac {ac_supply}
vlogic vddl 0 dc {vddl}

* CONTROL INPUTS
* Logic-level drivers with 100 Ohm of output resistance.
vcode0 code0_drive 0 dc {vddl * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 code1_drive 0 dc {vddl * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2_drive 0 dc {vddl * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3_drive 0 dc {vddl * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4_drive 0 dc {vddl * (floor(code / 16) - 2 * floor(code / 32))}
vcode5 code5_drive 0 dc {vddl * (floor(code / 32) - 2 * floor(code / 64))}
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

* STARTING POINT
* Design values of the reference, the setpoint chain and the control rail (17/6 of
* V_REF), for Newton and gmin stepping to start from. Without them the point at
* ss_cold took over 5 minutes of gmin stepping.
.nodeset v(xdut.vref)=1.04 v(xdut.vrb)=1.04 v(xdut.vsel)={1.04 * (64 + code) / 128}
+ v(xdut.vfilt)={1.04 * (64 + code) / 128} v(vout)={1.04 * (64 + code) / 128}
+ v(xdut.vrail)=2.95 v(xdut.xrail.filt)=1.04 v(vref_dc)=1.04

.include benches/include/reference_copy.inc
