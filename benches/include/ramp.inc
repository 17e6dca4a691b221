* Whole-circuit fixture for transient benches: 100 us ramp of both supplies.
.include top/segref.spice

* A gmin of 0.1 nS carries the core through its start-up kick, where the default 1 pS
* stops on a timestep too small. It lowers V_REF by about 0.5 mV at 27 C.
.option gmin=1e-10

* SUPPLIES
vsupply vdd 0 pwl(0 0 100u {vdd})
vlogic vddl 0 pwl(0 0 100u {vddl})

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

* CORRECT-STATE REFERENCE
* A second core on a steady supply settles in its operating point to the correct-state
* V_REF of this corner; each run holds the device's settled V_REF against it.
vsupply_ref vdd_ref 0 {vdd}
xref_core vdd_ref 0 vref_dc ref_vbe1 ref_vbe8 ref_pb ref_pc bgr_core
xref_start vdd_ref 0 vref_dc ref_pb ref_pc bgr_startup

* Without a guess for the copy the operating point beside the powered-down device can
* fail in every fallback (testmode bench at tt).
.nodeset v(vref_dc)=1.045 v(ref_pb)={vdd - 0.97} v(ref_pc)={vdd - 1.24} v(ref_vbe1)=0.66 v(ref_vbe8)=0.62
