* Integrated output noise, 10 Hz to 100 kHz, code 63
.include benches/include/static.inc

.control
noise v(vout) vsupply dec 20 10 100k
let vn_uvrms = noise2.onoise_total * 1e6
print vn_uvrms
rusage all
.endc
.end
