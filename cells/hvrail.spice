.subckt hvrail VDD VSS VREF PB VRAIL

* BIAS FROM THE CORE MIRROR
xmb nb PB VDD VDD sg13_hv_pmos w=10.7u l=10u            ; 1 uA, a 1/15 copy of the core branch
xmnd nb nb VSS VSS sg13_hv_nmos w=2u l=10u              ; long diode for the tail mirror

* ERROR AMPLIFIER
* The mirror diode sits on the feedback side, so a high rail pulls the pass gate up.
xmt tail nb VSS VSS sg13_hv_nmos w=2u l=10u             ; 1 uA tail
xm1 gate VREF tail VSS sg13_hv_nmos w=4u l=2u           ; weak inversion, 0.4 V of tail headroom at ss and -40 C
xm2 mid fb tail VSS sg13_hv_nmos w=4u l=2u              ; matches xm1
xml2 mid mid VDD VDD sg13_hv_pmos w=2u l=2u             ; mirror diode
xml1 gate mid VDD VDD sg13_hv_pmos w=2u l=2u            ; matches xml2

* PASS DEVICE
* A voltage-driven pass can source far more than the tail, which keeps the rail up
* under gmin stepping and refills it after level-shifter edges.
xmp VRAIL gate VDD VDD sg13_hv_pmos w=10u l=1u ng=2     ; over 100 uA with 0.7 V of extra gate drive, 60 mV dropout at 3.0 V
xcc gate VRAIL cap_cmim w=80u l=80u                     ; 9.6 pF Miller cap, 62 deg of phase margin
xpd1 pd1 VSS gate VDD sg13_hv_pmos w=0.3u l=40u         ; with xpd2, pulls the pass gate to a threshold when the core is off
xpd2 VSS VSS pd1 VDD sg13_hv_pmos w=0.3u l=40u          ; series pair keeps the steady pull under 0.2 uA

xcl gate gate VDD VDD sg13_hv_pmos w=1u l=4u             ; clamp: the gate never falls far below VDD, so it slews little when a rising VDD passes the set point

* DIVIDER
* Fifteen units over eight put the rail at 2.9 times V_REF, about 3.05 V.
xrt1 VRAIL t1 VSS rhigh w=0.5u l=19u b=1                ; 0.25 MOhm unit, 0.13 uA through the divider
xrt2 t1 t2 VSS rhigh w=0.5u l=19u b=1
xrt3 t2 t3 VSS rhigh w=0.5u l=19u b=1
xrt4 t3 t4 VSS rhigh w=0.5u l=19u b=1
xrt5 t4 t5 VSS rhigh w=0.5u l=19u b=1
xrt6 t5 t6 VSS rhigh w=0.5u l=19u b=1
xrt7 t6 t7 VSS rhigh w=0.5u l=19u b=1
xrt8 t7 t8 VSS rhigh w=0.5u l=19u b=1
xrt9 t8 t9 VSS rhigh w=0.5u l=19u b=1
xrt10 t9 t10 VSS rhigh w=0.5u l=19u b=1
xrt11 t10 t11 VSS rhigh w=0.5u l=19u b=1
xrt12 t11 t12 VSS rhigh w=0.5u l=19u b=1
xrt13 t12 t13 VSS rhigh w=0.5u l=19u b=1
xrt14 t13 t14 VSS rhigh w=0.5u l=19u b=1
xrt15 t14 fb VSS rhigh w=0.5u l=19u b=1
xrb1 fb b1 VSS rhigh w=0.5u l=19u b=1
xrb2 b1 b2 VSS rhigh w=0.5u l=19u b=1
xrb3 b2 b3 VSS rhigh w=0.5u l=19u b=1
xrb4 b3 b4 VSS rhigh w=0.5u l=19u b=1
xrb5 b4 b5 VSS rhigh w=0.5u l=19u b=1
xrb6 b5 b6 VSS rhigh w=0.5u l=19u b=1
xrb7 b6 b7 VSS rhigh w=0.5u l=19u b=1
xrb8 b7 VSS VSS rhigh w=0.5u l=19u b=1

* RESERVOIR
xcr1 VRAIL VSS cap_cmim w=60u l=60u                     ; four make 21.6 pF, about 0.2 V of droop per level-shifter edge
xcr2 VRAIL VSS cap_cmim w=60u l=60u
xcr3 VRAIL VSS cap_cmim w=60u l=60u
xcr4 VRAIL VSS cap_cmim w=60u l=60u
.ends hvrail
