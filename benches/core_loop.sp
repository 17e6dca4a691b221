* Core loop gain, branch currents and start-up trip point

* CORE
vsupply vdd 0 {vdd}
xcore vdd 0 vref vbe1 vbe8 pb pc bgr_core
xstart vdd 0 vref pb pc bgr_startup

* OPENED COPY
* PB and VREF of a second core are held at the first one's values. Stepping PB then moves
* the current the NMOS side returns (through the loop) and the current a mirror device
* gives (the output leg, held at VREF); their ratio is the loop gain.
xcore_open vdd 0 vref_open vbe1_open vbe8_open pb_open pc_open bgr_core
xstart_open vdd 0 vref_open pb_open pc_open bgr_startup
vforce_pb pb_open 0 2.4
vforce_ref vref_open 0 1.0

* TRIP POINT
* A lone start-up cell with its sense input swept; its kick drains sit at the PB and PC levels.
xstart_trip vdd 0 sense pb_trip pc_trip bgr_startup
vsense sense 0 0
vpb_trip pb_trip 0 2.4
vpc_trip pc_trip 0 2.1

.control
op
let pb_dc = v(pb)
let pc_dc = v(pc)
let vref_dc = v(vref)
let vbe_max = max(v(vbe1), v(xcore.qo))
let i_branch_a_ua = @n.xcore.xmna.nsg13_hv_nmos[ids] * 1e6
let i_branch_b_ua = @n.xcore.xmnb.nsg13_hv_nmos[ids] * 1e6
let i_out_ua = @n.xcore.xmpo.nsg13_hv_pmos[ids] * 1e6
print vref_dc pb_dc vbe_max i_branch_a_ua i_branch_b_ua i_out_ua

* LOOP GAIN
alter vforce_pb dc = op1.pb_dc
alter vforce_ref dc = op1.vref_dc
alter vpb_trip dc = op1.pb_dc
alter vpc_trip dc = op1.pc_dc
let low = op1.pb_dc - 2m
let high = op1.pb_dc + 2m
dc vforce_pb $&low $&high 1m
let returned = deriv(-i(vforce_pb))
let given = deriv(-i(vforce_ref))
let gain = 1 - returned / given
let loop_gain = gain[2]
print loop_gain

* START-UP TRIP
dc vsense 0.4 1.2 4m
let kick_off = v(xstart_trip.kx) - v(vdd) / 2
meas dc trip_v when kick_off=0 fall=1
let trip_over_vbe_mv = (trip_v - op1.vbe_max) * 1000
let vref_over_trip_mv = (op1.vref_dc - trip_v) * 1000
print trip_v trip_over_vbe_mv vref_over_trip_mv
rusage all
.endc
.end
