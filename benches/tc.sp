* Box-method TC of V_REF
.include benches/include/reference.inc

.control
save vref
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
wrdata tc.dat vref
rusage all
.endc
.end
