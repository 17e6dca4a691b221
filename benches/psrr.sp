* Supply rejection at VOUT, 1 kHz, code 63
.include benches/include/static.inc
.csparam code_word = {code}

.control
set num_threads=1

* OPERATING POINT
* Pseudo-transient with a 100 us supply ramp, as in the noise bench; the ac analysis
* repeats it.
optran 0 0 0 0.5u 300u 100u
op
let vref_state_pct = abs(v(xdut.vref) - v(vref_dc)) / v(vref_dc) * 100
let vout_state_lsb = abs(v(vout) - v(xdut.vref) * (64 + code_word) / 128) / (v(xdut.vref) / 128)
let rail_v = v(xdut.vrail)
let vref_v = v(xdut.vref)
print vref_v rail_v vref_state_pct vout_state_lsb

* REJECTION
alter vsupply ac = 1
ac dec 10 100 10k
meas ac vout_db find vdb(vout) at=1k
let psrr_db = -vout_db
print psrr_db
rusage all
.endc
.end
