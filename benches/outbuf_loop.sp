* outbuf loop gain, capacitive and tester loads
.param cload=100p tester=1
vdd vdd 0 {vdd}

* BIAS AND REFERENCE
xcore vdd 0 vref vbe1 vbe8 pb pc ng bgr_core
xstart vdd 0 vref pb pc ng bgr_startup
xfilter vref inp 0 noise_filter

* BUFFER AND LOAD
* The loop is broken between out and inn by vloop. With tester = 0 the pin network hangs on 1 TOhm.
xdut vdd 0 inp inn out pb pc outbuf
vloop inn out dc 0 ac 1
cload out 0 {cload}
rtester out pin {1k + (1 - tester)*1e12}
ctester pin 0 100p

.include benches/include/reference_copy.inc

* STARTING POINT
* Design values of the running core for Newton to start from. At the crossings the
* extracted core's point took minutes of gmin stepping, or was not found, without them.
.nodeset v(vref)=1.04 v(vbe1)=0.7 v(pb)={vdd - 0.95}

.control
set num_threads=1

* STATE
* The buffer output sits at its input, and V_REF at the copy's.
op
let vref_state_pct = abs(v(vref) - v(vref_dc)) / v(vref_dc) * 100
let follow_mv = 1000 * abs(v(out) - v(inp))
print vref_state_pct follow_mv

* LOOP
ac dec 20 0.1 1g
let tail_ua = 1e6*@n.xdut.xmtail.nsg13_hv_pmos[ids]
let offset_uv = 1e6*(@n.xdut.xmpp.nsg13_hv_pmos[vgs] - @n.xdut.xmpn.nsg13_hv_pmos[vgs])
let tail_mirror_margin_v = @n.xdut.xmtail.nsg13_hv_pmos[vds] - @n.xdut.xmtail.nsg13_hv_pmos[vdss]
let tail_cascode_margin_v = @n.xdut.xmtailc.nsg13_hv_pmos[vds] - @n.xdut.xmtailc.nsg13_hv_pmos[vdss]
print tail_ua offset_uv tail_mirror_margin_v tail_cascode_margin_v

let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=0.1
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
meas ac f180_hz when loop_deg=-180 fall=1
meas ac gain_at_f180_db find loop_db at=f180_hz
let phase_margin_deg = 180 + phase_deg
let gain_margin_db = -gain_at_f180_db
print phase_margin_deg gain_margin_db
rusage all
.endc
.end
