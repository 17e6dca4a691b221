.subckt bgr_startup VDD VSS VREF PB PC NG

* SENSE
* The pull-up stack is gated from a quarter of VDD rather than from VREF, so no gate in it
* sees much more than three quarters of VDD, even when VDD is full before the core runs.
xrd1 VDD d1 VSS rhigh w=0.5u l=100u                     ; 9 over 3 units put M at VDD/4, 1 uA at tt
xrd2 d1 d2 VSS rhigh w=0.5u l=100u
xrd3 d2 d3 VSS rhigh w=0.5u l=100u
xrd4 d3 d4 VSS rhigh w=0.5u l=100u
xrd5 d4 d5 VSS rhigh w=0.5u l=100u
xrd6 d5 d6 VSS rhigh w=0.5u l=100u
xrd7 d6 d7 VSS rhigh w=0.5u l=100u
xrd8 d7 d8 VSS rhigh w=0.5u l=100u
xrd9 d8 M VSS rhigh w=0.5u l=100u
xrd10 M d10 VSS rhigh w=0.5u l=100u
xrd11 d10 d11 VSS rhigh w=0.5u l=100u
xrd12 d11 VSS VSS rhigh w=0.5u l=100u
xmu1 KX M u1 VDD sg13_hv_pmos w=1u l=10u                ; four long devices: about 1 uA
xmu2 u1 M u2 VDD sg13_hv_pmos w=1u l=10u
xmu3 u2 M u3 VDD sg13_hv_pmos w=1u l=10u
xmu4 u3 M VDD VDD sg13_hv_pmos w=1u l=10u

* With the core off nothing draws current from KX, which then sits at VDD. The cascode
* xmc holds the sense device's drain a threshold under PB, which the kick or the core
* keeps a V_SG under VDD.
xmc KX PB KS VSS sg13_hv_nmos w=1u l=1u                 ; cascode, full-swing gate so L above 0.6 um
xms KS VREF VSS VSS sg13_hv_nmos w=2.2u l=6u            ; trip centred in the cold window from V_BE + 50 mV to V_REF - 50 mV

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

* With the pair four times wider, the mirror's copy of the kick alone brought the core up
* 37 us later at ss_cold, so a third kick charges NG from VDD. At low supply the
* follower's threshold, raised by its source sitting well above the substrate, bounds it
* more than the resistor does.
xmkg VDD KX kg VSS sg13_hv_nmos w=1u l=1u               ; follower switch, full-swing gate so L above 0.6 um
xrkg kg NG VSS rhigh w=0.5u l=100u                      ; 270 kOhm, 6 uA at most, at ff_hot after a 10 us ramp
.ends bgr_startup
