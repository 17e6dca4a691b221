* Box-method TC of V_REF, whole circuit at code 63
.include benches/include/static.inc

.control
save xdut.vref vout xdut.b0 xdut.hold
dc temp -40 125 5
let vref = v(xdut.vref)
let vout = v(vout)
print vout[0] vout[33] v(xdut.b0)[0] v(xdut.hold)[0]
set wr_singlescale
set wr_vecnames
wrdata tc.dat vref
rusage all
.endc
.end
