# Segref

Segref is a low-noise bandgap reference with a 6-bit setpoint DAC and a production
test mode, for the regulator loops of a power-management chip on IHP SG13G2. It runs
from 3.0 to 3.6 V on sg13_hv devices over -40 to 125 C. A PTAT-current core makes
V_REF (about 1.04 V with this kit's npn13G2). A unit-gain buffer copies V_REF onto a
128-unit rppd string, a transmission-gate tree picks one of the upper 64 taps, and an
output buffer drives VOUT = (64 + CODE)/128 of V_REF into 10 to 100 pF. A one-pole
rhigh and MIM filter (500 kOhm, 20 pF) between the tree and the output buffer takes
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
                                                    noise_filter (rhigh, cmim)
                                                         | VFILT
                                                         v
                                                    outbuf (x1) -----------> VOUT (10-100 pF)
 testmux: VBE1, VBE8, VREF (75 kOhm each), VOUT --E/EB[3:0]--> TPIN (tester: 1 kOhm, 100 pF)
 lvlshift x10: CODE[5:0], EN[3:0] at VDDL --> B/BB, E/EB on the rail, held low by vddl_detect
 segref_ctrl (SystemVerilog, VDDL): tck, rst_n, test, code_in[5:0] --> CODE[5:0], EN[3:0]
```

## Results

Every figure is from the CI run of 2026-12-25 to 26 (`.ci/run` in a clean clone of
commit a909a16; the commits after it change only comments in the cells, the README and
the docs),
through `signoff run signoff/segref.toml`. The bandgap core is drawn: every
whole-circuit and block bench simulates its Magic extraction (capacitance only), and
every other block its schematic with estimated wire loads. signoff words its verdicts
"on the schematic" either way. The noise, psrr and dac benches use the whole circuit
with ideal drivers in place of the level shifters and vddl_detect (see
`doc/design_notes.rst`, "Operating point of the DC benches"). The corners are tt
(3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, worst-case passives) and ff_hot (ff, 3.6 V,
125 C, best-case passives).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Box-method TC of V_REF | at most 60 ppm/C | 8.97 | 16.72 | 16.71 | tc |
| Sigma of V_REF, 30 samples | at most 8 mV (stretch 5) | 4.47 | | | mismatch |
| Integrated output noise, 10 Hz to 100 kHz | at most 100 uVrms (stretch 60) | 33.0 | 27.2 | 41.9 | noise |
| PSRR at 1 kHz | at least 46 dB | 79.8 | 78.4 | 78.5 | psrr |
| DAC INL, endpoint fit, 64-code DC sweep | at most 0.5 LSB | 0.0034 | 0.0033 | 0.0061 | dac |
| Start-up error at 300 us | at most 0.5 % | 0.033 | 0.043 | 0.058 | startup |
| Supply current | at most 200 uA | 141.1 | | | idle |
| Setpoint error | at most 0.5 LSB | 0.042 | 0.030 | 0.074 | setpoint |
| Tester pin against its node | at most 1 mV | 0.0006 | 0.025 | 0.002 | testmode |
| Tester pin against (64 + CODE)/128 of V_REF | at most 0.5 LSB | 0.042 | 0.043 | 0.074 | testmode |
| Smallest core branch current over the test sequence | at least 80 % | 95.7 | 95.0 | 96.9 | testmode |
| Largest V_REF sag over the test sequence | at most 25 mV | 8.6 | 7.5 | 14.6 | testmode |
| Largest hv device voltage, start-up | at most 3.3 V at ff_hot | 2.95 | 2.95 | 2.97 | startup |
| Largest hv device voltage, test mode | at most 3.3 V at ff_hot | 3.04 | 3.03 | 3.05 | testmode |
| Late VDDL: codes after each change | at most 0.5 LSB | 0.039 | 0.029 | 0.063 | late_vddl |
| Late VDDL: lowest control rail | at least 2.7 V | 2.683, missed | 2.749 | 2.554, missed | late_vddl |
| Late VDDL: largest hv device voltage | at most 3.3 V | 3.27 | 3.29 | 3.17 | late_vddl |
| refbuf phase margin | at least 45 deg | 100.9 | 99.2 | 98.4 | refbuf_loop |
| outbuf phase margin, worst of 10 and 100 pF with and without the tester | at least 45 deg | 64.5 | 65.6 | 61.8 | outbuf_loop |
| Core loop gain | at most 1 | 0.625 | 0.635 | 0.621 | core_loop |
| Start-up trip over V_BE (and with fast NMOS at -40 C, 3.0 V) | at least 50 mV | 185.5 | 135.2 | 251.5 (76.7) | core_loop |
| Start-up trip under V_REF (and at 3.6 V) | at least 50 mV | 193.1 | 155.5 (75.6) | 259.2 | core_loop |
| Control rail at VDD = 3.0 V and 3.6 V | 2.7 to 3.3 V | 2.951, 2.952 | 2.959, 2.960 | 2.933, 2.935 | hvrail |
| Level-shifter flip | at most 1000 ns | 65.6 | 59.7 | 78.6 | lvlshift_flip |

Every bench that starts from an operating point holds its state by rows: V_REF within
0.0001 % of the reference copy, VOUT within 0.08 LSB of its code, and the rail within
2.6 mV of 17/6 of V_REF in every run above. The drawn core's own configuration,
`signoff run signoff/segref_core.toml`, passes DRC with the kit's deck, LVS, and its
TC row on the extraction (8.97, 16.73 and 16.71 ppm/C at tt, ss_cold and ff_hot);
it ends SIGNOFF PASS.

Rows that are not met, and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Test sequence

Under TEST, segref_ctrl steps on each rising tck edge through the table below and
wraps from step 11 to step 0. A reset, or TEST going low, returns it to step 0. The
table differs from the plan's: the tester capacitor holds the pin through each blank
step, and each core channel opens only onto a pin already near its node, so no core
node gives more than a small part of its branch current to the pin (see the design
notes, "Test sequence from VOUT").

| Step | EN[3:0] | Channel | CODE |
|---|---|---|---|
| 0 | 0000 | none | 63 |
| 1 | 1000 | VOUT | 63 |
| 2 | 0000 | none | 63 |
| 3 | 0100 | VREF | 63 |
| 4 | 0000 | none | 42 |
| 5 | 1000 | VOUT | 42 |
| 6 | 1000 | VOUT | 21 |
| 7 | 1000 | VOUT | 0 |
| 8 | 0000 | none | 0 |
| 9 | 0010 | VBE8 | 0 |
| 10 | 0000 | none | 0 |
| 11 | 0001 | VBE1 | 0 |

## Getting started

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog, Magic and
KLayout (Magic draws the core from `layout/bgr_core.tcl`, and a KLayout Python step adds
the EXTBlock layer), Tcl with tcltest, make, the IHP SG13G2 kit under `PDK_ROOT`
(default `/opt/pdk`) and the
`signoff` command, which is the project's sign-off. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

```
make setpoint    # main job: the setpoint bench at tt, printing V_REF and VOUT for each code
make test        # the tests: tcltest suite, generated netlists, the drawn core, then
                 # signoff run of the whole circuit and of the drawn core
```

`make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, outside CI; `doc/crossings.rst` records the results.

`.ci/run` installs what these use and runs `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a leaf block (rstring and tgtree, and the unit rows of bgr_core, are typed out by `gen/netlists.tcl`) |
| `top/segref.spice` | the top level, with estimated wire loads outside the drawn core |
| `rtl/segref_ctrl.sv` | the test sequencer |
| `benches/` | plain ngspice decks, one a bench; `benches/include/` holds the fixtures. The device-voltage commands (`hv_devices.ctl`, `hvrail_devices.ctl`) are typed out by `gen/hv_devices.tcl`, and the DC benches' top level with ideal logic drivers (`segref_fixed_logic.spice`) by `gen/fixed_logic.tcl` |
| `layout/` | `bgr_core.tcl`, the Magic Tcl script that draws the core; `extblock.py`, the KLayout step that adds the EXTBlock layer Magic does not write; `png.py` and `bgr_core.png`, the plot of the drawn core |
| `scripts/` | measurement code (box-method TC, endpoint-fit INL, run time) |
| `crossings/` | the runner and configuration of the runs at the crossings of the specification's ranges (`make crossings`, outside CI) |
| `tests/` | tcltest suite of the measurement code with its cases, and the planted faults (`tests/faults/`) |
| `signoff/` | the two sign-off configurations (whole circuit; drawn core), the locked limits and the pending list |
| `doc/` | the review table, the design notes and the crossings record |

## Run time

Each bench prints the elapsed time of its one-thread ngspice run (`wall_time_s`),
which ngspice 45 reports in place of CPU time. In the CI run that made the figures
above, with eight runs sharing eight cores, the longest whole-circuit runs were
late_vddl (611 to 996 s), testmode (641 to 676 s) and setpoint (435 to 457 s). Their
transients run with a 0.1 us largest step (50 ns for late_vddl, at first-order Gear),
which they need to pass the control rail's rise and the release of HOLD (see
`doc/design_notes.rst`). The DC benches take 13 to 136 s. The whole of `.ci/run` took
about 42 minutes: 1596 s for the whole circuit's rows, then 686 s for the drawn
core's, whose tc bench at tt needs gmin stepping at each temperature point (about 11
minutes).
