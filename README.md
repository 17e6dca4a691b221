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
 bgr_startup (kick PB, sense VREF)                    tgtree (6 levels) <-- B/BB[5:0]
                                                         | VSEL
 hvrail (control rail, about 3.05 V)                     v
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

RESULTS_TABLE

Rows that are not met, and parts that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Getting started

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog, Tcl with
tcltest, make, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and the
`signoff` command, which is the project's sign-off. Only a `signoff run` whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

```
make setpoint    # main job: the setpoint bench at tt, printing V_REF and VOUT for each code
make test        # the tests: tcltest suite, generated netlists, then signoff run, whole
```

`.ci/run` installs what these use and runs `make test`.

## Layout of the project

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a leaf block (rstring and tgtree, and the unit rows of bgr_core, are typed out by `gen/netlists.tcl`) |
| `top/segref.spice` | the top level, with estimated wire loads |
| `rtl/segref_ctrl.sv` | the test sequencer |
| `benches/` | plain ngspice decks, one a bench |
| `scripts/` | measurement code (box-method TC, endpoint-fit INL, run time) |
| `tests/` | tcltest suite of the measurement code, with its cases |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the review table and the design notes |

## Run time

Each bench prints the elapsed time of its one-thread ngspice run (`wall_time_s`),
which ngspice 45 reports in place of CPU time. RUN_TIME_TEXT
