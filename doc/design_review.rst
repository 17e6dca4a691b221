Design review
=============

The plan was read by reviewers who had no part in it. They worked concrete cases
through it, computing each from the plan's figures and the kit's data, and reported
only faults they could show. A second reading of the plan added four cases, and a
review of the first whole circuit, made by running its benches and cut-down decks,
added ten more, the last parts five, and the step to lower noise with a review of
the signed-off circuit twelve. Each serious case is listed here with the
row or run that covers it. Rows named without a configuration are in ``signoff/segref.toml``
or its included limits, and run in CI through ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - With the NMOS diode over R1 and Q8 and the mirror input over Q1, a current
       step comes back about 1.9 times larger. The PTAT point repels, and the core
       runs to its rail after the kick.
     - serious
     - The NMOS diode sits over Q1 and the mirror input over the R1 branch. The
       loop gain is about 0.6.
     - Row ``core_loop_gain`` (bench core_loop, every corner). The bench also prints
       both branch currents.
   * - 2
     - The kit draws a 10 % I_S mismatch for each npn13G2 instance whatever its
       emitter count. One Q1 against one Q8 of Nx = 8 gives about 26 mV of V_REF
       sigma.
     - serious
     - Q1 is 32 instances, Q8 256 and the output diode 16, each with Nx = 1. The
       NMOS pair is 2000 um2 a device.
     - Row ``vref_sigma`` (bench mismatch, 30 samples).
   * - 3
     - A 500 um2 NMOS pair alone gives about 38 uVrms of flicker at VOUT, and the
       noise filter passes flicker.
     - moderate
     - NMOS pair at 2000 um2 a device, PMOS mirror and output leg at 1600 um2,
       R1 2 um wide.
     - Rows ``noise`` and ``noise_stretch`` (bench noise, every corner).
   * - 4
     - The drain of the non-diode NMOS follows VDD, so ripple becomes a pair offset
       that the core multiplies by about 9.4. The output leg had no cascode, and
       the outbuf input well coupled VDD into the filter node.
     - serious
     - Wide-swing cascodes on both pair devices, a cascoded output leg, buffer
       input wells tied to their sources.
     - Row ``psrr`` (bench psrr, every corner).
   * - 5
     - The headroom at ss_cold binds on the NMOS diode branch with body effect
       (2.57 V), not on the mirror input side.
     - minor
     - Budget corrected, 0.43 V of margin.
     - Every whole-circuit row at ss_cold, and the runs at the specification's
       crossings (``make crossings``, recorded in ``doc/crossings.rst``).
   * - 6
     - On channel VOUT the tester's 1 kOhm and 100 pF load outbuf as well. A
       buffer that just meets 55 deg at 100 pF falls to about 37 deg.
     - moderate
     - Outbuf is sized for 200 pF.
     - Row ``outbuf_phase_margin`` (bench outbuf_loop, 10 and 100 pF, with and
       without the tester network).
   * - 7
     - With 1.22 V of input common mode and body effect, the buffer tail cascode
       enters triode at ss_cold.
     - moderate
     - Each input pair sits in its own well tied to its common source, near weak
       inversion.
     - Rows ``refbuf_tail_margin`` and ``outbuf_tail_margin`` (benches refbuf_loop
       and outbuf_loop, every corner), the saturation margin of the tail cascode.
   * - 8
     - At VDD = 3.6 V the latch PMOS, the hold NMOS and the full-swing inverters
       carry 3.6 V across their gate oxide, over the process's 3.3 V.
     - serious
     - Full-swing circuits run from a regulated control rail of about 3.05 V. Hv
       NMOS with a full-swing gate use L of 0.6 um or more.
     - Rows ``device_voltage_startup``, ``device_voltage_testmode`` (ff_hot) and
       ``device_voltage_late_vddl`` (every corner), the largest gate-source or
       drain-source voltage of any hv device in the transient; ``control_rail_stress``
       for the rail generator.
   * - 9
     - At VDD = 3.6 V, VDDL = 1.08 V and -40 C the cross-coupled PMOS is up to 1.65
       times stronger than at ss_cold, and a latch sized at ss_cold stays stuck.
     - serious
     - The shifter is sized at that crossing.
     - Rows ``lvlshift_flip`` (every corner) and ``lvlshift_flip_crossing``
       (ss_cold with VDD at 3.6 V).
   * - 10
     - At a 20 kHz tester clock each new DAC code is read 0.9 LSB short at
       ss_cold, while pin against node still agrees.
     - moderate
     - Tester clock at 10 kHz or slower. Each code on TPIN is held against
       (64 + CODE)/128 of V_REF.
     - Row ``tpin_codes`` (bench testmode).
   * - 11
     - A reset from any step went straight to a step with a channel on, so two
       channels could conduct together through the slow rising edges of the
       shifters.
     - moderate
     - Reset forces step 0 with EN = 0, and EN never moves between two channels.
     - Row ``ctrl_cosim_jumps`` (the sequencer in co-simulation, across reset), and
       row ``sequencer``, whose self-checking bench watches every change of EN
       through rst_n and test drops at every step. Its fault
       ``sequencer_blank_step`` (a blank step lost, so EN moves from VBE8 to VBE1 in
       one edge) is caught.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 12
     - A core resting at the start-up trip point still drives both buffers. Every
       transient bench that compares VOUT or TPIN with the device's own V_REF
       reads zero error.
     - serious
     - Each transient bench carries a second core on a steady supply, which
       settles in its operating point to the correct-state V_REF of that corner.
       The start-up bench takes 127/128 of it as the final value.
     - Rows ``vref_settled_startup``, ``vref_settled_idle``,
       ``vref_settled_setpoint`` and ``vref_settled_testmode`` (at most 0.5 %).
   * - 13
     - The tester capacitor starts at 0 V. Connected to VBE1 it can pull the core
       below a low trip point, and the pin then reads the collapsed node.
     - serious
     - The trip point lies between the highest V_BE and V_REF at every corner,
       so the kick restarts a collapsed core. Each core channel of the mux has
       75 kOhm in series, so the discharged capacitor draws at most 10 uA, under
       the 15 uA branch current. The test-mode bench reads every channel with the
       tester capacitor starting from 0 V.
     - Rows ``startup_trip_over_vbe`` and ``startup_trip_under_vref`` (bench
       core_loop, every corner) and ``tpin_channels``.
   * - 14
     - Control lines one diode below VDD reach only 2.2 V at 3.0 V and -40 C,
       which leaves the tree's transmission gates near threshold.
     - serious
     - A regulated control rail (hvrail) at about 3.05 V, at least 2.7 V at
       VDD = 3.0 V and at most 3.3 V at 3.6 V. The tree and the mux gates take
       their wells from VDD.
     - Rows ``control_rail_low``, ``control_rail_high`` and
       ``control_rail_stress`` (bench hvrail), and ``function`` at ss_cold.
   * - 15
     - The step after test is dropped and raised again was undefined, so a tester
       program could assign every later reading to the wrong channel.
     - moderate
     - A low test clears the sequencer to step 0 asynchronously, as rst_n does.
     - Rows ``ctrl_cosim_sequence`` and ``sequencer``. Both benches drop test in
       mid-sequence with and without tck edges while it is low, and the
       self-checking bench does so at every step.

Review of the first whole circuit
---------------------------------

Each case was found on the first whole circuit by running its benches and cut-down
decks. The design notes hold each fix's history and figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 16
     - No whole-circuit operating point when cold: at ss_cold (and at sf with VDD
       3.6 V, VDDL 1.08 V, -40 C) ngspice found none for any whole-circuit deck, so
       a dozen rows had no figure there.
     - serious
     - Transient benches take their t = 0 point by gmin stepping with a
       pseudo-transient fallback and run with a 0.1 us largest step. The DC benches
       (noise, psrr, dac) use a top level whose level shifters are ideal drivers,
       since Newton finds no point with the ten latches in it, and start Newton
       from design values of V_REF, the setpoint chain and the rail.
     - Every whole-circuit row at tt, ss_cold and ff_hot in CI; the noise bench at
       the crossings (``make crossings``, ``doc/crossings.rst``).
   * - 17
     - The start-up snapped the core on from zero current, and the ramp fixture's
       gmin of 0.1 nS hid it, at the cost of 0.5 mV of V_REF and most of the
       setpoint error.
     - serious
     - Each kick is a switch in series with 1.2 or 1.8 MOhm of rhigh, so its
       current is bounded. No
       raised gmin anywhere. The sense device is 6 um long, so the trip sits at
       least 50 mV from V_BE and from V_REF at every corner and crossing.
     - Rows ``startup``, ``function`` (0.042 LSB at tt, was 0.168),
       ``startup_trip_over_vbe``, ``startup_trip_under_vref``,
       ``startup_trip_over_vbe_fast_cold`` and ``startup_trip_under_vref_slow_high``;
       fault ``startup_sense_length``.
   * - 18
     - VDDL arriving after VDD: HOLD released before the input legs could flip the
       latches, six latches sat half way, and the rail fell from 3.02 V to 2.42 V.
     - serious
     - vddl_detect copies one finger of the shifter's input leg against twice the
       length of its pull-up, so HOLD is released only where every leg wins by two
       to one. The control rail stays at 0 V until the core runs.
     - Bench late_vddl (VDD first, VDDL 100 us later, a code change, VDDL down
       with six code edges and up again): rows ``late_vddl_codes``,
       ``late_vddl_rail_low``, ``late_vddl_rail_high``,
       ``device_voltage_late_vddl`` at every corner. The rail's dips at code edges
       (once 2.68 V at tt and 2.55 V at ff_hot) are held over 2.79 V by the
       shifters' starved first inverters and a wider pass device.
   * - 19
     - ngspice's own fallback can report success on a wrong state (VOUT at 0.51 V,
       the rail at 2.72 V), and the benches that start from an operating point
       printed nothing that a row held.
     - serious
     - Every such bench prints V_REF against the reference copy, VOUT against its
       code, the rail against 17/6 of V_REF, and a buffer's output against its
       input.
     - Rows ``vref_state_*``, ``vout_state_*``, ``rail_state_*``, ``follow_*``,
       ``dac_dc_error`` and ``control_rail_state``.
   * - 20
     - The rail only sourced: level-shifter edges pumped it up about 0.3 V, which
       put 3.35 V on a latch PMOS, and at VDD = 3.0 V it sat in dropout.
     - serious
     - The rail sinks too (a mirror of what the pass copy falls short of 0.5 uA,
       a hundred times over) and sits at 17/6 of V_REF, 2.95 V. Each latch node
       carries 50 fF, so an input edge's charge no longer pushes it below ground.
     - Rows ``control_rail_low``, ``control_rail_high``, ``control_rail_stress``,
       ``control_rail_state``, ``device_voltage_testmode`` and
       ``device_voltage_late_vddl``; bench hvrail prints the sink step.
   * - 21
     - The discharged tester capacitor pulled over a third of the branch current
       out of Q1's node at the VBE1 step, where the core's loop has no solution;
       V_REF fell to 0.90 V at tt.
     - serious
     - The step table brings the pin near each core node from VOUT before the
       channel opens, with a blank step between channels. Ten picofarads at the
       reference buffer's input hold V_REF against the code-change kick.
     - Rows ``testmode_branch_current``, ``testmode_vref_sag``,
       ``testmode_vref_channel`` and ``testmode_kick`` (bench testmode, every
       corner); ``ctrl_cosim_sequence``.
   * - 22
     - The rail's reference was V_REF itself, so a sinking rail would follow a V_REF
       sag down, and the pull-down PMOS xpd1 had the pass-gate voltage across its
       gate, up to VDD.
     - serious
     - The reference is V_REF through 10 MOhm and 2 pF. xpd1 is gone: a core-off
       lockout holds the pass gate at VDD, and no device sees more than the rail or
       VDD less a diode.
     - Rows ``control_rail_stress``, ``device_voltage_startup``,
       ``device_voltage_testmode`` and ``late_vddl_rail_low``.
   * - 23
     - HOLD had hysteresis, so with VDDL falling the re-assert point lay where
       shifters were enabled but could not flip, and an input edge there brought back
       case 18's contention.
     - serious
     - vddl_detect has no keeper: its release and re-assert points both track the
       shifters' leg (0.647 and 0.644 V at tt).
     - Bench late_vddl: six code edges while VDDL falls through 0.80 to 0.50 V,
       rows as for case 18.

Model, sequencer and flow
-------------------------

These cases were found while the model, the sequencer's testbenches and the flow were
built. Each is a way in which those parts could pass while the design was wrong.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 24
     - A model fitted to the V_REF curve that it is compared with follows any slip in
       the circuit, so its agreement row proves nothing.
     - serious
     - The parameters come from block runs of the diode groups, one rppd unit and the
       channels at the same corner. Unit counts and R2/R1 are the design's numbers.
     - Row ``model`` (bench model, every corner, extracted core). Its fault
       ``r2_short_unit`` (R2 drawn and netlisted one unit short, LVS clean) gives an
       error of about 9 mV at each corner and is caught.
   * - 25
     - A constant emission coefficient leaves about 1.5 % of the PTAT voltage at
       125 C, some 5 mV on V_REF, and the model would miss at the hot corner.
     - serious
     - The fit takes n(T) = N (1 + TN (T - T0)) for each diode group.
     - Row ``model`` at ff_hot (largest error 0.19 mV at 125 C).
   * - 26
     - A sequence that loses a blank step moves EN from one core channel to the next
       in one edge, and the co-simulation can pass it if the drop never lands there.
     - serious
     - The self-checking bench has its own step table, watches every change of EN,
       and counts any step or drop case it never reached as a failure.
     - Row ``sequencer``; fault ``sequencer_blank_step`` is caught.
   * - 27
     - An unknown test input while rst_n is low could open a channel.
     - moderate
     - A low rst_n clears the flops, and EN is the flops gated by test, so EN is 0000
       in reset whatever test is.
     - Row ``sequencer_reset``: the reset test starts with every input and flop
       unknown and checks EN through tck edges in reset with test still unknown.
   * - 28
     - The stock flow repairs one corner, so hold at the fast corner or setup at the
       slow one could be negative in the routed block.
     - moderate
     - The flow runs CORNERS = slow fast with a 5 % derate and a hold margin, and
       repairs timing after the clock tree with the constraints read again.
     - Rows ``flow_setup``, ``flow_hold`` and ``flow_route`` (bench flow).

Lower noise and the signed-off circuit
--------------------------------------

A reading of the plan's step to lower flicker noise against the built netlists, and a
review of the signed-off circuit on cases that no bench made (a 10 us and a 1 ms
supply ramp, a supply dip while running, the logic supply first, 30 mismatch samples
of the setpoint chain, the DC benches on the real top level), gave these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 29
     - A 25 uVrms noise target at every corner did not follow from the plan's own
       arithmetic: 27.5 to 29 uVrms at ff_hot.
     - serious
     - A target of at most 30 uVrms at every corner, aiming at about 21 at tt and 25
       at ff_hot.
     - Row ``noise_low`` (bench noise, every corner).
   * - 30
     - About half of the core's noise power is white (channel noise of mirror and
       pair, R1, shot noise of Q1 and Q8), which gate area does not lower.
     - serious
     - The pair four times wider at L = 10 um, the mirror and output leg four 10 um
       units in series, R_F in rppd, the output buffer's pair larger and its load
       mirror stacked. The noise bench prints each block's density at 10 Hz and
       10 kHz.
     - Row ``noise_low``; the density figures of bench noise, listed in the
       datasheet at tt and ff_hot.
   * - 31
     - The wider pair's gates need about 53 pC more charge, and the bounded kick
       would bring the core up 50 to 60 us later at ss_cold.
     - serious
     - A second bounded kick on the pair's gate node NG, gated like the first.
     - Row ``core_turn_on`` (bench startup, ss_cold, at most 99 us) and row
       ``startup`` at every corner.
   * - 32
     - Four times the area at the same W/L gives L = 20 um, outside the hv models'
       10 um range.
     - moderate
     - Series 10 um units for the mirror and output leg, width for the pair.
     - LVS of the drawn core (``signoff/segref_core.toml``), every device inside the
       model's range.
   * - 33
     - With the tree and the string in series with R_F, the filter's time constant at
       ss_cold reached 16.8 to 18.2 us at 250 kOhm and 40 pF.
     - moderate
     - R_F of 210 kOhm in rppd with 40 pF.
     - Row ``filter_tau`` (bench filter_tau, every corner, codes 0 and 63, at most
       16 us).
   * - 34
     - A 10 us supply ramp puts VDD on the start-up's sense node before the core
       runs, 3.61 V across xms at ff_hot.
     - serious
     - The sense pull-up is gated from a quarter of VDD and xms sits behind a cascode
       from PB. Still open: while the core is off at 3.6 V, devices of the control
       rail and the core's cascode bias carry up to 3.58 V.
     - Rows ``fast_ramp``, ``vref_settled_fast_ramp`` and
       ``device_voltage_fast_ramp`` (bench setpoint, every corner); the last stands in
       the pending list.
   * - 35
     - A supply dip to 2.0 V for 20 us leaves the rail's pass device fully on, and
       the rail follows VDD back to 3.60 V at ff_hot.
     - serious
     - Open. A comparator that lifts the pass gate met the dip rows but broke the DC
       operating points of the whole circuit, and was taken out.
     - Rows ``brownout_rail_high``, ``device_voltage_brownout``, ``brownout_codes``
       and ``vref_recovered_brownout`` (bench idle, every corner); the first two
       stand in the pending list.
   * - 36
     - The late-VDDL bench put 3.2957 V on a shifter's xn1 at ss_cold, 4 mV under
       the rating.
     - moderate
     - Open. 50 fF on the shifters' enable nodes took the charge but pulled the
       signed-off rail under 2.7 V at ss_cold as HOLD released, and was taken out.
     - Row ``device_voltage_late_vddl`` (bench late_vddl, every corner), met by
       4 mV at ss_cold in the CI run of the signed-off circuit.
   * - 37
     - The noise, psrr and dac benches replaced the ten level shifters and
       vddl_detect with ideal drivers.
     - serious
     - Open. The noise and psrr points on the real top level came by gmin stepping
       until the last change of the circuit, and the dac sweep missed the run budget
       in three attempts. All three keep the fixture, with the evidence that it
       changes no figure.
     - Rows ``noise``, ``psrr``, ``inl`` and their state rows (every corner); the
       pending items ``dc_benches_top_level`` and ``dac_top_level``.
   * - 38
     - VOUT was off its own V_REF by 0.085 LSB sigma at code 63 under mismatch, 65 %
       of it the output buffer's offset, and no row held it.
     - moderate
     - The output buffer's pair three times larger on twice the tail current, and
       its load mirror two 10 um units in series.
     - Rows ``setpoint_mismatch_code0`` and ``setpoint_mismatch_code63`` (bench dac,
       30 samples, mean and 3 sigma within 0.5 LSB), ``inl_mismatch``, and the state
       rows ``ptat_state_dac_mismatch`` and ``rail_state_dac_mismatch``.
   * - 39
     - The typical INL of 0.0034 LSB is mostly the solver's reltol of 1e-4.
     - minor
     - The datasheet says what limits the figure.
     - Row ``inl``.
   * - 40
     - The main job failed in a fresh clone, since nothing drew the core first, and
       ran 342 s silently for four codes.
     - moderate
     - ``make setpoint`` draws the core, runs the 64-code DC sweep and prints V_REF,
       VOUT and the error of every code.
     - The main job run in a fresh clone (about 25 s at tt).
