* Control rail: DC level against its design value, sinking, device stress and the core-off state

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* CORE AND RAIL
xcore vdd 0 vref vbe1 vbe8 pb pc bgr_core
xstart vdd 0 vref pb pc bgr_startup
vsense vdd vdd_rail 0
xrail vdd_rail 0 vref pb vrail hvrail
xdetect vrail vddl 0 hold vddl_detect

* SINKING COPY
* From 20 us on, 20 uA is fed into the rail, as level-shifter edges and a rising
* supply do; the rail must pull it away and hold its level.
xrail_sink vdd 0 vref pb vrail_sink hvrail
xdetect_sink vrail_sink vddl 0 hold_sink vddl_detect
ifeed vdd vrail_sink pwl(0 0 20u 0 21u 20u)

* CORE-OFF COPY
* Early in the supply ramp PB sits at VDD and V_REF at zero; the rail then follows VDD a
* threshold down.
xrail_off vdd 0 0 vdd vrail_off hvrail

.control
op
let vrail_v = v(vrail)
let idd_ua = 1e6 * i(vsense)
let vrail_off_v = v(vrail_off)

* STATE
* Seventeen divider units over six, times V_REF.
let vrail_error_mv = 1000 * (v(vrail) - 17 / 6 * v(vref))

* DEVICE STRESS
* Gate-source and drain-source of every device in both rails and detectors.
let vmax_v = 0
let vmax_v = max(vmax_v, abs(v(pb)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(xrail.nb)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(xrail.nb)-0))
let vmax_v = max(vmax_v, abs(v(xrail.nb)-0))
let vmax_v = max(vmax_v, abs(v(xrail.tb)-v(xrail.filt)))
let vmax_v = max(vmax_v, abs(v(vref)-v(xrail.filt)))
let vmax_v = max(vmax_v, abs(v(xrail.t)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xrail.tb)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xrail.t)-0))
let vmax_v = max(vmax_v, abs(v(xrail.tb)-0))
let vmax_v = max(vmax_v, abs(v(xrail.nb)-0))
let vmax_v = max(vmax_v, abs(v(xrail.tail)-0))
let vmax_v = max(vmax_v, abs(v(xrail.filt)-v(xrail.tail)))
let vmax_v = max(vmax_v, abs(v(xrail.gate)-v(xrail.tail)))
let vmax_v = max(vmax_v, abs(v(xrail.fb)-v(xrail.tail)))
let vmax_v = max(vmax_v, abs(v(xrail.mid)-v(xrail.tail)))
let vmax_v = max(vmax_v, abs(v(xrail.mid)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(xrail.mid)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(xrail.mid)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(xrail.gate)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(xrail.gate)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(vrail)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(xrail.gate)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(xrail.gate)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(xrail.gate)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(xrail.sense)-v(vdd_rail)))
let vmax_v = max(vmax_v, abs(v(xrail.sense)-0))
let vmax_v = max(vmax_v, abs(v(xrail.sense)-0))
let vmax_v = max(vmax_v, abs(v(xrail.sense)-0))
let vmax_v = max(vmax_v, abs(v(xrail.k)-0))
let vmax_v = max(vmax_v, abs(v(xrail.nb)-0))
let vmax_v = max(vmax_v, abs(v(xrail.pr)-0))
let vmax_v = max(vmax_v, abs(v(xrail.pr)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xrail.pr)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xrail.pr)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xrail.k)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xrail.k)-0))
let vmax_v = max(vmax_v, abs(v(xrail.k)-0))
let vmax_v = max(vmax_v, abs(v(xrail.k)-0))
let vmax_v = max(vmax_v, abs(v(vrail)-0))
let vmax_v = max(vmax_v, abs(v(vddl)-v(xdetect.s1)))
let vmax_v = max(vmax_v, abs(v(xdetect.sense)-v(xdetect.s1)))
let vmax_v = max(vmax_v, abs(v(vrail)-0))
let vmax_v = max(vmax_v, abs(v(xdetect.s1)-0))
let vmax_v = max(vmax_v, abs(0-v(xdetect.p1)))
let vmax_v = max(vmax_v, abs(v(xdetect.sense)-v(xdetect.p1)))
let vmax_v = max(vmax_v, abs(0-v(xdetect.p2)))
let vmax_v = max(vmax_v, abs(v(xdetect.p1)-v(xdetect.p2)))
let vmax_v = max(vmax_v, abs(0-v(xdetect.p3)))
let vmax_v = max(vmax_v, abs(v(xdetect.p2)-v(xdetect.p3)))
let vmax_v = max(vmax_v, abs(0-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xdetect.p3)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xdetect.sense)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xdetect.senseb)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xdetect.sense)-0))
let vmax_v = max(vmax_v, abs(v(xdetect.senseb)-0))
let vmax_v = max(vmax_v, abs(v(xdetect.senseb)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xdetect.n2)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xdetect.senseb)-0))
let vmax_v = max(vmax_v, abs(v(xdetect.n2)-0))
let vmax_v = max(vmax_v, abs(v(xdetect.n2)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xdetect.n3)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xdetect.n2)-0))
let vmax_v = max(vmax_v, abs(v(xdetect.n3)-0))
let vmax_v = max(vmax_v, abs(v(xdetect.n3)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(hold)-v(vrail)))
let vmax_v = max(vmax_v, abs(v(xdetect.n3)-0))
let vmax_v = max(vmax_v, abs(v(hold)-0))
let vmax_v = max(vmax_v, abs(v(pb)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.nb)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.nb)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.nb)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.tb)-v(xrail_sink.filt)))
let vmax_v = max(vmax_v, abs(v(vref)-v(xrail_sink.filt)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.t)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.tb)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.t)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.tb)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.nb)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.tail)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.filt)-v(xrail_sink.tail)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.gate)-v(xrail_sink.tail)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.fb)-v(xrail_sink.tail)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.mid)-v(xrail_sink.tail)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.mid)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.mid)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.mid)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.gate)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.gate)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(vrail_sink)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.gate)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.gate)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.gate)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.sense)-v(vdd)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.sense)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.sense)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.sense)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.k)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.nb)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.pr)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.pr)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.pr)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.pr)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.k)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xrail_sink.k)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.k)-0))
let vmax_v = max(vmax_v, abs(v(xrail_sink.k)-0))
let vmax_v = max(vmax_v, abs(v(vrail_sink)-0))
let vmax_v = max(vmax_v, abs(v(vddl)-v(xdetect_sink.s1)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.sense)-v(xdetect_sink.s1)))
let vmax_v = max(vmax_v, abs(v(vrail_sink)-0))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.s1)-0))
let vmax_v = max(vmax_v, abs(0-v(xdetect_sink.p1)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.sense)-v(xdetect_sink.p1)))
let vmax_v = max(vmax_v, abs(0-v(xdetect_sink.p2)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.p1)-v(xdetect_sink.p2)))
let vmax_v = max(vmax_v, abs(0-v(xdetect_sink.p3)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.p2)-v(xdetect_sink.p3)))
let vmax_v = max(vmax_v, abs(0-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.p3)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.sense)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.senseb)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.sense)-0))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.senseb)-0))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.senseb)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.n2)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.senseb)-0))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.n2)-0))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.n2)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.n3)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.n2)-0))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.n3)-0))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.n3)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(hold_sink)-v(vrail_sink)))
let vmax_v = max(vmax_v, abs(v(xdetect_sink.n3)-0))
let vmax_v = max(vmax_v, abs(v(hold_sink)-0))
print vrail_v vrail_error_mv vmax_v idd_ua vrail_off_v v(vref) v(hold)

* SINK STEP
tran 0.1u 120u
meas tran rail_fed find v(vrail_sink) at=120u
meas tran rail_unfed find v(vrail) at=120u
meas tran rail_peak max v(vrail_sink) from=20u to=120u
let sink_shift_mv = 1000 * (rail_fed - rail_unfed)
let sink_peak_mv = 1000 * (rail_peak - rail_unfed)
print sink_shift_mv sink_peak_mv
rusage all
.endc
.end
