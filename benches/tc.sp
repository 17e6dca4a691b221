* Box-method TC of V_REF
.include benches/include/reference.inc

* STARTING POINT
* Design values of the running core for Newton to start from. At the crossings the
* extracted core's point took minutes of gmin stepping, or was not found, without them.
* The sweep starts hot, where they lie closest: from -40 C no point was found at ss with
* best-case passives.
.nodeset v(vref)=1.04 v(vbe1)=0.7 v(pb)={vdd - 0.95}

.control
save vref
dc temp 125 -40 -5
set wr_singlescale
set wr_vecnames
wrdata tc.dat vref
rusage all
.endc
.end
