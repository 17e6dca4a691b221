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

Every figure is from the schematic with estimated wire loads, from `signoff run
signoff/segref.toml` (the bench and corner are named). Nothing is drawn or extracted
yet. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, worst-case
passives) and ff_hot (ff, 3.6 V, 125 C, best-case passives).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Box-method TC of V_REF | at most 60 ppm/C | 9.1 | 16.6 | 16.8 | tc |
| Sigma of V_REF, 30 samples | at most 8 mV (stretch 5) | 5.75 | | | mismatch |
| Integrated output noise, 10 Hz to 100 kHz | at most 100 uVrms (stretch 60) | 33.2 | 27.4 | no operating point | noise |
| PSRR at 1 kHz | at least 46 dB | 81.3 | 79.5 | no operating point | psrr |
| DAC INL, endpoint fit | at most 0.5 LSB | 0.075 | no operating point | 0.010 | dac |
| Start-up error at 300 us | at most 0.5 % | 0.113 | no operating point | 0.059 | startup |
| Supply current | at most 200 uA | 139.3 | | | idle |
| Setpoint error | at most 0.5 LSB | 0.168 | no operating point | 0.074 | setpoint |
| Tester pin against its node | at most 1 mV | 0.055 | no operating point | 0.002 | testmode |
| Tester pin against (64 + CODE)/128 of V_REF | at most 0.5 LSB | 0.171 | no operating point | 0.074 | testmode |
| Settled V_REF against the reference copy, startup bench | at most 0.5 % | 0.007 | no operating point | 0.001 | startup |
| Largest hv gate-source or drain-source voltage, start-up | at most 3.3 V at ff_hot | 3.22 | no operating point | 3.18 | startup |
| Largest hv gate-source or drain-source voltage, test mode | at most 3.3 V at ff_hot | 3.35 | no operating point | 3.35, missed | testmode |
| refbuf phase margin | at least 45 deg | 75.8 | 76.6 | 71.7 | refbuf_loop |
| outbuf phase margin, worst of 10 and 100 pF with and without the tester | at least 45 deg | 64.5 | 65.6 | 61.8 | outbuf_loop |
| Core loop gain | at most 1 | 0.625 | 0.635 | 0.621 | core_loop |
| Control rail at VDD = 3.0 V and 3.6 V | 2.7 to 3.3 V | 2.99, 3.06 | 2.99, 3.08 | 2.97, 3.03 | hvrail |

Figures are from a CI run (`.ci/run` in a clean clone, 2026-12-25) of the circuits and
benches committed here. A blank cell is a corner the row does not run at. "No
operating point" means ngspice found none at that corner, as `doc/design_notes.rst`
describes: at ss_cold the whole circuit's operating point fails in every fallback,
beside a powered-down device in the transient benches, and at ff_hot the
pseudo-transient point of the noise and psrr benches stalls.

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
above, with eight runs sharing eight cores, the longest whole-circuit runs were the
dac bench (388 s at tt and at ff_hot) and the testmode bench (299 s at tt). Alone on
a core with one other run, the dac bench takes 212 s at tt. The dac runs are over
the 5 minute budget under CI load, which stands in `signoff/pending`. The noise and
psrr runs at ff_hot stall in their pseudo-transient operating point, and the
configuration stops them at 5 minutes. The whole `signoff run` took 563 s.
