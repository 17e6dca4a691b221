* DAC transfer: 64-code DC sweep, VOUT against (64 + code)/128 of V_REF
.include benches/include/segref_fixed_logic.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}

* CODE WORD
* vword holds the code plus a quarter, and each driver puts out its own bit of it at the
* logic level, through 100 Ohm. A dc sweep of vword then steps the code from 0 to 63,
* each point starting from the one before.
vword word 0 0.25
bcode0 code0_drive 0 v = {vddl} * (floor(v(word) / 1) - 2 * floor(v(word) / 2))
bcode1 code1_drive 0 v = {vddl} * (floor(v(word) / 2) - 2 * floor(v(word) / 4))
bcode2 code2_drive 0 v = {vddl} * (floor(v(word) / 4) - 2 * floor(v(word) / 8))
bcode3 code3_drive 0 v = {vddl} * (floor(v(word) / 8) - 2 * floor(v(word) / 16))
bcode4 code4_drive 0 v = {vddl} * (floor(v(word) / 16) - 2 * floor(v(word) / 32))
bcode5 code5_drive 0 v = {vddl} * (floor(v(word) / 32) - 2 * floor(v(word) / 64))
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
* Design values at code 0, where the sweep starts, as in the static fixture.
.nodeset v(xdut.vref)=1.04 v(xdut.vrb)=1.04 v(xdut.vsel)=0.52 v(xdut.vfilt)=0.52
+ v(vout)=0.52 v(xdut.vrail)=2.95 v(xdut.xrail.filt)=1.04 v(vref_dc)=1.04

.include benches/include/reference_copy.inc

.control
set num_threads=1

* SWEEP
* Newton at code 0, then each code from the one before.
save vout xdut.vref xdut.vrail xdut.vbe1 xdut.vbe8 vref_dc word
dc vword 0.25 63.25 1

* STATE
let lsb = v(xdut.vref) / 128
let code = floor(v(word))
let ideal = (64 + code) * lsb
let dc_error_lsb = vecmax(abs(v(vout) - ideal) / lsb)
let vref_state_pct = vecmax(abs(v(xdut.vref) - v(vref_dc)) / v(vref_dc)) * 100
let rail_v = v(xdut.vrail)[63]
* The rail's design value is seventeen divider units over six, times V_REF.
let rail_state_mv = 1000 * vecmax(abs(v(xdut.vrail) - 17 / 6 * v(xdut.vref)))
let points = length(code)
print points rail_v dc_error_lsb vref_state_pct rail_state_mv

* ENDS OF THE RANGE
* Signed errors against the device's own V_REF, for the rows under mismatch, where the
* reference copy draws a mismatch of its own. V_BE1 less V_BE8 shows the core at its
* PTAT point.
let error_0_lsb = (v(vout)[0] - ideal[0]) / lsb[0]
let error_63_lsb = (v(vout)[63] - ideal[63]) / lsb[63]
let ptat_mv = 1000 * (v(xdut.vbe1)[63] - v(xdut.vbe8)[63])
print error_0_lsb error_63_lsb ptat_mv

* TRANSFER FILE
let vref = v(xdut.vref)
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac.dat vout vref
rusage all
.endc
.end
