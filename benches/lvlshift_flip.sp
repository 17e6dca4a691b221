* lvlshift_flip: level-shifter delay on the control rail, and HOLD with VDDL gone

* SUPPLIES
* VDDL drops away at 8 us while IN stays high, to check that HOLD wins.
vdd vdd 0 {vdd}
vddl vddl 0 pwl(0 {vddl} 8u {vddl} 9u 0)

* CORE
xcore vdd 0 vref vbe1 vbe8 pb pc ng bgr_core
xstart vdd 0 vref pb pc ng bgr_startup

* RAIL AND DETECTOR
xrail vdd 0 vref pb vrail hvrail
xdetect vrail vddl 0 hold vddl_detect

* INPUT
* A VDDL-level logic output with 1 ns edges through 100 Ohm. It still toggles after
* VDDL is gone, to show that HOLD ignores it.
vin in_source 0 pwl(0 0 2u 0 2.001u {vddl} 4u {vddl} 4.001u 0 6u 0 6.001u {vddl}
+ 11u {vddl} 11.001u 0 12u 0 12.001u {vddl})
rin in_source in 100

* DEVICE UNDER TEST
xdut vddl vrail 0 in hold out outb lvlshift

* GATE LOAD
* Each line drives 32 transmission-gate gates of 10 um, half NMOS and half PMOS,
* with the channels at a tap voltage, plus 100 fF of wiring.
vtap tap 0 1.0
xloadn1 tap out tap 0 sg13_hv_nmos w=10u l=0.6u m=16
xloadp1 tap out tap vdd sg13_hv_pmos w=10u l=0.45u m=16
xloadn2 tap outb tap 0 sg13_hv_nmos w=10u l=0.6u m=16
xloadp2 tap outb tap vdd sg13_hv_pmos w=10u l=0.45u m=16
xwire1 out 0 cparasitic c=100f
xwire2 outb 0 cparasitic c=100f

.control
set num_threads=1
tran 5n 14u
meas tran rail_v find v(vrail) at=1.9u
let half_rail = rail_v/2
meas tran vddl_v find v(vddl) at=1.9u
let half_vddl = vddl_v/2

* DELAYS
meas tran out_rise_s trig v(in) val=$&half_vddl rise=1 targ v(out) val=$&half_rail rise=1
meas tran outb_fall_s trig v(in) val=$&half_vddl rise=1 targ v(outb) val=$&half_rail fall=1
meas tran out_fall_s trig v(in) val=$&half_vddl fall=1 targ v(out) val=$&half_rail fall=1
meas tran outb_rise_s trig v(in) val=$&half_vddl fall=1 targ v(outb) val=$&half_rail rise=1
let delays = vector(4)*0
let delays[0] = out_rise_s
let delays[1] = out_fall_s
let delays[2] = outb_rise_s
let delays[3] = outb_fall_s
let flip_ns = 1e9*vecmax(delays)

* STATE BEFORE VDDL GOES
meas tran out_high_v find v(out) at=7.9u
meas tran rail_droop_v min v(vrail) from=1.9u to=7.9u

* HOLD
meas tran hold_out_v max v(out) from=10u to=14u
meas tran hold_outb_v min v(outb) from=10u to=14u

echo "flip_ns = $&flip_ns"
echo "rail_v = $&rail_v"
echo "rail_droop_v = $&rail_droop_v"
echo "out_high_v = $&out_high_v"
echo "hold_out_v = $&hold_out_v"
echo "hold_outb_v = $&hold_outb_v"
rusage all
.endc
.end
