* Box-method TC of V_REF, drawn core with its start-up
vsupply vdd 0 {vdd}

* The start-up is not drawn, and its netlist is included here as part of the fixture.
* The row then judges the extracted core alone. Once V_REF is up the kick is off and
* draws only leakage.
.include cells/bgr_startup.spice

* CORE
xcore vdd 0 vref vbe1 vbe8 pb pc ng bgr_core
xstart vdd 0 vref pb pc ng bgr_startup

* STARTING POINT
* Without design values to start from, Newton needed gmin stepping at every
* temperature of the extracted core (eleven minutes at tt in CI, 18 s with them). The
* sweep starts hot, where they lie closest, as in the whole circuit's TC bench.
.nodeset v(vref)=1.04 v(vbe1)=0.7 v(pb)={vdd - 1.18}

.control
save vref vbe1 vbe8
dc temp 125 -40 -5
meas dc vref_v find v(vref) at=27
let ptat = (vbe1 - vbe8) * 1000
meas dc ptat_mv find ptat at=27
print vref_v ptat_mv
set wr_singlescale
set wr_vecnames
wrdata tc.dat vref
rusage all
.endc
.end
