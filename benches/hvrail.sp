* Control rail: DC level against its design value, sinking, device stress and the core-off state

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* CORE AND RAIL
xcore vdd 0 vref vbe1 vbe8 pb pc ng bgr_core
xstart vdd 0 vref pb pc ng bgr_startup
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
* Early in the supply ramp PB sits at VDD and V_REF at zero; the lockout then holds the
* pass device off and the rail at 0 V.
xrail_off vdd 0 0 vdd vrail_off hvrail

.control
op
let vrail_v = v(vrail)
let idd_ua = 1e6 * i(vsense)
let vrail_off_v = v(vrail_off)

* STATE
* Seventeen divider units over six, times V_REF.
let vrail_error_mv = 1000 * (v(vrail) - 17 / 6 * v(vref))

print vrail_v vrail_error_mv idd_ua vrail_off_v v(vref) v(hold)

* SINK STEP
tran 0.1u 120u
meas tran rail_fed find v(vrail_sink) at=120u
meas tran rail_unfed find v(vrail) at=120u
meas tran rail_peak max v(vrail_sink) from=20u to=120u
let sink_shift_mv = 1000 * (rail_fed - rail_unfed)
let sink_peak_mv = 1000 * (rail_peak - rail_unfed)
print sink_shift_mv sink_peak_mv
rusage all

* DEVICE STRESS
* Gate-source and drain-source of every hv device in both rails and detectors, over the
* sink step.
source benches/include/hvrail_devices.ctl
.endc
.end
