# Segref

Segref is a low-noise bandgap reference with a 6-bit setpoint DAC and a production
test mode, for the regulator loops of a power-management chip on IHP SG13G2. It runs
from 3.0 to 3.6 V on sg13_hv devices over -40 to 125 C. A PTAT-current core makes
V_REF (about 1.04 V with this kit's npn13G2). A unit-gain buffer copies V_REF onto a
128-unit rppd string, a transmission-gate tree picks one of the upper 64 taps, and an
output buffer drives VOUT = (64 + CODE)/128 of V_REF into 10 to 100 pF. A one-pole
rppd and MIM filter (210 kOhm, 40 pF) between the tree and the output buffer takes
the wideband noise of the core, the reference buffer, the string and the tree off
the output. Under TEST a mux routes VBE1, VBE8, V_REF or VOUT to the tester pin,
stepped by a small SystemVerilog sequencer on the tester clock.

```
            PB,PC bias                                   VRB
 bgr_core ----------------> refbuf (x1) ------------> rstring (128 x rppd)
   |  VREF ---------------> INP                          | 64 taps
   |  VBE1, VBE8                                         v
 bgr_startup (kick PB, PC; sense VREF)                tgtree (6 levels) <-- B/BB[5:0]
                                                         | VSEL
 hvrail (control rail, 17/6 of V_REF, 2.95 V)            v
                                                    noise_filter (rppd, cmim) 
                                                         | VFILT
                                                         v
                                                    outbuf (x1) -----------> VOUT (10-100 pF)
 testmux: VBE1, VBE8, VREF (75 kOhm each), VOUT --E/EB[3:0]--> TPIN (tester: 1 kOhm, 100 pF)
 lvlshift x10: CODE[5:0], EN[3:0] at VDDL --> B/BB, E/EB on the rail, held low by vddl_detect
 segref_ctrl (SystemVerilog, VDDL): tck, rst_n, test, code_in[5:0] --> CODE[5:0], EN[3:0]
```

## Results

Every figure below is from the CI run of 2026-12-27 (`.ci/run` in a clean clone of
commit d89a164), through `signoff run` of both configurations, after the step to lower
noise (the core's wider pair and series mirror, the second start-up kick, the rppd
filter and the larger output buffer). The datasheet,
`doc/datasheet.rst`, gives every row at every corner with its source, the largest noise
contributors, the model's equations and parameters, and the main curves. The bandgap
core is drawn: every whole-circuit and block bench simulates its Magic extraction
(capacitance only), and every other block its schematic with estimated wire loads. The
noise, psrr and dac benches use the whole circuit with ideal drivers in place of the
level shifters and vddl_detect, which `signoff/pending` lists with its reason (see
`doc/design_notes.rst`, "Operating point of the DC benches"). The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, worst-case
passives) and ff_hot (ff, 3.6 V, 125 C, best-case passives).

<!-- BEGIN RESULTS: typed out by gen/datasheet.tcl -->
Figures of the specification from the CI run of commit d89a164, 2026-12-27.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Box-method TC of V_REF, -40 to 125 C | at most 60 ppm/C | 9.083 | 16.66 | 16.95 | tc, extracted core | met |
| Sigma of V_REF at 27 C and 3.3 V under mismatch | at most 8 mV | 4.117 |  |  | mismatch, extracted core | met |
| Integrated output noise, 10 Hz to 100 kHz | at most 100 uVrms | 21.69 | 18.85 | 25.36 | noise, extracted core | met |
| PSRR at 1 kHz at the output | at least 46 dB | 80.36 | 78.90 | 81.01 | psrr, extracted core | met |
| DAC INL, endpoint fit, over all 64 codes | at most 0.5 LSB | 0.0035 | 0.0033 | 0.0099 | dac, extracted core | met |
| Output error 300 us after a 100 us supply ramp begins | at most 0.5 % | 0.032 | 0.025 | 0.062 | startup, extracted core | met |
| Supply current | at most 200 uA | 152.2 |  |  | idle, extracted core | met |
| Integrated output noise, stretch | at most 60 uVrms | 21.69 | 18.85 | 25.36 | noise, extracted core | met (stretch) |
| Sigma of V_REF, stretch | at most 5 mV | 4.117 |  |  | mismatch, extracted core | met (stretch) |
| Whole-circuit setpoint error, typical | at most 0.5 LSB | 0.041 |  |  | setpoint, extracted core | met |
| Whole-circuit setpoint error | at most 0.5 LSB | 0.041 | 0.028 | 0.077 | setpoint, extracted core | met |
| Tester pin against the routed node, four channels and four codes | at most 1 mV | 0.001 | 0.025 | 0.002 | testmode, extracted core | met |
| Reference buffer phase margin, string load | at least 45 deg | 100.9 | 99.20 | 98.41 | refbuf_loop, extracted core | met |
| Output buffer phase margin, 10 and 100 pF, with and without the tester on TPIN | at least 45 deg | 63.60 | 65.05 | 59.95 | outbuf_loop, extracted core | met |
| Verilog-A model against transistors, V_REF from -40 to 125 C | at most 2 mV | 0.085 | 0.083 | 0.121 | model, model against the extracted core | met |
| Sequencer self-checking bench failures | at most 0 | 0 |  |  | sequencer, RTL in Icarus | met |
| Unknown outputs after reset | at most 0 | 0 |  |  | sequencer, RTL in Icarus | met |
| Worst setup slack, slow and fast | at least 0 ns | 59.17 |  |  | flow, routed in OpenROAD | met |
| Worst hold slack, slow and fast | at least 0 ns | 0.138 |  |  | flow, routed in OpenROAD | met |
| Violations after detailed routing | at most 0 | 0 |  |  | flow, routed in OpenROAD | met |
<!-- END RESULTS -->

Every bench that starts from an operating point holds its state by rows: V_REF within
0.0001 % of the reference copy, VOUT within 0.08 LSB of its code, and the rail within
2.3 mV of 17/6 of V_REF in every run above. Every row of the specification is met. The
whole circuit's configuration ends SIGNOFF OPEN, not signed off: it meets 77 of its 81
rows and catches its three planted faults (a short start-up sense device, R2 one unit
short, a lost blank step in the sequencer). The four rows it misses are the project's
own, all at one corner: the device voltage while the core is off after a 10 us supply
ramp (3.582 V at ff_hot, against 3.3 V), the control rail and the device voltage after
a supply dip (3.599 and 3.600 V at ff_hot, against 3.3 V), and the lowest control rail
as VDDL arrives late (2.670 V at ss_cold, against 2.7 V). That last row was met when
the specification was signed off (2.804 V) and is missed since the step to lower
noise. The drawn core's configuration ends SIGNOFF PASS: DRC with the kit's deck, LVS,
its TC row on the extraction and its layout fault.

`signoff/pending`, which CI prints, holds those four rows with their figures and
reasons, the noise, psrr and dac benches on the real top level, the drawn setpoint
chain's configuration, and the specification's two kit rules, which signoff's DRC of
the drawn core checks with the kit's own deck.

## Getting started

The project needs ngspice 45 with the kit's OSDI models, OpenVAF (the model), Icarus
Verilog (the sequencer's testbenches), OpenROAD-flow-scripts under `FLOW_HOME` with its
ihp-sg13g2 platform (the sequencer's flow), Magic and KLayout (Magic draws the core
from `layout/bgr_core.tcl`, and a KLayout Python step adds the EXTBlock layer), Tcl
with tcllib and tcltest, make, the IHP SG13G2 kit under `PDK_ROOT` (default
`/opt/pdk`) and the `signoff` command, which is the project's sign-off. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

```
make setpoint    # main job: draws the core, runs the 64-code DC sweep at tt on its
                 # extraction and prints V_REF, VOUT and the error for each code
make test        # the tests: tcltest suite, generated netlists, the drawn core, then
                 # signoff run of the whole circuit and of the drawn core
```

`make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, outside CI; `doc/crossings.rst` records the results.
`make flow` runs the sequencer's flow alone. `make datasheet RUN=folder LABEL=text`
types out the datasheet's tables and plots and the results table below from a kept
`signoff run` (gnuplot draws the plots).

`.ci/run` installs what these use and runs `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a leaf block (rstring and tgtree, and the unit rows of bgr_core, are typed out by `gen/netlists.tcl`) |
| `top/segref.spice` | the top level, with estimated wire loads outside the drawn core |
| `rtl/segref_ctrl.sv` | the test sequencer |
| `flow/` | the stock OpenROAD flow of the sequencer: its configuration, constraints and hooks, and `run.tcl`, the bench that runs it and reads its slacks and route violations |
| `model/` | the Verilog-A model (`segref.va`), the block simulations and the fit of its parameters, the `model` bench, and the long records on the model |
| `benches/` | plain ngspice decks, one a bench, and the sequencer's Icarus testbenches (`segref_ctrl_tb.sv`, `segref_ctrl_reset_tb.sv`) with the command bench that runs them (`sequencer.tcl`); `benches/include/` holds the fixtures. The device-voltage commands (`hv_devices.ctl`, `hvrail_devices.ctl`) are typed out by `gen/hv_devices.tcl`, and the DC benches' top level with ideal logic drivers (`segref_fixed_logic.spice`) by `gen/fixed_logic.tcl` |
| `layout/` | `bgr_core.tcl`, the Magic Tcl script that draws the core; `extblock.py`, the KLayout step that adds the EXTBlock layer Magic does not write; `png.py` and `bgr_core.png`, the plot of the drawn core |
| `scripts/` | measurement code (box-method TC, endpoint-fit INL, run time) |
| `crossings/` | the runner and configuration of the runs at the crossings of the specification's ranges (`make crossings`, outside CI) |
| `tests/` | tcltest suite of the measurement code with its cases, and the planted faults (`tests/faults/`) |
| `signoff/` | the two sign-off configurations (whole circuit; drawn core), the locked limits and the pending list |
| `doc/` | the datasheet with its plots (`doc/plots/`), the review table, the design notes and the crossings record. The datasheet's figure and noise tables, its plots and the README's results table are typed out by `gen/datasheet.tcl` from one run |

## Run time

Each bench prints the elapsed time of its one-thread ngspice run (`wall_time_s`),
which ngspice 45 reports in place of CPU time. In the CI run that made the figures
above, with up to eight runs sharing eight cores, 15 ngspice runs took longer than
5 minutes: dac at ss_cold (1720 s, with its 30 mismatch samples), setpoint (872 to
1260 s), testmode (840 to 1070 s), late_vddl (814 to 987 s), idle (356 to 581 s) and
startup at tt and ss_cold (564 and 571 s). These are over the project's 5-minute budget
for one run and are not mended yet. The transients run with a 0.1 us largest step
(50 ns for late_vddl), which they need to pass the control rail's rise and the release
of HOLD (see `doc/design_notes.rst`). The whole of `.ci/run` took about 51 minutes:
2848 s for the whole circuit's rows and 142 s for its faults, then about a minute for
the drawn core's configuration.
