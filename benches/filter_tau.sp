* Noise filter time constant from a step, with the string and the tree in series
.param code=63

* SUPPLY AND BIAS
* The core biases the output buffer, whose input loads the filter node.
vsupply vdd 0 {vdd}
xcore vdd 0 vref vbe1 vbe8 pb pc ng bgr_core
xstart vdd 0 vref pb pc ng bgr_startup

* STRING TOP
* A 1 % step 5 us in. The reference buffer's closed-loop output resistance is a few
* ohms, so a source stands in for it here.
vtop vrb 0 pwl(0 1.04 5u 1.04 5.01u 1.0504)

* TREE GATES
* The code lines swing between ground and the rail's design value, 17/6 of V_REF.
.param rail={17 / 6 * 1.04}
vb0 b0 0 {rail * (floor(code / 1) - 2 * floor(code / 2))}
vb1 b1 0 {rail * (floor(code / 2) - 2 * floor(code / 4))}
vb2 b2 0 {rail * (floor(code / 4) - 2 * floor(code / 8))}
vb3 b3 0 {rail * (floor(code / 8) - 2 * floor(code / 16))}
vb4 b4 0 {rail * (floor(code / 16) - 2 * floor(code / 32))}
vb5 b5 0 {rail * (floor(code / 32) - 2 * floor(code / 64))}
vbb0 bb0 0 {rail * (1 - floor(code / 1) + 2 * floor(code / 2))}
vbb1 bb1 0 {rail * (1 - floor(code / 2) + 2 * floor(code / 4))}
vbb2 bb2 0 {rail * (1 - floor(code / 4) + 2 * floor(code / 8))}
vbb3 bb3 0 {rail * (1 - floor(code / 8) + 2 * floor(code / 16))}
vbb4 bb4 0 {rail * (1 - floor(code / 16) + 2 * floor(code / 32))}
vbb5 bb5 0 {rail * (1 - floor(code / 32) + 2 * floor(code / 64))}

* SETPOINT CHAIN
xstring vrb 0 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123
+ t124 t125 t126 t127 rstring
xtree vdd 0 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123
+ t124 t125 t126 t127 b0 b1 b2 b3 b4 b5 bb0 bb1 bb2 bb3 bb4 bb5 vsel tgtree
xfilter vsel vfilt 0 noise_filter
xoutbuf vdd 0 vfilt vout vout pb pc outbuf
cload vout 0 100p

* WIRE LOADS
* As in the top level.
xwire_vsel vsel 0 cparasitic c=30f
xwire_vfilt vfilt 0 cparasitic c=20f
xwire_vout vout 0 cparasitic c=80f

* STARTING POINT
.nodeset v(vref)=1.04 v(vbe1)=0.7 v(pb)={vdd - 0.95}

.control
set num_threads=1
save vfilt vout vref
tran 0.1u 125u 0 0.1u

* STATE
* The buffer follows the filter node, so its input loads the node as it does in use.
meas tran vfilt_start find v(vfilt) at=5u
meas tran vout_start find v(vout) at=5u
meas tran vref_v find v(vref) at=5u
let follow_mv = abs(vout_start - vfilt_start) * 1000

* TIME CONSTANT
* No DC current flows into the buffer's gate, so the node settles at exactly 1.01
* times its start; tau is the time to 1 - 1/e of the step.
let target = vfilt_start * (1 + 0.01 * (1 - exp(-1)))
meas tran crossing when v(vfilt)=target rise=1
let tau_us = (crossing - 5.01e-6) * 1e6
meas tran vfilt_end find v(vfilt) at=125u
let settled_pct = abs(vfilt_end / vfilt_start - 1.01) * 100
print vref_v follow_mv tau_us settled_pct
rusage all
.endc
.end
