* Whole-circuit fixture for transient benches, fed by supplies named vsupply and vlogic.
.include top/segref.spice

* DEVICE AND LOADS
xdut vdd vddl 0 code0 code1 code2 code3 code4 code5 en0 en1 en2 en3 vout tpin segref
cload vout 0 100p
rtester tpin tester 1k
ctester tester 0 100p
rcode0 code0_drive code0 100
rcode1 code1_drive code1 100
rcode2 code2_drive code2 100
rcode3 code3_drive code3 100
rcode4 code4_drive code4 100
rcode5 code5_drive code5 100
ren0 en0_drive en0 100
ren1 en1_drive en1 100
ren2 en2_drive en2 100
ren3 en3_drive en3 100

.include benches/include/reference_copy.inc
