segref_ctrl co-simulation through d_cosim

* TESTER INPUTS
vtck tck 0 pulse(0 {vddl} 50u 1n 1n 50u 100u)
vrst rst_n 0 pwl(0 0 20u 0 20.001u {vddl} 2180u {vddl} 2180.001u 0 2220u 0 2220.001u {vddl})
vtest test 0 pwl(0 0 120u 0 120.001u {vddl} 2480u {vddl} 2480.001u 0 2520u 0 2520.001u {vddl}
+ 3080u {vddl} 3080.001u 0 3320u 0 3320.001u {vddl})

* code_in is 37 (100101), then 26 (011010) from 3200 us
vcode5 code_in5 0 pwl(0 {vddl} 3200u {vddl} 3200.001u 0)
vcode4 code_in4 0 pwl(0 0 3200u 0 3200.001u {vddl})
vcode3 code_in3 0 pwl(0 0 3200u 0 3200.001u {vddl})
vcode2 code_in2 0 pwl(0 {vddl} 3200u {vddl} 3200.001u 0)
vcode1 code_in1 0 pwl(0 0 3200u 0 3200.001u {vddl})
vcode0 code_in0 0 pwl(0 {vddl} 3200u {vddl} 3200.001u 0)

* BRIDGES
.model to_logic adc_bridge in_low={0.4*vddl} in_high={0.6*vddl}
.model to_analog dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=1n t_fall=1n

ain [tck rst_n test code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+ [tck_d rst_n_d test_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d] to_logic
aout [code5_d code4_d code3_d code2_d code1_d code0_d en3_d en2_d en1_d en0_d]
+ [code5_o code4_o code3_o code2_o code1_o code0_o en3_o en2_o en1_o en0_o] to_analog

* SEQUENCER
* Ports are taken in module order, inputs then outputs, most significant bit first.
actrl [tck_d rst_n_d test_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d en3_d en2_d en1_d en0_d] segref_ctrl
.model segref_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/segref_ctrl.vvp"]

* OUTPUT WIRING
rcode5 code5_o code5 100
rcode4 code4_o code4 100
rcode3 code3_o code3 100
rcode2 code2_o code2 100
rcode1 code1_o code1 100
rcode0 code0_o code0 100
ren3 en3_o en3 100
ren2 en2_o en2 100
ren1 en1_o en1 100
ren0 en0_o en0 100

.csparam threshold = {0.5*vddl}

.control
set num_threads=1
save code5 code4 code3 code2 code1 code0 en3 en2 en1 en0
tran 1u 3600u

* CHANNEL OVERLAP
* The most EN lines above threshold at any time point, 1 with break-before-make.
let channels_on = (v(en3) gt threshold) + (v(en2) gt threshold) + (v(en1) gt threshold) + (v(en0) gt threshold)
let overlap = vecmax(channels_on)
set channels_max = "$&overlap"

* The samples are read from a 1 us grid rather than by meas, whose own
* "name = value" lines would be taken as figures.
linearize code5 code4 code3 code2 code1 code0 en3 en2 en1 en0

* SAMPLES
* Samples sit 25 us after a tck edge, or inside a reset or test-low window.
* Reset comes during the VBE8 step, the first test drop during the VREF step
* and the second, which spans two tck edges, during a VOUT step. code_in reads
* back on CODE while test is low (37, then 26 from 3200 us).
compose sample_time values 30u 75u 130u 175u 275u 375u 475u 575u 675u 775u 875u 975u
+ 1075u 1175u 1275u 1375u 1475u 1575u 1675u 1775u 1875u 1975u 2075u 2175u
+ 2200u 2275u 2375u 2475u 2500u 2535u 2575u 2675u 2775u 2875u 2975u 3075u
+ 3100u 3175u 3275u 3335u 3375u 3475u 3575u
compose expected_en values 0 0 0 8 0 4 0 8 8 8 0 2
+ 0 1 0 8 0 4 0 8 8 8 0 2
+ 0 8 0 4 0 0 8 0 4 0 8 8
+ 0 0 0 0 8 0 4
compose expected_code values 37 37 63 63 63 63 42 42 21 0 0 0
+ 0 0 63 63 63 63 42 42 21 0 0 0
+ 63 63 63 63 37 63 63 63 63 42 42 21
+ 37 37 26 63 63 63 63

let bits = vector(10)
let errors = 0
let unknown = 0
let index = 0
while index < length(sample_time)
  let at = sample_time[index]
  let point = floor(at/1u + 0.5)
  let bits[0] = v(code5)[point]
  let bits[1] = v(code4)[point]
  let bits[2] = v(code3)[point]
  let bits[3] = v(code2)[point]
  let bits[4] = v(code1)[point]
  let bits[5] = v(code0)[point]
  let bits[6] = v(en3)[point]
  let bits[7] = v(en2)[point]
  let bits[8] = v(en1)[point]
  let bits[9] = v(en0)[point]
  let ones = bits gt threshold
  let undecided = (bits gt 0.2*threshold) and (bits lt 1.8*threshold)
  let unknown = unknown + vecmax(undecided)
  let code = 32*ones[0] + 16*ones[1] + 8*ones[2] + 4*ones[3] + 2*ones[4] + ones[5]
  let enable = 8*ones[6] + 4*ones[7] + 2*ones[8] + ones[9]
  let expected = expected_en[index]
  let wanted = expected_code[index]
  if enable ne expected or code ne wanted
    let errors = errors + 1
    echo "mismatch at $&at s: EN $&enable CODE $&code, expected EN $&expected CODE $&wanted"
  else
    echo "at $&at s: EN $&enable CODE $&code"
  end
  let index = index + 1
end

* CHANNEL JUMPS
* EN must rest at 0000 for at least a grid step (1 us) between two channels,
* because the level shifters take about that long to flip.
let enable_grid = 8*(v(en3) gt threshold) + 4*(v(en2) gt threshold) + 2*(v(en1) gt threshold) + (v(en0) gt threshold)
let last = length(enable_grid) - 1
let after = enable_grid[1,last]
let before = enable_grid[0,last - 1]
let jump = (after ne before) and (after ne 0) and (before ne 0)
let jumps = length(jump)*mean(jump)

echo "sequence_errors = $&errors"
echo "unknown_samples = $&unknown"
echo "en_channels_max = $channels_max"
echo "en_channel_jumps = $&jumps"

rusage all
.endc

.end
