* Integrated output noise, 10 Hz to 100 kHz, code 63
.include benches/include/static.inc
.csparam code_word = {code}

.control
set num_threads=1

* OPERATING POINT
* Newton from a cold start has no reliable path into this circuit, so the point is taken
* the way the chip powers up: a pseudo-transient with a 100 us supply ramp, run to 300 us.
* The noise analysis repeats it.
optran 0 0 0 0.5u 300u 100u
op
let vref_state_pct = abs(v(xdut.vref) - v(vref_dc)) / v(vref_dc) * 100
let vout_state_lsb = abs(v(vout) - v(xdut.vref) * (64 + code_word) / 128) / (v(xdut.vref) / 128)
let rail_v = v(xdut.vrail)
let vref_v = v(xdut.vref)
print vref_v rail_v vref_state_pct vout_state_lsb

* NOISE
noise v(vout) vsupply dec 20 10 100k
let vn_uvrms = noise2.onoise_total * 1e6
print vn_uvrms
rusage all
.endc
.end
