.subckt bgr_startup VDD VSS VREF PB PC

* SENSE
* The pull-up stack is gated by VREF, so no gate sees the full supply once the core runs.
xmu1 KX VREF u1 VDD sg13_hv_pmos w=1u l=10u             ; four long devices: under 1 uA when VREF is up
xmu2 u1 VREF u2 VDD sg13_hv_pmos w=1u l=10u
xmu3 u2 VREF u3 VDD sg13_hv_pmos w=1u l=10u
xmu4 u3 VREF VDD VDD sg13_hv_pmos w=1u l=10u
xms KX VREF VSS VSS sg13_hv_nmos w=2u l=4u              ; trip about 0.15 V over threshold, above every V_BE

* KICK
xmk PB KX VSS VSS sg13_hv_nmos w=4u l=1u                ; full-swing gate, so L above 0.6 um

* The cascode bias conducts only from about 1.2 V (ff_hot) to 1.8 V (ss_cold). Pulling PC
* too lets the kicked mirror carry current through its cascodes from a lower supply, so
* no npn waits at zero current while the supply rises.
xmkc PC KX VSS VSS sg13_hv_nmos w=1u l=4u               ; weak, long: the PC diode is 10 um long
.ends bgr_startup
