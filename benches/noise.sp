* Integrated output noise, 10 Hz to 100 kHz, code 63
.include benches/include/static.inc

.control
* OPERATING POINT
* Pseudo-transient: the supplies switch on at t = 0 and the circuit runs 300 us, over
* ten filter time constants. Newton from scratch does not converge here (see the design
* notes).
optran 0 0 0 0.5u 300u 0
op
* The state: V_REF near 1.05 V, VOUT at its code, B0 at the control rail.
print v(xdut.vref) v(vout) v(xdut.b0) v(xdut.hold)
noise v(vout) vsupply dec 20 10 100k
let vn_uvrms = noise2.onoise_total * 1e6
print vn_uvrms
rusage all
.endc
.end
