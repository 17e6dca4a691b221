* Test mode: segref_ctrl steps the tester pin through its four channels and four codes
.include benches/include/ramp.inc

* TESTER
* rst_n rises at 150 us and test at 200 us; tck runs at 10 kHz with its first edge at 250 us.
* code_in is 63, so test rising leaves the code where the start-up put it.
vtck tck 0 pulse(0 {vddl} 250u 1n 1n 50u 100u)
vrst rst_n 0 pwl(0 0 150u 0 150.001u {vddl})
vtest test 0 pwl(0 0 200u 0 200.001u {vddl})
vcode_in code_in 0 pwl(0 0 100u {vddl})

* SEQUENCER
* Ports in module order, inputs then outputs, most significant bit first.
.model to_logic adc_bridge in_low={0.4*vddl} in_high={0.6*vddl}
.model to_analog dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=1n t_fall=1n
ain [tck rst_n test code_in code_in code_in code_in code_in code_in]
+ [tck_d rst_n_d test_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d] to_logic
actrl [tck_d rst_n_d test_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d en3_d en2_d en1_d en0_d] segref_ctrl
.model segref_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/segref_ctrl.vvp"]
aout [code5_d code4_d code3_d code2_d code1_d code0_d en3_d en2_d en1_d en0_d]
+ [code5_drive code4_drive code3_drive code2_drive code1_drive code0_drive
+ en3_drive en2_drive en1_drive en0_drive] to_analog

.control
set num_threads=1
save all @n.xdut.xstart.xmk.nsg13_hv_nmos[ids] @n.xdut.xstart.xmkc.nsg13_hv_nmos[ids] @n.xdut.xstart.xmkg.nsg13_hv_nmos[ids]

* T = 0 POINT
* Newton is skipped, because the powered-down device beside the running copy defeats it
* and its failed iterate spoils the fallbacks. Gmin stepping finds the copy, or else a
* pseudo-transient with a 100 us supply ramp.
optran 0 1 0 0.1u 300u 100u
tran 0.5u 1350u 0 0.1u

* SETTLED NODES AT EN = 0
* Core nodes are taken in step 0, VOUT at code 63 in the 0000 step after its reading.
meas tran vbe1_rest find v(xdut.vbe1) at=249u
meas tran vbe8_rest find v(xdut.vbe8) at=249u
meas tran vref_rest find v(xdut.vref) at=249u
meas tran vout_rest find v(vout) at=449u

* READINGS
* The tester reads its capacitor at the end of each step, just before the next tck edge.
meas tran pin_code63 find v(tester) at=349u
meas tran node_code63 find v(vout) at=349u
meas tran vref_code63 find v(xdut.vref) at=349u
meas tran pin_vref find v(tester) at=549u
meas tran node_vref find v(xdut.vref) at=549u
meas tran pin_code42 find v(tester) at=749u
meas tran node_code42 find v(vout) at=749u
meas tran vref_code42 find v(xdut.vref) at=749u
meas tran pin_code21 find v(tester) at=849u
meas tran node_code21 find v(vout) at=849u
meas tran vref_code21 find v(xdut.vref) at=849u
meas tran pin_code0 find v(tester) at=949u
meas tran node_code0 find v(vout) at=949u
meas tran vref_code0 find v(xdut.vref) at=949u
meas tran pin_vbe8 find v(tester) at=1149u
meas tran node_vbe8 find v(xdut.vbe8) at=1149u
meas tran pin_vbe1 find v(tester) at=1349u
meas tran node_vbe1 find v(xdut.vbe1) at=1349u

* CORE OVER THE SEQUENCE
* From test rising to the last reading. The branch current is taken as the voltage across
* R1 (the drawn core's devices are renumbered by extraction, so no device probe); only its
* ratio to the resting value is used. Code changes disturb V_REF as well, so the V_REF
* deviation is also taken over the three core-channel steps alone.
let branch = v(xdut.xcore.nr) - v(xdut.vbe8)
let kick = @n.xdut.xstart.xmk.nsg13_hv_nmos[ids] + @n.xdut.xstart.xmkc.nsg13_hv_nmos[ids] + @n.xdut.xstart.xmkg.nsg13_hv_nmos[ids]
meas tran branch_rest find branch at=249u
meas tran branch_low min branch from=200u to=1350u
meas tran vref_low min v(xdut.vref) from=200u to=1350u
meas tran kick_high max kick from=200u to=1350u
let core_steps = ((time ge 450u) and (time lt 550u)) or ((time ge 1050u) and (time lt 1150u)) or (time ge 1250u)
let vref_channel = vecmax(abs(v(xdut.vref) - vref_rest) * core_steps)

* FIGURES
let pin_error_mv = 1000 * max(max(max(abs(pin_vbe1 - node_vbe1), abs(pin_vbe8 - node_vbe8)), max(abs(pin_vref - node_vref), abs(pin_code0 - node_code0))), max(max(abs(pin_code21 - node_code21), abs(pin_code42 - node_code42)), abs(pin_code63 - node_code63)))
let code_error_0 = abs(pin_code0 - vref_code0 * 64 / 128) / (vref_code0 / 128)
let code_error_21 = abs(pin_code21 - vref_code21 * 85 / 128) / (vref_code21 / 128)
let code_error_42 = abs(pin_code42 - vref_code42 * 106 / 128) / (vref_code42 / 128)
let code_error_63 = abs(pin_code63 - vref_code63 * 127 / 128) / (vref_code63 / 128)
let code_error_lsb = max(max(code_error_0, code_error_21), max(code_error_42, code_error_63))
let channel_error_mv = 1000 * max(max(max(abs(pin_vbe1 - vbe1_rest), abs(pin_vbe8 - vbe8_rest)), abs(pin_vref - vref_rest)), abs(pin_code63 - vout_rest))
meas tran vref_end find v(xdut.vref) at=1249u
meas tran vref_dc find v(vref_dc) at=1249u
let vref_settle_pct = abs(vref_end - vref_dc) / vref_dc * 100
let branch_min_pct = 100 * branch_low / branch_rest
let vref_sag_mv = 1000 * (vref_rest - vref_low)
let vref_channel_mv = 1000 * vref_channel
let kick_max_na = 1e9 * kick_high
print pin_error_mv code_error_lsb channel_error_mv vref_settle_pct
print branch_min_pct vref_sag_mv vref_channel_mv kick_max_na

* DEVICE VOLTAGES
rusage all
source benches/include/hv_devices.ctl
.endc
.end
