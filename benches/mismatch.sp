* V_REF under mismatch, one sample a run
.include benches/include/reference.inc

.control
op
let vref_mv = v(vref) * 1000
print vref_mv
rusage all
.endc
.end
