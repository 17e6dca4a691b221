.subckt vddl_detect VDD VDDL VSS HOLD

* SENSE
* A copy of one level-shifter input leg, one finger of its four, against a copy of
* its pull-up made twice as long. The sense node falls where one finger carries half
* the pull-up current, so HOLD is released, and asserted again as VDDL falls, only
* where every shifter's leg wins by two to one. No keeper: a release point that
* tracks the shifters needs no hysteresis, and a keeper is a snap in DC.
xmn sense VDDL s1 VSS sg13_hv_nmos w=1u l=0.45u     ; one finger of the shifter's xn1
xme s1 VDD VSS VSS sg13_hv_nmos w=1u l=0.6u         ; one finger of xn1e, enabled
xmp1 sense VSS p1 VDD sg13_hv_pmos w=0.3u l=10u     ; 24 um in series, twice the shifter's pull-up, half its current
xmp2 p1 VSS p2 VDD sg13_hv_pmos w=0.3u l=10u
xmp3 p2 VSS p3 VDD sg13_hv_pmos w=0.3u l=2u
xmp4 p3 VSS VDD VDD sg13_hv_pmos w=0.3u l=2u

* OUTPUT
* The sense node crosses the first threshold as slowly as VDDL ramps, so the first
* inverter is starved to keep its shoot-through from pulling the rail down. Two small
* inverters follow, so HOLD itself switches in nanoseconds and the ten HOLD inverters
* of the shifters never sit half way.
xmi1p senseb sense VDD VDD sg13_hv_pmos w=0.3u l=10u ; starved, under 1 uA of shoot-through
xmi1n senseb sense VSS VSS sg13_hv_nmos w=0.3u l=10u ; starved, full-swing gate
xmi2p n2 senseb VDD VDD sg13_hv_pmos w=0.3u l=2u     ; small, little shoot-through
xmi2n n2 senseb VSS VSS sg13_hv_nmos w=0.3u l=2u     ; full-swing gate
xmi3p n3 n2 VDD VDD sg13_hv_pmos w=0.5u l=0.45u      ; drives only the HOLD driver's gates
xmi3n n3 n2 VSS VSS sg13_hv_nmos w=0.3u l=0.6u       ; full-swing gate
xmi4p HOLD n3 VDD VDD sg13_hv_pmos w=2u l=0.45u      ; drives ten HOLD inputs, about 0.2 pF
xmi4n HOLD n3 VSS VSS sg13_hv_nmos w=1u l=0.6u       ; full-swing gate
.ends
