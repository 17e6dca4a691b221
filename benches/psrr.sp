* Supply rejection at VOUT, 1 kHz, code 63
.include benches/include/static.inc
.csparam code_word = {code}

.control
set num_threads=1

* OPERATING POINT
* From the fixture with ideal logic drivers (see the fixture), by Newton or ngspice's
* fallbacks; the state printed below is held by rows.
op
let vref_state_pct = abs(v(xdut.vref) - v(vref_dc)) / v(vref_dc) * 100
let vout_state_lsb = abs(v(vout) - v(xdut.vref) * (64 + code_word) / 128) / (v(xdut.vref) / 128)
let rail_v = v(xdut.vrail)
let vref_v = v(xdut.vref)
* The rail's design value is seventeen divider units over six, times V_REF.
let rail_state_mv = 1000 * abs(v(xdut.vrail) - 17 / 6 * v(xdut.vref))
print vref_v rail_v vref_state_pct vout_state_lsb rail_state_mv

* REJECTION
alter vsupply ac = 1
ac dec 10 100 10k
meas ac vout_db find vdb(vout) at=1k
let psrr_db = -vout_db
print psrr_db
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdb(vout)
rusage all
.endc
.end
