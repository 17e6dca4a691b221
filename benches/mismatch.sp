* V_REF under mismatch, one sample a run
.include benches/include/static.inc

.control
op
let vref_mv = v(xdut.vref) * 1000
let vout_mv = v(vout) * 1000
print vref_mv vout_mv
rusage all
.endc
.end
