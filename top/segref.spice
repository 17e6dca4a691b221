.subckt segref VDD VDDL VSS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN0 EN1 EN2 EN3 VOUT TPIN

* REFERENCE
xcore VDD VSS VREF VBE1 VBE8 PB PC NG bgr_core
xstart VDD VSS VREF PB PC NG bgr_startup

* SETPOINT CHAIN
* Both unit-gain loops close here, so a loop bench can open them.
xrefbuf VDD VSS VREF VRB VRB PB PC refbuf
xstring VRB VSS T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127 rstring
xtree VDD VSS T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127 B0 B1 B2 B3 B4 B5 BB0 BB1 BB2 BB3 BB4 BB5 VSEL tgtree
xfilter VSEL VFILT VSS noise_filter
xoutbuf VDD VSS VFILT VOUT VOUT PB PC outbuf

* TEST MUX
xmux VDD VSS VBE1 VBE8 VREF VOUT E0 E1 E2 E3 EB0 EB1 EB2 EB3 TPIN testmux

* CONTROL RAIL AND LEVEL SHIFTERS
xrail VDD VSS VREF PB VRAIL hvrail
xdetect VRAIL VDDL VSS HOLD vddl_detect
xshift_code0 VDDL VRAIL VSS CODE0 HOLD B0 BB0 lvlshift
xshift_code1 VDDL VRAIL VSS CODE1 HOLD B1 BB1 lvlshift
xshift_code2 VDDL VRAIL VSS CODE2 HOLD B2 BB2 lvlshift
xshift_code3 VDDL VRAIL VSS CODE3 HOLD B3 BB3 lvlshift
xshift_code4 VDDL VRAIL VSS CODE4 HOLD B4 BB4 lvlshift
xshift_code5 VDDL VRAIL VSS CODE5 HOLD B5 BB5 lvlshift
xshift_en0 VDDL VRAIL VSS EN0 HOLD E0 EB0 lvlshift
xshift_en1 VDDL VRAIL VSS EN1 HOLD E1 EB1 lvlshift
xshift_en2 VDDL VRAIL VSS EN2 HOLD E2 EB2 lvlshift
xshift_en3 VDDL VRAIL VSS EN3 HOLD E3 EB3 lvlshift

* WIRE LOADS
* Estimated from the floorplan: about 0.1 fF per um of minimum-width metal to substrate.
xwire_vref VREF VSS cparasitic c=40f
xwire_pb PB VSS cparasitic c=50f
xwire_pc PC VSS cparasitic c=30f
xwire_vbe1 VBE1 VSS cparasitic c=30f
xwire_vbe8 VBE8 VSS cparasitic c=30f
xwire_vrb VRB VSS cparasitic c=50f
xwire_vsel VSEL VSS cparasitic c=30f
xwire_vfilt VFILT VSS cparasitic c=20f
xwire_vout VOUT VSS cparasitic c=80f
xwire_tpin TPIN VSS cparasitic c=100f
xwire_vrail VRAIL VSS cparasitic c=100f
xwire_hold HOLD VSS cparasitic c=60f
xwire_b0 B0 VSS cparasitic c=40f
xwire_b1 B1 VSS cparasitic c=40f
xwire_b2 B2 VSS cparasitic c=40f
xwire_b3 B3 VSS cparasitic c=40f
xwire_b4 B4 VSS cparasitic c=40f
xwire_b5 B5 VSS cparasitic c=40f
xwire_bb0 BB0 VSS cparasitic c=40f
xwire_bb1 BB1 VSS cparasitic c=40f
xwire_bb2 BB2 VSS cparasitic c=40f
xwire_bb3 BB3 VSS cparasitic c=40f
xwire_bb4 BB4 VSS cparasitic c=40f
xwire_bb5 BB5 VSS cparasitic c=40f
xwire_e0 E0 VSS cparasitic c=30f
xwire_e1 E1 VSS cparasitic c=30f
xwire_e2 E2 VSS cparasitic c=30f
xwire_e3 E3 VSS cparasitic c=30f
xwire_eb0 EB0 VSS cparasitic c=30f
xwire_eb1 EB1 VSS cparasitic c=30f
xwire_eb2 EB2 VSS cparasitic c=30f
xwire_eb3 EB3 VSS cparasitic c=30f
.ends segref
