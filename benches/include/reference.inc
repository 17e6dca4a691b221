* Reference fixture: the core with its start-up and everything that loads V_REF, PB and PC
* in DC. The test mux and the control rail add only gates and open switches there.
vsupply vdd 0 {vdd}

* REFERENCE
xcore vdd 0 vref vbe1 vbe8 pb pc ng bgr_core
xstart vdd 0 vref pb pc ng bgr_startup
xwire_vref vref 0 cparasitic c=40f
xwire_pb pb 0 cparasitic c=50f
xwire_pc pc 0 cparasitic c=30f

* REFERENCE BUFFER AND STRING
xrefbuf vdd 0 vref vrb vrb pb pc refbuf
xstring vrb 0 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123
+ t124 t125 t126 t127 rstring
