wrdata format of a temperature sweep

* vref = 3.3 / (2 + 1e-3 (T - 27)) from the tc1 of r1
vsupply vdd 0 3.3
r1 vdd mid 1k tc1=1e-3
r2 mid 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 125 5
let vref = v(mid)
wrdata tc.dat vref
.endc

.end
