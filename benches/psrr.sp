* Supply rejection at VOUT, 1 kHz, code 63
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
alter vsupply ac = 1
ac dec 10 100 10k
meas ac vout_db find vdb(vout) at=1k
let psrr_db = -vout_db
print psrr_db
rusage all
.endc
.end
