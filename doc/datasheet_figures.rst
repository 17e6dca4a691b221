.. Typed out by gen/datasheet.tcl from the signoff runs named below; edit the
   generator or rerun it, not this file.

Figures of the specification from the CI run of commit 6e9ca7e, 2026-12-26, `signoff run signoff/segref.toml`. The source names the bench and whether it simulated the drawn core's extraction or schematics only.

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
     - 8.974
     - 16.72
     - 16.71
     - tc, extracted core
     - met
   * - Sigma of V_REF at 27 C and 3.3 V under mismatch
     - at most 8 mV
     - 4.472
     - 
     - 
     - mismatch, extracted core
     - met
   * - Integrated output noise, 10 Hz to 100 kHz
     - at most 100 uVrms
     - 32.99
     - 27.23
     - 41.90
     - noise, extracted core
     - met
   * - PSRR at 1 kHz at the output
     - at least 46 dB
     - 79.84
     - 78.39
     - 78.53
     - psrr, extracted core
     - met
   * - DAC INL, endpoint fit, over all 64 codes
     - at most 0.5 LSB
     - 0.0034
     - 0.0033
     - 0.0061
     - dac, extracted core
     - met
   * - Output error 300 us after a 100 us supply ramp begins
     - at most 0.5 %
     - 0.033
     - 0.042
     - 0.058
     - startup, extracted core
     - met
   * - Supply current
     - at most 200 uA
     - 141.1
     - 
     - 
     - idle, extracted core
     - met
   * - Integrated output noise, stretch
     - at most 60 uVrms
     - 32.99
     - 27.23
     - 41.90
     - noise, extracted core
     - met (stretch)
   * - Sigma of V_REF, stretch
     - at most 5 mV
     - 4.472
     - 
     - 
     - mismatch, extracted core
     - met (stretch)
   * - Whole-circuit setpoint error, typical
     - at most 0.5 LSB
     - 0.042
     - 
     - 
     - setpoint, extracted core
     - met
   * - Whole-circuit setpoint error
     - at most 0.5 LSB
     - 0.042
     - 0.03
     - 0.074
     - setpoint, extracted core
     - met
   * - Tester pin against the routed node, four channels and four codes
     - at most 1 mV
     - 0.0006
     - 0.025
     - 0.002
     - testmode, extracted core
     - met
   * - Reference buffer phase margin, string load
     - at least 45 deg
     - 100.9
     - 99.15
     - 98.42
     - refbuf_loop, extracted core
     - met
   * - Output buffer phase margin, 10 and 100 pF, with and without the tester on TPIN
     - at least 45 deg
     - 64.47
     - 65.60
     - 61.79
     - outbuf_loop, extracted core
     - met
   * - Verilog-A model against transistors, V_REF from -40 to 125 C
     - at most 2 mV
     - 0.126
     - 0.09
     - 0.189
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
     - 8.974
     - 16.72
     - 16.71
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
     - 0.625
     - 0.635
     - 0.621
     - core_loop, extracted core
     - met
   * - Start-up trip point above the highest V_BE, so a collapsed core is kicked
     - at least 50 mV
     - 185.5
     - 135.2
     - 251.5
     - core_loop, extracted core
     - met
   * - Start-up trip point below V_REF, so the kick lets go of a running core
     - at least 50 mV
     - 193.1
     - 155.5
     - 259.2
     - core_loop, extracted core
     - met
   * - Start-up trip point above the highest V_BE with fast NMOS, cold, at the low supply
     - at least 50 mV
     - 
     - 
     - 76.67
     - core_loop, extracted core
     - met
   * - Start-up trip point below V_REF with slow NMOS, cold, at the high supply
     - at least 50 mV
     - 
     - 75.61
     - 
     - core_loop, extracted core
     - met
   * - Largest gate-source or drain-source voltage of any hv device, start-up transient
     - at most 3.3 V
     - 
     - 
     - 2.970
     - startup, extracted core
     - met
   * - Largest gate-source or drain-source voltage of any hv device, test-mode transient
     - at most 3.3 V
     - 
     - 
     - 3.169
     - testmode, extracted core
     - met
   * - Level shifter flip time
     - at most 1000 ns
     - 61.24
     - 57.17
     - 70.14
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
     - 2.937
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
     - 3.135
     - 3.046
     - hvrail, extracted core
     - met
   * - DAC codes read on the tester pin against (64 + CODE)/128 of V_REF
     - at most 0.5 LSB
     - 0.042
     - 0.043
     - 0.074
     - testmode, extracted core
     - met
   * - Tester pin readings against each node's settled value at EN = 0, tester capacitor from 0 V
     - at most 1 mV
     - 0.001
     - 0.025
     - 0.004
     - testmode, extracted core
     - met
   * - Settled V_REF against the correct-state DC V_REF, start-up bench
     - at most 0.5 %
     - 9.6e-05
     - 0.00057
     - 9.7e-05
     - startup, extracted core
     - met
   * - Settled V_REF against the correct-state DC V_REF, idle bench
     - at most 0.5 %
     - 9.6e-05
     - 0
     - 9.7e-05
     - idle, extracted core
     - met
   * - Settled V_REF against the correct-state DC V_REF, setpoint bench
     - at most 0.5 %
     - 9.6e-05
     - 0
     - 9.7e-05
     - setpoint, extracted core
     - met
   * - Settled V_REF against the correct-state DC V_REF, test-mode bench
     - at most 0.5 %
     - 9.6e-05
     - 9.6e-05
     - 9.7e-05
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
     - 1.105
     - 0.804
     - 1.381
     - refbuf_loop, extracted core
     - met
   * - Saturation margin (VDS - VDSAT) of the outbuf tail cascode
     - at least 0 V
     - 1.003
     - 0.725
     - 1.241
     - outbuf_loop, extracted core
     - met
   * - V_REF against the reference copy, noise bench
     - at most 0.1 %
     - 6.1e-05
     - 5.3e-05
     - 8.4e-05
     - noise, extracted core
     - met
   * - V_REF against the reference copy, psrr bench
     - at most 0.1 %
     - 6.1e-05
     - 5.3e-05
     - 8.4e-05
     - psrr, extracted core
     - met
   * - V_REF against the reference copy, dac bench
     - at most 0.1 %
     - 6.1e-05
     - 5.3e-05
     - 8.5e-05
     - dac, extracted core
     - met
   * - V_REF against the reference copy, refbuf_loop bench
     - at most 0.1 %
     - 2.5e-05
     - 2.3e-05
     - 2.7e-05
     - refbuf_loop, extracted core
     - met
   * - V_REF against the reference copy, outbuf_loop bench
     - at most 0.1 %
     - 3.8e-05
     - 4.5e-05
     - 3e-05
     - outbuf_loop, extracted core
     - met
   * - VOUT against (64 + code)/128 of V_REF, noise bench
     - at most 0.5 LSB
     - 0.042
     - 0.03
     - 0.074
     - noise, extracted core
     - met
   * - VOUT against (64 + code)/128 of V_REF, psrr bench
     - at most 0.5 LSB
     - 0.042
     - 0.03
     - 0.074
     - psrr, extracted core
     - met
   * - VOUT against (64 + code)/128 of V_REF at every code of the DC sweep
     - at most 0.5 LSB
     - 0.045
     - 0.033
     - 0.078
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
     - 0.150
     - 0.101
     - 0.276
     - outbuf_loop, extracted core
     - met
   * - Control rail against 17/6 of V_REF, noise bench
     - at most 50 mV
     - 1.097
     - 0.520
     - 2.290
     - noise, extracted core
     - met
   * - Control rail against 17/6 of V_REF, psrr bench
     - at most 50 mV
     - 1.097
     - 0.520
     - 2.290
     - psrr, extracted core
     - met
   * - Control rail against 17/6 of V_REF at every code of the DC sweep
     - at most 50 mV
     - 1.097
     - 0.520
     - 2.290
     - dac, extracted core
     - met
   * - Control rail against 17/6 of V_REF in the rail bench
     - -50 to 50 mV
     - 0.848
     - 0.088
     - 2.079
     - hvrail, extracted core
     - met
   * - Smallest core branch current over the test sequence, against its resting value
     - at least 80 %
     - 95.63
     - 95.02
     - 96.66
     - testmode, extracted core
     - met
   * - Largest V_REF sag over the whole test sequence, code changes included
     - at most 25 mV
     - 8.646
     - 7.528
     - 14.58
     - testmode, extracted core
     - met
   * - Largest V_REF deviation while a core channel is open
     - at most 25 mV
     - 8.054
     - 16.78
     - 14.58
     - testmode, extracted core
     - met
   * - Start-up kick current over the test sequence: the kick does not fire
     - at most 10 nA
     - 8.5e-05
     - 1.5e-08
     - 0.136
     - testmode, extracted core
     - met
   * - Codes read after VDDL arrives late, after a change, with VDDL gone and after it returns
     - at most 0.5 LSB
     - 0.039
     - 0.029
     - 0.063
     - late_vddl, extracted core
     - met
   * - Lowest control rail from VDDL's arrival, through every VDDL edge and code change
     - at least 2.7 V
     - 2.834
     - 2.804
     - 2.798
     - late_vddl, extracted core
     - met
   * - Highest control rail from VDDL's arrival, through every VDDL edge and code change
     - at most 3.3 V
     - 2.961
     - 2.967
     - 2.952
     - late_vddl, extracted core
     - met
   * - Largest gate-source or drain-source voltage of any hv device, late-VDDL transient
     - at most 3.3 V
     - 3.271
     - 3.296
     - 3.173
     - late_vddl, extracted core
     - met
   * - V_BE1 less V_BE8 of the model bench's transistor core at 27 C, about V_T ln 8 when the core runs at its PTAT point
     - 50 to 60 mV
     - 55.05
     - 55.06
     - 55.05
     - model, model against the extracted core
     - met

