.subckt hvrail VDD VSS VREF PB VRAIL

* BIAS FROM THE CORE MIRROR
xmb nb PB VDD VDD sg13_hv_pmos w=2.65u l=10u            ; 1 uA, a 1/15 copy of the core branch
xmnd nb nb VSS VSS sg13_hv_nmos w=2u l=10u              ; long diode for the tail and sink mirrors

* REFERENCE FILTER
* The rail follows FILT, V_REF through 10 MOhm and 2 pF (tau 20 us), so a fast V_REF
* disturbance (a code-change kick, a test channel opening) moves the rail less. Nothing
* bypasses it: a bypass timed from the rail deadlocked the power-up.
xrf1 VREF f1 VSS rhigh w=0.5u l=169u b=9                ; 5 MOhm unit
xrf2 f1 FILT VSS rhigh w=0.5u l=169u b=9                ; as xrf1, 10 MOhm in all
xcf FILT VSS cap_cmim w=36.5u l=36.5u                   ; 2 pF

* CORE-OFF LOCKOUT
* Until the core carries current, xoff holds the pass gate at VDD, so the rail stays at
* 0 V and no latch resolves on a rail of a few hundred millivolts while VDD rises.
* Once the core runs, a 1 uA copy of its branch pulls LK far over the 20 MOhm load and
* xoff turns off.
xcp LK PB VDD VDD sg13_hv_pmos w=2.65u l=10u            ; 1 uA, as xmb
xrl1 LK l1 VSS rhigh w=0.5u l=169u b=19                 ; two 10 MOhm units
xrl2 l1 VSS VSS rhigh w=0.5u l=169u b=19                ; as xrl1
xoff gate LK VDD VDD sg13_hv_pmos w=1u l=1u             ; on while LK is low

* ERROR AMPLIFIER
* The mirror diode sits on the feedback side, so a high rail pulls the pass gate up.
xmt tail nb VSS VSS sg13_hv_nmos w=2u l=10u             ; 1 uA tail
xm1 gate FILT tail VSS sg13_hv_nmos w=8u l=4u           ; weak inversion, 0.4 V of tail headroom at ss and -40 C
xm2 mid fb tail VSS sg13_hv_nmos w=8u l=4u              ; matches xm1
xml2 mid mid VDD VDD sg13_hv_pmos w=2u l=4u             ; mirror diode
xml1 gate mid VDD VDD sg13_hv_pmos w=2u l=4u            ; matches xml2

* PASS DEVICE
xmp VRAIL gate VDD VDD sg13_hv_pmos w=80u l=1u ng=16    ; wide, so a code change's few hundred microamps need little more gate drive
xcc gate VRAIL cap_cmim w=80u l=80u                     ; 9.6 pF Miller cap
xcl gate gate VDD VDD sg13_hv_pmos w=0.3u l=10u          ; clamp: the gate never falls far below VDD; weak, so it stays off while the rail regulates

* SINK
* The sink mirrors what the pass copy (a quarter of the pass current) falls short of
* 0.5 uA, a hundred times over. The pass device thus never carries less than about 2 uA,
* and a rail pushed up by level-shifter edges or a load that feeds it is pulled back
* by 35 to 50 uA. The 0.5 uA reference also slews the sink's gate, so it is not made
* smaller. No device here sees more than the rail or VDD less a diode.
xss sense gate VDD VDD sg13_hv_pmos w=20u l=1u ng=4     ; a quarter of xmp
xsd sense sense VSS VSS sg13_hv_nmos w=1u l=2u           ; diode of the copy, L for matching with xsm
xsm k sense VSS VSS sg13_hv_nmos w=1u l=2u              ; takes the copy out of the reference
xbn pr nb VSS VSS sg13_hv_nmos w=0.5u l=10u             ; 0.25 uA from the rail
xbp pr pr VRAIL VRAIL sg13_hv_pmos w=2u l=4u           ; diode turning the 0.25 uA into a rail-side mirror
xkp k pr VRAIL VRAIL sg13_hv_pmos w=4u l=4u             ; 0.5 uA reference
xkd k k VSS VSS sg13_hv_nmos w=1u l=1u                 ; diode that xsink copies a hundred times
xsink VRAIL k VSS VSS sg13_hv_nmos w=100u l=1u ng=10    ; a hundred times xkd, 35 uA at ss and -40 C

* DIVIDER
* Eleven units over six put the rail at 2.83 times V_REF, about 2.95 V, so it still
* regulates at VDD = 3.0 V and stays well under 3.3 V.
xrd1 VRAIL d1 VSS rhigh w=0.5u l=19u b=1               ; divider unit, one rhigh size for the 17 to 6 ratio
xrd2 d1 d2 VSS rhigh w=0.5u l=19u b=1
xrd3 d2 d3 VSS rhigh w=0.5u l=19u b=1
xrd4 d3 d4 VSS rhigh w=0.5u l=19u b=1
xrd5 d4 d5 VSS rhigh w=0.5u l=19u b=1
xrd6 d5 d6 VSS rhigh w=0.5u l=19u b=1
xrd7 d6 d7 VSS rhigh w=0.5u l=19u b=1
xrd8 d7 d8 VSS rhigh w=0.5u l=19u b=1
xrd9 d8 d9 VSS rhigh w=0.5u l=19u b=1
xrd10 d9 d10 VSS rhigh w=0.5u l=19u b=1
xrd11 d10 fb VSS rhigh w=0.5u l=19u b=1
xrb1 fb b1 VSS rhigh w=0.5u l=19u b=1                   ; as xrd1
xrb2 b1 b2 VSS rhigh w=0.5u l=19u b=1
xrb3 b2 b3 VSS rhigh w=0.5u l=19u b=1
xrb4 b3 b4 VSS rhigh w=0.5u l=19u b=1
xrb5 b4 b5 VSS rhigh w=0.5u l=19u b=1
xrb6 b5 VSS VSS rhigh w=0.5u l=19u b=1

* RESERVOIR
* A code change moves up to six code lines and their complements at once, about 1.3 pF
* each, and the charge comes from here before the pass device follows. A larger
* reservoir slows the rail's rise, and the whole-circuit transients then no longer ran
* at ss_cold (see the design notes), so the dip is held by the wide pass device and the
* shifters' starved first inverters instead.
xcr1 VRAIL VSS cap_cmim w=60u l=60u                     ; four make 21.6 pF
xcr2 VRAIL VSS cap_cmim w=60u l=60u
xcr3 VRAIL VSS cap_cmim w=60u l=60u
xcr4 VRAIL VSS cap_cmim w=60u l=60u
.ends hvrail
