* Integrated output noise, 10 Hz to 100 kHz, code 63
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

* NOISE
* A summary at every point puts each device's integrated noise in the plot, for
* the datasheet's list of contributors.
noise v(vout) vsupply dec 20 10 100k 1
let vn_uvrms = noise2.onoise_total * 1e6
print vn_uvrms

* RECORDS
* Every source's spectrum goes to the raw file, from which the bench's script takes
* each block's density at 10 Hz and 10 kHz.
print noise2.all > noise_contributors.txt
setplot noise1
write noise_density.raw
set wr_singlescale
set wr_vecnames
wrdata noise.dat noise1.onoise_spectrum
rusage all
.endc
.end
