* CORRECT-STATE REFERENCE
* A second core with its start-up on a supply of its own, loaded by nothing but its
* start-up. Its V_REF (vref_dc) is the correct-state value of the corner, which each
* bench holds the device's V_REF against.
vsupply_ref vdd_ref 0 {vdd}
xref_core vdd_ref 0 vref_dc ref_vbe1 ref_vbe8 ref_pb ref_pc bgr_core
xref_start vdd_ref 0 vref_dc ref_pb ref_pc bgr_startup

* STARTING POINT
* Design values of the copy's running core. With the 6 um sense device, gmin stepping
* no longer found the copy's point beside the powered-down device at ss_cold without
* them.
.nodeset v(vref_dc)=1.04 v(ref_vbe1)=0.7 v(ref_pb)={vdd - 0.95}
