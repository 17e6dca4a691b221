* Supply rejection at VOUT, 1 kHz, code 63
.include benches/include/static.inc

.control
alter vsupply ac = 1
ac dec 10 100 10k
meas ac vout_db find vdb(vout) at=1k
let psrr_db = -vout_db
print psrr_db
rusage all
.endc
.end
