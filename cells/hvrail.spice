.subckt hvrail VDD VSS VREF PB VRAIL

* BIAS FROM THE CORE MIRROR
xmb nb PB VDD VDD sg13_hv_pmos w=10.7u l=10u            ; 1 uA, a 1/15 copy of the core branch
xmnd nb nb VSS VSS sg13_hv_nmos w=2u l=10u              ; long diode for the tail and sink mirrors

* REFERENCE FILTER
* The rail follows FILT, V_REF through 40 MOhm and 20 pF (tau 0.8 ms), so a test
* channel that pulls V_REF down for a 100 us step moves the rail by a tenth of it.
* During power-up the bypass xbyp shorts the filter, so the rail starts with the
* core. The timer node T rises from the rail with a 150 us time constant and then
* opens the bypass, long after V_REF has settled on a 100 us supply ramp.
xrf1 VREF f1 VSS rhigh w=0.5u l=169u b=9                ; 5 MOhm unit
xrf2 f1 f2 VSS rhigh w=0.5u l=169u b=9
xrf3 f2 f3 VSS rhigh w=0.5u l=169u b=9
xrf4 f3 f4 VSS rhigh w=0.5u l=169u b=9
xrf5 f4 f5 VSS rhigh w=0.5u l=169u b=9
xrf6 f5 f6 VSS rhigh w=0.5u l=169u b=9
xrf7 f6 f7 VSS rhigh w=0.5u l=169u b=9
xrf8 f7 FILT VSS rhigh w=0.5u l=169u b=9
xcf FILT VSS cap_cmim w=115.5u l=115.5u                 ; 20 pF
xbyp VREF tb FILT VSS sg13_hv_nmos w=2u l=0.6u          ; full-swing gate

xrt1 VRAIL t1 VSS rhigh w=0.5u l=169u b=9               ; three units, 15 MOhm
xrt2 t1 t2 VSS rhigh w=0.5u l=169u b=9
xrt3 t2 T VSS rhigh w=0.5u l=169u b=9
xct T VSS cap_cmim w=81.6u l=81.6u                      ; 10 pF
xtp tb T VRAIL VRAIL sg13_hv_pmos w=0.3u l=10u          ; starved, T crosses slowly
xtn tb T VSS VSS sg13_hv_nmos w=0.3u l=10u              ; starved, full-swing gate

* ERROR AMPLIFIER
* The mirror diode sits on the feedback side, so a high rail pulls the pass gate up.
xmt tail nb VSS VSS sg13_hv_nmos w=2u l=10u             ; 1 uA tail
xm1 gate FILT tail VSS sg13_hv_nmos w=8u l=4u           ; weak inversion, 0.4 V of tail headroom at ss and -40 C
xm2 mid fb tail VSS sg13_hv_nmos w=8u l=4u              ; matches xm1
xml2 mid mid VDD VDD sg13_hv_pmos w=2u l=4u             ; mirror diode
xml1 gate mid VDD VDD sg13_hv_pmos w=2u l=4u            ; matches xml2

* PASS DEVICE
xmp VRAIL gate VDD VDD sg13_hv_pmos w=20u l=1u ng=4     ; regulates at VDD = 3.0 V with a small gate drive, over 100 uA with 0.7 V more
xcc gate VRAIL cap_cmim w=80u l=80u                     ; 9.6 pF Miller cap
xcl gate gate VDD VDD sg13_hv_pmos w=0.3u l=10u          ; clamp: the gate never falls far below VDD; weak, so it stays off while the rail regulates
* While the core is off the pass device is a diode through xrg, so the rail follows VDD
* a threshold down. Running, the gate sits near the rail and xrg carries almost nothing.
xrg1 gate g1 VSS rhigh w=0.5u l=169u b=9                ; eight units, 40 MOhm
xrg2 g1 g2 VSS rhigh w=0.5u l=169u b=9
xrg3 g2 g3 VSS rhigh w=0.5u l=169u b=9
xrg4 g3 g4 VSS rhigh w=0.5u l=169u b=9
xrg5 g4 g5 VSS rhigh w=0.5u l=169u b=9
xrg6 g5 g6 VSS rhigh w=0.5u l=169u b=9
xrg7 g6 g7 VSS rhigh w=0.5u l=169u b=9
xrg8 g7 VRAIL VSS rhigh w=0.5u l=169u b=9

* SINK
* The sink mirrors what the pass copy (a quarter of the pass current) falls short of
* 0.5 uA, a hundred times over. The pass device thus never carries less than about 2 uA,
* and a rail pushed up by level-shifter edges or a load that feeds it is pulled back
* by 35 to 50 uA. The 0.5 uA reference also slews the sink's gate, so it is not made
* smaller. No device here sees more than the rail or VDD less a diode.
xss sense gate VDD VDD sg13_hv_pmos w=5u l=1u           ; a quarter of xmp
xsd sense sense VSS VSS sg13_hv_nmos w=1u l=2u
xsm k sense VSS VSS sg13_hv_nmos w=1u l=2u              ; takes the copy out of the reference
xbn pr nb VSS VSS sg13_hv_nmos w=0.5u l=10u             ; 0.25 uA from the rail
xbp pr pr VRAIL VRAIL sg13_hv_pmos w=2u l=4u
xkp k pr VRAIL VRAIL sg13_hv_pmos w=4u l=4u             ; 0.5 uA reference
xkd k k VSS VSS sg13_hv_nmos w=1u l=1u
xsink VRAIL k VSS VSS sg13_hv_nmos w=100u l=1u ng=10    ; a hundred times xkd, 35 uA at ss and -40 C

* DIVIDER
* Eleven units over six put the rail at 2.83 times V_REF, about 2.97 V, so it still
* regulates at VDD = 3.0 V and stays well under 3.3 V.
xrd1 VRAIL d1 VSS rhigh w=0.5u l=19u b=1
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
xrb1 fb b1 VSS rhigh w=0.5u l=19u b=1
xrb2 b1 b2 VSS rhigh w=0.5u l=19u b=1
xrb3 b2 b3 VSS rhigh w=0.5u l=19u b=1
xrb4 b3 b4 VSS rhigh w=0.5u l=19u b=1
xrb5 b4 b5 VSS rhigh w=0.5u l=19u b=1
xrb6 b5 VSS VSS rhigh w=0.5u l=19u b=1

* RESERVOIR
xcr1 VRAIL VSS cap_cmim w=60u l=60u                     ; four make 21.6 pF
xcr2 VRAIL VSS cap_cmim w=60u l=60u
xcr3 VRAIL VSS cap_cmim w=60u l=60u
xcr4 VRAIL VSS cap_cmim w=60u l=60u
.ends hvrail
