* CORRECT-STATE REFERENCE
* A second core with its start-up on a supply of its own, loaded by nothing but its
* start-up. Its V_REF (vref_dc) is the correct-state value of the corner, which each
* bench holds the device's V_REF against.
vsupply_ref vdd_ref 0 {vdd}
xref_core vdd_ref 0 vref_dc ref_vbe1 ref_vbe8 ref_pb ref_pc ref_ng bgr_core
xref_start vdd_ref 0 vref_dc ref_pb ref_pc ref_ng bgr_startup
