* Control rail: DC level, device stress and the core-off state

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* CORE AND RAIL
xcore vdd 0 vref vbe1 vbe8 pb pc bgr_core
xstart vdd 0 vref pb pc bgr_startup
vsense vdd vdd_rail 0
xrail vdd_rail 0 vref pb vrail hvrail
xdetect vrail vddl 0 hold vddl_detect

* CORE-OFF COPY
* Early in the supply ramp PB sits at VDD and V_REF at zero; the rail must then follow VDD.
xrail_off vdd 0 0 vdd vrail_off hvrail

.control
op
let vrail_v = v(vrail)
let idd_ua = 1e6 * i(vsense)
let vrail_off_v = v(vrail_off)

* DEVICE STRESS
* Gate-source and drain-source of every device in hvrail and vddl_detect.
let stress = vector(24) * 0
let stress[0] = abs(v(pb) - v(vdd))
let stress[1] = abs(v(xrail.nb) - v(vdd))
let stress[2] = abs(v(xrail.nb))
let stress[3] = abs(v(xrail.tail))
let stress[4] = abs(v(vref) - v(xrail.tail))
let stress[5] = abs(v(xrail.gate) - v(xrail.tail))
let stress[6] = abs(v(xrail.fb) - v(xrail.tail))
let stress[7] = abs(v(xrail.mid) - v(xrail.tail))
let stress[8] = abs(v(vdd) - v(xrail.mid))
let stress[9] = abs(v(vdd) - v(xrail.gate))
let stress[10] = abs(v(vdd) - v(vrail))
let stress[11] = abs(v(xrail.gate) - v(xrail.pd1))
let stress[12] = abs(v(xrail.pd1))
let stress[13] = abs(v(xrail.gate))
let stress[14] = abs(v(vrail) - v(xdetect.up1))
let stress[15] = abs(v(xdetect.up1) - v(vddl))
let stress[16] = abs(v(xdetect.up1) - v(xdetect.sense))
let stress[17] = abs(v(vrail) - v(xdetect.sense))
let stress[18] = abs(v(vrail) - v(xdetect.senseb))
let stress[19] = abs(v(vrail) - v(hold))
let stress[20] = abs(v(xdetect.sense))
let stress[21] = abs(v(xdetect.senseb))
let stress[22] = abs(v(hold))
let stress[23] = abs(v(vddl))
let vmax_v = vecmax(stress)
print vrail_v vmax_v idd_ua vrail_off_v v(hold)
rusage all
.endc
.end
