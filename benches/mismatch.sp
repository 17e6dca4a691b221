* V_REF under mismatch, one sample a run
.include benches/include/reference.inc

* STARTING POINT
* Design values of the running core for Newton to start from. At the crossings the
* extracted core's point took minutes of gmin stepping, or was not found, without them.
.nodeset v(vref)=1.04 v(vbe1)=0.7 v(pb)={vdd - 0.95}

.control
op
let vref_mv = v(vref) * 1000
print vref_mv
rusage all
.endc
.end
