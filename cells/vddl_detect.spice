.subckt vddl_detect VDD VDDL VSS HOLD

* SENSE
* The pull-up is a diode and a PMOS gated by VDDL in series, so it is strong while
* VDDL is absent and draws under 0.1 uA once VDDL is present.
xmu1 up1 up1 VDD VDD sg13_hv_pmos w=0.5u l=10u     ; diode, takes a threshold off the gate drive of xmu2
xmu2 sense VDDL up1 VDD sg13_hv_pmos w=0.5u l=10u  ; starved pull-up
xmk sense senseb VDD VDD sg13_hv_pmos w=0.3u l=20u ; keeper, restores the full rail and adds 0.12 V of hysteresis
xms sense VDDL VSS VSS sg13_hv_nmos w=2u l=1u      ; trips at 0.55 to 0.78 V, wins easily at 1.08 V and -40 C

* OUTPUT
* The sense node crosses the first threshold as slowly as VDDL ramps, so the first
* inverter is starved to keep its shoot-through from pulling the rail down.
xmi1p senseb sense VDD VDD sg13_hv_pmos w=0.3u l=10u ; starved, under 1 uA of shoot-through
xmi1n senseb sense VSS VSS sg13_hv_nmos w=0.3u l=10u ; starved, full-swing gate
xmi2p HOLD senseb VDD VDD sg13_hv_pmos w=2u l=0.45u  ; drives ten HOLD inputs, about 0.2 pF
xmi2n HOLD senseb VSS VSS sg13_hv_nmos w=1u l=0.6u   ; full-swing gate
.ends
