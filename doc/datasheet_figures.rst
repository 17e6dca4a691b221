.. Typed out by gen/datasheet.tcl from the signoff runs named below; edit the
   generator or rerun it, not this file.

Figures of the specification from the CI run of commit d89a164, 2026-12-27, `signoff run signoff/segref.toml`. The source names the bench and whether it simulated the drawn core's extraction or schematics only.

.. list-table:: Specification rows
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - Box-method TC of V_REF, -40 to 125 C
     - at most 60 ppm/C
     - 9.083
     - 16.66
     - 16.95
     - tc, extracted core
     - met
   * - Sigma of V_REF at 27 C and 3.3 V under mismatch
     - at most 8 mV
     - 4.117
     - 
     - 
     - mismatch, extracted core
     - met
   * - Integrated output noise, 10 Hz to 100 kHz
     - at most 100 uVrms
     - 21.69
     - 18.85
     - 25.36
     - noise, extracted core
     - met
   * - PSRR at 1 kHz at the output
     - at least 46 dB
     - 80.36
     - 78.90
     - 81.01
     - psrr, extracted core
     - met
   * - DAC INL, endpoint fit, over all 64 codes
     - at most 0.5 LSB
     - 0.0035
     - 0.0033
     - 0.0099
     - dac, extracted core
     - met
   * - Output error 300 us after a 100 us supply ramp begins
     - at most 0.5 %
     - 0.032
     - 0.025
     - 0.062
     - startup, extracted core
     - met
   * - Supply current
     - at most 200 uA
     - 152.2
     - 
     - 
     - idle, extracted core
     - met
   * - Integrated output noise, stretch
     - at most 60 uVrms
     - 21.69
     - 18.85
     - 25.36
     - noise, extracted core
     - met (stretch)
   * - Sigma of V_REF, stretch
     - at most 5 mV
     - 4.117
     - 
     - 
     - mismatch, extracted core
     - met (stretch)
   * - Whole-circuit setpoint error, typical
     - at most 0.5 LSB
     - 0.041
     - 
     - 
     - setpoint, extracted core
     - met
   * - Whole-circuit setpoint error
     - at most 0.5 LSB
     - 0.041
     - 0.028
     - 0.077
     - setpoint, extracted core
     - met
   * - Tester pin against the routed node, four channels and four codes
     - at most 1 mV
     - 0.001
     - 0.025
     - 0.002
     - testmode, extracted core
     - met
   * - Reference buffer phase margin, string load
     - at least 45 deg
     - 100.9
     - 99.20
     - 98.41
     - refbuf_loop, extracted core
     - met
   * - Output buffer phase margin, 10 and 100 pF, with and without the tester on TPIN
     - at least 45 deg
     - 63.60
     - 65.05
     - 59.95
     - outbuf_loop, extracted core
     - met
   * - Verilog-A model against transistors, V_REF from -40 to 125 C
     - at most 2 mV
     - 0.085
     - 0.083
     - 0.121
     - model, model against the extracted core
     - met
   * - Sequencer self-checking bench failures
     - at most 0
     - 0
     - 
     - 
     - sequencer, RTL in Icarus
     - met
   * - Unknown outputs after reset
     - at most 0
     - 0
     - 
     - 
     - sequencer, RTL in Icarus
     - met
   * - Worst setup slack, slow and fast
     - at least 0 ns
     - 59.17
     - 
     - 
     - flow, routed in OpenROAD
     - met
   * - Worst hold slack, slow and fast
     - at least 0 ns
     - 0.138
     - 
     - 
     - flow, routed in OpenROAD
     - met
   * - Violations after detailed routing
     - at most 0
     - 0
     - 
     - 
     - flow, routed in OpenROAD
     - met

The drawn core alone, from the same run's `signoff run signoff/segref_core.toml`:

.. list-table:: Drawn core
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - Box-method TC of V_REF, -40 to 125 C, extracted core
     - at most 60 ppm/C
     - 9.083
     - 16.66
     - 16.95
     - tc, extracted core
     - met

The project's own rows, from the same run:

.. list-table:: Project rows
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - Core loop gain at the PTAT point; above 1 the core runs away to a rail
     - at most 1
     - 0.554
     - 0.562
     - 0.550
     - core_loop, extracted core
     - met
   * - Start-up trip point above the highest V_BE, so a collapsed core is kicked
     - at least 50 mV
     - 173.9
     - 146.8
     - 215.8
     - core_loop, extracted core
     - met
   * - Start-up trip point below V_REF, so the kick lets go of a running core
     - at least 50 mV
     - 204.6
     - 143.9
     - 294.8
     - core_loop, extracted core
     - met
   * - Start-up trip point above the highest V_BE with fast NMOS, cold, at the low supply
     - at least 50 mV
     - 
     - 
     - 74.29
     - core_loop, extracted core
     - met
   * - Start-up trip point below V_REF with slow NMOS, cold, at the high supply
     - at least 50 mV
     - 
     - 79.91
     - 
     - core_loop, extracted core
     - met
   * - Largest gate-source or drain-source voltage of any hv device, start-up transient
     - at most 3.3 V
     - 
     - 
     - 2.936
     - startup, extracted core
     - met
   * - Time from the start of the 100 us supply ramp until the R1 branch current passes half its final value
     - at most 99 us
     - 
     - 98.52
     - 
     - startup, extracted core
     - met
   * - Largest gate-source or drain-source voltage of any hv device, test-mode transient
     - at most 3.3 V
     - 
     - 
     - 3.168
     - testmode, extracted core
     - met
   * - Level shifter flip time
     - at most 1000 ns
     - 61.24
     - 57.17
     - 70.15
     - lvlshift_flip, extracted core
     - met
   * - Level shifter flip time at ss_cold with VDD raised to 3.6 V
     - at most 1000 ns
     - 
     - 57.03
     - 
     - lvlshift_flip, extracted core
     - met
   * - Control rail at VDD = 3.6 V, at most 3.3 V
     - at most 3.3 V
     - 2.953
     - 2.962
     - 2.936
     - hvrail, extracted core
     - met
   * - Control rail at VDD = 3.0 V, at least 2.7 V
     - at least 2.7 V
     - 2.953
     - 2.962
     - 2.936
     - hvrail, extracted core
     - met
   * - Largest device voltage in the rail generator at VDD = 3.6 V
     - at most 3.3 V
     - 3.063
     - 3.133
     - 3.047
     - hvrail, extracted core
     - met
   * - DAC codes read on the tester pin against (64 + CODE)/128 of V_REF
     - at most 0.5 LSB
     - 0.041
     - 0.028
     - 0.077
     - testmode, extracted core
     - met
   * - Tester pin readings against each node's settled value at EN = 0, tester capacitor from 0 V
     - at most 1 mV
     - 0.001
     - 0.032
     - 0.012
     - testmode, extracted core
     - met
   * - Settled V_REF against the correct-state DC V_REF, start-up bench
     - at most 0.5 %
     - 0
     - 0.00096
     - 0.00097
     - startup, extracted core
     - met
   * - Output error 300 us after a 10 us ramp of both supplies begins, code 63
     - at most 0.5 %
     - 0.032
     - 0.022
     - 0.062
     - setpoint, extracted core
     - met
   * - V_REF 300 us after a 10 us supply ramp against the correct-state DC V_REF
     - at most 0.5 %
     - 0
     - 0.00019
     - 0.0012
     - setpoint, extracted core
     - met
   * - Largest gate-source or drain-source voltage of any hv device, setpoint transient after a 10 us supply ramp
     - at most 3.3 V
     - 3.298
     - 3.034
     - 3.582
     - setpoint, extracted core
     - missed at ff_hot, pending
   * - Settled V_REF against the correct-state DC V_REF, idle bench
     - at most 0.5 %
     - 0
     - 0
     - 0.00087
     - idle, extracted core
     - met
   * - Settled V_REF against the correct-state DC V_REF, setpoint bench
     - at most 0.5 %
     - 0
     - 0
     - 0.00077
     - setpoint, extracted core
     - met
   * - Settled V_REF against the correct-state DC V_REF, test-mode bench
     - at most 0.5 %
     - 0
     - 0
     - 0
     - testmode, extracted core
     - met
   * - Sequencer in co-simulation: EN and CODE against the step table, reset and test drops
     - at most 0
     - 0
     - 0
     - 0
     - ctrl_cosim, schematic
     - met
   * - Sequencer in co-simulation: EN never moves from one channel to another
     - at most 0
     - 0
     - 0
     - 0
     - ctrl_cosim, schematic
     - met
   * - rppd thermal noise in .noise against 4kTR
     - 0.9 to 1.1
     - 1.000
     - 1.000
     - 1.000
     - resnoise, schematic
     - met
   * - rhigh thermal noise in .noise against 4kTR
     - 0.9 to 1.1
     - 1.000
     - 1.000
     - 1.000
     - resnoise, schematic
     - met
   * - Saturation margin (VDS - VDSAT) of the refbuf tail cascode
     - at least 0 V
     - 0.889
     - 0.646
     - 1.068
     - refbuf_loop, extracted core
     - met
   * - Saturation margin (VDS - VDSAT) of the outbuf tail cascode
     - at least 0 V
     - 0.823
     - 0.594
     - 0.976
     - outbuf_loop, extracted core
     - met
   * - Integrated output noise, 10 Hz to 100 kHz, with the core's flicker lowered where it is made
     - at most 30 uVrms
     - 21.69
     - 18.85
     - 25.36
     - noise, extracted core
     - met
   * - Noise filter time constant from a step, with the string and the tree in series
     - at most 16 us
     - 10.39
     - 12.23
     - 8.848
     - filter_tau, extracted core
     - met
   * - V_REF against the reference copy, noise bench
     - at most 0.1 %
     - 3.6e-05
     - 2.9e-05
     - 5.6e-05
     - noise, extracted core
     - met
   * - V_REF against the reference copy, psrr bench
     - at most 0.1 %
     - 3.6e-05
     - 2.9e-05
     - 5.6e-05
     - psrr, extracted core
     - met
   * - V_REF against the reference copy, dac bench
     - at most 0.1 %
     - 3.6e-05
     - 2.9e-05
     - 5.6e-05
     - dac, extracted core
     - met
   * - V_REF against the reference copy, refbuf_loop bench
     - at most 0.1 %
     - 1.7e-05
     - 1.5e-05
     - 1.8e-05
     - refbuf_loop, extracted core
     - met
   * - V_REF against the reference copy, outbuf_loop bench
     - at most 0.1 %
     - 6.5e-05
     - 7.4e-05
     - 5.7e-05
     - outbuf_loop, extracted core
     - met
   * - VOUT against (64 + code)/128 of V_REF, noise bench
     - at most 0.5 LSB
     - 0.041
     - 0.028
     - 0.077
     - noise, extracted core
     - met
   * - VOUT against (64 + code)/128 of V_REF, psrr bench
     - at most 0.5 LSB
     - 0.041
     - 0.028
     - 0.077
     - psrr, extracted core
     - met
   * - VOUT against (64 + code)/128 of V_REF at every code of the DC sweep
     - at most 0.5 LSB
     - 0.044
     - 0.032
     - 0.08
     - dac, extracted core
     - met
   * - Buffer output against its input in the loop bench's operating point
     - at most 2 mV
     - 0.181
     - 0.129
     - 0.326
     - refbuf_loop, extracted core
     - met
   * - Buffer output against its input in the loop bench's operating point
     - at most 2 mV
     - 0.148
     - 0.097
     - 0.300
     - outbuf_loop, extracted core
     - met
   * - Output buffer against the filter node before the step, filter_tau bench
     - at most 2 mV
     - 0.190
     - 0.116
     - 0.445
     - filter_tau, extracted core
     - met
   * - Control rail against 17/6 of V_REF, noise bench
     - at most 50 mV
     - 1.097
     - 0.526
     - 2.273
     - noise, extracted core
     - met
   * - Control rail against 17/6 of V_REF, psrr bench
     - at most 50 mV
     - 1.097
     - 0.526
     - 2.273
     - psrr, extracted core
     - met
   * - Control rail against 17/6 of V_REF at every code of the DC sweep
     - at most 50 mV
     - 1.097
     - 0.526
     - 2.273
     - dac, extracted core
     - met
   * - Control rail against 17/6 of V_REF in the rail bench
     - -50 to 50 mV
     - 0.849
     - 0.096
     - 2.062
     - hvrail, extracted core
     - met
   * - VOUT against (64 + CODE)/128 of its own V_REF at code 0, mean and 3 sigma under mismatch
     - -0.5 to 0.5 LSB
     - -0.155
     - 
     - 
     - dac, extracted core
     - met
   * - VOUT against (64 + CODE)/128 of its own V_REF at code 63, mean and 3 sigma under mismatch
     - -0.5 to 0.5 LSB
     - -0.191
     - 
     - 
     - dac, extracted core
     - met
   * - Endpoint-fit INL over all 64 codes on every mismatch sample
     - at most 0.5 LSB
     - 0.038
     - 
     - 
     - dac, extracted core
     - met
   * - V_BE1 less V_BE8 of the device at 27 C on every mismatch sample, about V_T ln 8 when the core runs
     - 50 to 60 mV
     - 53.95
     - 
     - 
     - dac, extracted core
     - met
   * - Control rail against 17/6 of V_REF at every code on every mismatch sample
     - at most 50 mV
     - 45.48
     - 
     - 
     - dac, extracted core
     - met
   * - Smallest core branch current over the test sequence, against its resting value
     - at least 80 %
     - 95.05
     - 94.41
     - 96.16
     - testmode, extracted core
     - met
   * - Largest V_REF sag over the whole test sequence, code changes included
     - at most 25 mV
     - 8.679
     - 7.539
     - 10.47
     - testmode, extracted core
     - met
   * - Largest V_REF deviation while a core channel is open
     - at most 25 mV
     - 6.229
     - 13.61
     - 10.47
     - testmode, extracted core
     - met
   * - Start-up kick current over the test sequence: the kick does not fire
     - at most 10 nA
     - 0.00012
     - 3e-08
     - 0.150
     - testmode, extracted core
     - met
   * - Codes read after VDDL arrives late, after a change, with VDDL gone and after it returns
     - at most 0.5 LSB
     - 0.038
     - 0.026
     - 0.068
     - late_vddl, extracted core
     - met
   * - Lowest control rail from VDDL's arrival, through every VDDL edge and code change
     - at least 2.7 V
     - 2.834
     - 2.670
     - 2.797
     - late_vddl, extracted core
     - missed at ss_cold, pending
   * - Highest control rail from VDDL's arrival, through every VDDL edge and code change
     - at most 3.3 V
     - 2.961
     - 2.967
     - 2.952
     - late_vddl, extracted core
     - met
   * - Largest gate-source or drain-source voltage of any hv device, late-VDDL transient
     - at most 3.3 V
     - 3.270
     - 3.295
     - 3.173
     - late_vddl, extracted core
     - met
   * - Highest control rail over the power-up, the supply dip and the recovery
     - at most 3.3 V
     - 3.300
     - 3.000
     - 3.599
     - idle, extracted core
     - missed at ff_hot, pending
   * - Largest gate-source or drain-source voltage of any hv device over the power-up, the supply dip and the recovery
     - at most 3.3 V
     - 3.300
     - 3.000
     - 3.600
     - idle, extracted core
     - missed at ff_hot, pending
   * - VOUT at code 63 against (64 + CODE)/128 of V_REF, 300 us after the supply dip
     - at most 0.5 LSB
     - 0.041
     - 0.028
     - 0.077
     - idle, extracted core
     - met
   * - V_REF against the correct-state DC V_REF, 300 us after the supply dip
     - at most 0.5 %
     - 0
     - 0
     - 0.00077
     - idle, extracted core
     - met
   * - V_BE1 less V_BE8 of the model bench's transistor core at 27 C, about V_T ln 8 when the core runs at its PTAT point
     - 50 to 60 mV
     - 55.05
     - 55.06
     - 55.05
     - model, model against the extracted core
     - met

