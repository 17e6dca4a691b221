* refbuf loop gain, string load
vdd vdd 0 {vdd}

* BIAS AND REFERENCE
xcore vdd 0 vref vbe1 vbe8 pb pc ng bgr_core
xstart vdd 0 vref pb pc ng bgr_startup

* BUFFER AND LOAD
* The loop is broken between out and inn by vloop. The tree's junction capacitance is lumped at the top tap.
xdut vdd 0 vref inn out pb pc refbuf
vloop inn out dc 0 ac 1
xstring out 0 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123
+ t124 t125 t126 t127 rstring
ctree out 0 300f

* Starting near V_REF keeps the operating point out of a slow gmin-stepping search at ff_hot (six minutes without it).
.nodeset v(out)=1.2 v(inn)=1.2

.include benches/include/reference_copy.inc

* STARTING POINT
* Design values of the running core for Newton to start from. At the crossings the
* extracted core's point took minutes of gmin stepping, or was not found, without them.
.nodeset v(vref)=1.04 v(vbe1)=0.7 v(pb)={vdd - 0.95}

.control
set num_threads=1

* STATE
* The buffer output sits at its input, and V_REF at the copy's.
op
let vref_state_pct = abs(v(vref) - v(vref_dc)) / v(vref_dc) * 100
let follow_mv = 1000 * abs(v(out) - v(vref))
print vref_state_pct follow_mv

* LOOP
ac dec 20 0.1 1g
let tail_ua = 1e6*@n.xdut.xmtail.nsg13_hv_pmos[ids]
let offset_uv = 1e6*(@n.xdut.xmpp.nsg13_hv_pmos[vgs] - @n.xdut.xmpn.nsg13_hv_pmos[vgs])
let tail_mirror_margin_v = @n.xdut.xmtail.nsg13_hv_pmos[vds] - @n.xdut.xmtail.nsg13_hv_pmos[vdss]
let tail_cascode_margin_v = @n.xdut.xmtailc.nsg13_hv_pmos[vds] - @n.xdut.xmtailc.nsg13_hv_pmos[vdss]
print tail_ua offset_uv tail_mirror_margin_v tail_cascode_margin_v

let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=0.1
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
meas ac f180_hz when loop_deg=-180 fall=1
meas ac gain_at_f180_db find loop_db at=f180_hz
let phase_margin_deg = 180 + phase_deg
let gain_margin_db = -gain_at_f180_db
print phase_margin_deg gain_margin_db
rusage all
.endc
.end
