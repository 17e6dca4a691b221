.subckt bgr_startup VDD VSS VREF PB PC

* SENSE
* The pull-up stack is gated by VREF, so no gate sees the full supply once the core runs.
xmu1 KX VREF u1 VDD sg13_hv_pmos w=1u l=10u             ; four long devices: under 1 uA when VREF is up
xmu2 u1 VREF u2 VDD sg13_hv_pmos w=1u l=10u
xmu3 u2 VREF u3 VDD sg13_hv_pmos w=1u l=10u
xmu4 u3 VREF VDD VDD sg13_hv_pmos w=1u l=10u
xms KX VREF VSS VSS sg13_hv_nmos w=2u l=6u              ; trip centred in the cold window from V_BE + 50 mV to V_REF - 50 mV

* KICK
* Each kick is a switch in series with rhigh, so it draws a few microamps however far KX
* swings. The mirror then copies that current into every branch and the core rises
* smoothly from there, with no snap from zero current. The kicked output leg alone lifts
* VREF by under 0.1 V, which keeps it below the trip point until the pair conducts.
xmk PB KX kb VSS sg13_hv_nmos w=1u l=1u                 ; switch, full-swing gate so L above 0.6 um
xrk1 kb kb1 VSS rhigh w=0.5u l=100u                     ; four units make 1.2 MOhm, 1 to 4 uA of kick
xrk2 kb1 kb2 VSS rhigh w=0.5u l=100u
xrk3 kb2 kb3 VSS rhigh w=0.5u l=100u
xrk4 kb3 VSS VSS rhigh w=0.5u l=100u

* The cascode bias conducts only from about 1.2 V (ff_hot) to 1.8 V (ss_cold). Pulling PC
* too lets the kicked mirror carry current through its cascodes from a lower supply, so
* no npn waits at zero current while the supply rises.
xmkc PC KX kc VSS sg13_hv_nmos w=1u l=1u                ; as xmk
xrkc1 kc kc1 VSS rhigh w=0.5u l=100u                    ; six units make 1.8 MOhm, under 2 uA into the PC diode
xrkc2 kc1 kc2 VSS rhigh w=0.5u l=100u
xrkc3 kc2 kc3 VSS rhigh w=0.5u l=100u
xrkc4 kc3 kc4 VSS rhigh w=0.5u l=100u
xrkc5 kc4 kc5 VSS rhigh w=0.5u l=100u
xrkc6 kc5 VSS VSS rhigh w=0.5u l=100u
.ends bgr_startup
