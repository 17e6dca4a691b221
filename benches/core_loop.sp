* Core loop gain, branch currents and start-up trip point

* CORE
vsupply vdd 0 {vdd}
xcore vdd 0 vref vbe1 vbe8 pb pc ng bgr_core
xstart vdd 0 vref pb pc ng bgr_startup

* OPENED COPY
* PB and VREF of a second core are held at the first one's values. Stepping PB then moves
* the current the NMOS side returns (through the loop) and the current a mirror device
* gives (the output leg, held at VREF); their ratio is the loop gain.
xcore_open vdd 0 vref_open vbe1_open vbe8_open pb_open pc_open ng_open bgr_core
xstart_open vdd 0 vref_open pb_open pc_open ng_open bgr_startup
vforce_pb pb_open 0 2.4
vforce_ref vref_open 0 1.0

* R1 AT THE CORNER
* Branch currents are taken from the voltage across R1 and R2, since the devices of an
* extracted core are renumbered. A lone copy of R1, eight units of the core's rppd, gives
* the corner's value, and R2 is 55 of the same units.
ir1 0 r1_top 10u
xr1_copy0 r1_top r1_c1 0 rppd w=2u l=3.3u
xr1_copy1 r1_c1 r1_c2 0 rppd w=2u l=3.3u
xr1_copy2 r1_c2 r1_c3 0 rppd w=2u l=3.3u
xr1_copy3 r1_c3 r1_c4 0 rppd w=2u l=3.3u
xr1_copy4 r1_c4 r1_c5 0 rppd w=2u l=3.3u
xr1_copy5 r1_c5 r1_c6 0 rppd w=2u l=3.3u
xr1_copy6 r1_c6 r1_c7 0 rppd w=2u l=3.3u
xr1_copy7 r1_c7 0 0 rppd w=2u l=3.3u

* TRIP POINT
* A lone start-up cell with its sense input swept; its kicks end at the PB, PC and NG levels.
xstart_trip vdd 0 sense pb_trip pc_trip ng_trip bgr_startup
vsense sense 0 0
vpb_trip pb_trip 0 2.4
vpc_trip pc_trip 0 2.1
vng_trip ng_trip 0 1.4

* STARTING POINT
* Design values of the running core. Without them Sparse took minutes of gmin stepping
* with fast NMOS at -40 C, and KLU found no point at ss with best-case passives. With
* them and KLU, Newton found a second, unstable point at ff with worst-case passives
* (V_REF 0.84 V, loop gain 19), so the bench keeps Sparse.
.nodeset v(vref)=1.04 v(vbe1)=0.7 v(pb)={vdd - 1.18}

.control
set num_threads=1
op
let pb_dc = v(pb)
let pc_dc = v(pc)
let ng_dc = v(ng)
let vref_dc = v(vref)
let vbe_max = max(v(vbe1), v(xcore.qo))
let r1_ohm = v(r1_top) / 10u
let i_branch_b_ua = (v(xcore.nr) - v(vbe8)) / r1_ohm * 1e6
let i_out_ua = (v(vref) - v(xcore.qo)) / (r1_ohm * 55 / 8) * 1e6
print vref_dc pb_dc vbe_max i_branch_b_ua i_out_ua

* LOOP GAIN
alter vforce_pb dc = op1.pb_dc
alter vforce_ref dc = op1.vref_dc
alter vpb_trip dc = op1.pb_dc
alter vpc_trip dc = op1.pc_dc
alter vng_trip dc = op1.ng_dc
let low = op1.pb_dc - 2m
let high = op1.pb_dc + 2m
dc vforce_pb $&low $&high 1m
let returned = deriv(-i(vforce_pb))
let given = deriv(-i(vforce_ref))
let gain = 1 - returned / given
let loop_gain = gain[2]
print loop_gain

* START-UP TRIP
* The opened copy goes back to its starting values first. Held at the running point, it
* sent the sweep's first point into over 15 minutes of gmin stepping with the extracted
* core at -40 C.
alter vforce_pb dc = 2.4
alter vforce_ref dc = 1.0
dc vsense 0.4 1.2 4m
let kick_off = v(xstart_trip.kx) - v(vdd) / 2
meas dc trip_v when kick_off=0 fall=1
let trip_over_vbe_mv = (trip_v - op1.vbe_max) * 1000
let vref_over_trip_mv = (op1.vref_dc - trip_v) * 1000
print trip_v trip_over_vbe_mv vref_over_trip_mv
rusage all
.endc
.end
