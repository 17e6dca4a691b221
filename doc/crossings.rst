Crossings
=========

The locked corners pair slow transistors with cold, low supply and worst-case passives,
and fast transistors with hot, high supply and best-case passives. We ran each block's
shortest bench once more at crossings of the specification's ranges that no locked corner
names. The runs are made outside CI by ``make crossings``, which runs
``crossings/run.tcl`` on the configuration ``crossings/segref_crossings.toml``. That
configuration includes the sign-off configuration whole and adds only the corners below,
so every bench and row is the project's own. The runner writes
``build/crossings/summary.md`` with each row as signoff printed it.

Every run simulates the drawn core from its Magic extraction (capacitance only) and every
other block from its schematic with estimated wire loads, unless the table names the
schematic core. signoff words its verdicts "on the schematic" in both cases, but the
netlist of each run holds the extracted core.

Crossings
---------

VDDL is 1.08 V throughout, since the low logic supply is the harder case both for the
level-shifter flip and for the release of HOLD. Passives are typical unless named.

.. list-table::
   :header-rows: 1
   :widths: 14 6 10 6 6 58

   * - Crossing
     - MOS
     - Passives
     - VDD
     - Temp.
     - Why this case
   * - sf_cold_high
     - sf
     - typical
     - 3.6 V
     - -40 C
     - Sizing case of the level shifter: latch PMOS strongest against the weakest
       input NMOS.
   * - fs_hot_low
     - fs
     - typical
     - 3.0 V
     - 125 C
     - Fast NMOS against slow PMOS, hot, at the low supply.
   * - ff_hot_low
     - ff
     - typical
     - 3.0 V
     - 125 C
     - Fast and hot at the low supply.
   * - ss_cold_high
     - ss
     - typical
     - 3.6 V
     - -40 C
     - Slow and cold at the high supply. The start-up's sense pull-up is strongest
       here, so the trip point is closest to V_REF.
   * - ff_wcs_cold
     - ff
     - wcs
     - 3.0 V
     - -40 C
     - Highest V_BE (cold, hbt wcs) under the lowest start-up trip (fast NMOS,
       weakest pull-up at 3.0 V). The longest filter time constant (rhigh and MIM
       high, cold) for the start-up error, and the least headroom.
   * - ss_bcs_cold
     - ss
     - bcs
     - 3.0 V
     - -40 C
     - Headroom: low resistance raises the core current and every V_GS, slow cold
       NMOS add the most threshold, and 3.0 V leaves the least room. The slow,
       cold kick is the start-up's hard case.

Results
-------

Figures are those of the rows that judge each bench, in the bench's units. All rows
printed are listed, including the state rows (V_REF against the reference copy, buffer
output against its input). The outbuf phase margin is the worst of 10 and 100 pF with and
without the tester network. The tc bench sweeps -40 to 125 C, so only the crossing's
process, passives and supply bear on it.

.. list-table::
   :header-rows: 1
   :widths: 12 14 50 10 14

   * - Bench
     - Crossing
     - Figures
     - Result
     - Run
   * - core_loop
     - sf_cold_high
     - loop gain 0.639, trip over V_BE 161.2 mV, trip under V_REF 129.5 mV
     - met
     - make crossings
   * - core_loop
     - fs_hot_low
     - loop gain 0.617, trip over V_BE 123.9 mV, trip under V_REF 386.7 mV
     - met
     - make crossings
   * - core_loop
     - ff_hot_low
     - loop gain 0.615, trip over V_BE 118.7 mV, trip under V_REF 391.9 mV
     - met
     - make crossings
   * - core_loop
     - ss_cold_high
     - loop gain 0.640, trip over V_BE 167.9 mV, trip under V_REF 122.9 mV
     - met
     - make crossings
   * - core_loop
     - ff_wcs_cold
     - no figure: ngspice was still in dynamic gmin stepping after 11 minutes and was
       stopped (signoff: "ngspice: exit code -15")
     - not measured
     - make crossings
   * - core_loop
     - ff_wcs_cold
     - loop gain 0.630, **trip over V_BE 26.85 mV** (row: at least 50 mV), trip under
       V_REF 263.9 mV
     - **missed**
     - make crossings, schematic core
   * - core_loop
     - ff_wcs_cold
     - loop gain 0.630, **trip over V_BE 26.86 mV**, trip under V_REF 263.9 mV
     - **missed**
     - extracted core, KLU solver
   * - core_loop
     - ss_bcs_cold
     - loop gain 0.646, trip over V_BE 102.7 mV, trip under V_REF 188.0 mV
     - met
     - make crossings
   * - tc
     - sf_cold_high
     - 8.99 ppm/C
     - met
     - make crossings
   * - tc
     - fs_hot_low
     - 8.94 ppm/C
     - met
     - make crossings
   * - tc
     - ff_hot_low
     - 8.88 ppm/C
     - met
     - make crossings
   * - tc
     - ss_cold_high
     - 9.02 ppm/C
     - met
     - make crossings
   * - tc
     - ff_wcs_cold
     - no figure: stopped after 5 minutes in dynamic gmin stepping
     - not measured
     - make crossings
   * - tc
     - ff_wcs_cold
     - 16.59 ppm/C (schematic core), 16.73 ppm/C (extracted core, KLU solver)
     - met
     - make crossings, schematic core; KLU run
   * - tc
     - ss_bcs_cold
     - 16.93 ppm/C
     - met
     - make crossings
   * - refbuf_loop
     - sf_cold_high
     - phase margin 71.2 deg, tail cascode margin 1.47 V, V_REF state 0.00004 %,
       follow 0.13 mV
     - met
     - make crossings
   * - refbuf_loop
     - fs_hot_low
     - no figure: stopped after 9 minutes in dynamic gmin stepping
     - not measured
     - make crossings
   * - refbuf_loop
     - fs_hot_low
     - phase margin 77.9 deg (schematic core), 78.3 deg (extracted core, KLU
       solver), tail cascode margin 0.73 V, follow 0.30 mV
     - met
     - make crossings, schematic core; KLU run
   * - refbuf_loop
     - ff_hot_low
     - phase margin 77.5 deg, tail cascode margin 0.81 V, V_REF state 0.00003 %,
       follow 0.31 mV
     - met
     - make crossings
   * - refbuf_loop
     - ss_cold_high
     - phase margin 72.0 deg, tail cascode margin 1.39 V, V_REF state 0.00004 %,
       follow 0.13 mV
     - met
     - make crossings
   * - refbuf_loop
     - ff_wcs_cold
     - phase margin 75.9 deg (schematic core), 76.2 deg (extracted core, KLU
       solver), tail cascode margin 0.91 V, follow 0.13 mV
     - met
     - make crossings, schematic core; KLU run
   * - refbuf_loop
     - ss_bcs_cold
     - phase margin 66.4 deg, tail cascode margin 0.77 V, V_REF state 0.00002 %,
       follow 0.14 mV
     - met
     - make crossings
   * - outbuf_loop
     - sf_cold_high
     - phase margin 62.7 deg (100 pF with the tester), tail cascode margin 1.39 V,
       V_REF state 0.00003 %, follow 0.11 mV
     - met
     - make crossings
   * - outbuf_loop
     - fs_hot_low
     - phase margin 65.0 deg (100 pF with the tester, schematic core and extracted
       core with KLU alike), tail cascode margin 0.59 V, follow 0.26 mV. The run on the
       extraction with the default solver was not repeated after refbuf_loop stalled
       there
     - met
     - make crossings, schematic core; KLU run
   * - outbuf_loop
     - ff_hot_low
     - phase margin 65.0 deg (100 pF with the tester), tail cascode margin 0.68 V,
       V_REF state 0.00004 %, follow 0.26 mV
     - met
     - make crossings
   * - outbuf_loop
     - ss_cold_high
     - phase margin 62.7 deg (100 pF with the tester), tail cascode margin 1.31 V,
       V_REF state 0.00003 %, follow 0.11 mV
     - met
     - make crossings
   * - outbuf_loop
     - ff_wcs_cold
     - phase margin 66.3 deg (100 pF with the tester, schematic core and extracted
       core with KLU alike), tail cascode margin 0.84 V, follow 0.11 mV
     - met
     - make crossings, schematic core; KLU run
   * - outbuf_loop
     - ss_bcs_cold
     - phase margin 59.5 deg (100 pF with the tester), tail cascode margin 0.69 V,
       V_REF state 0.00004 %, follow 0.11 mV
     - met
     - make crossings
   * - resnoise
     - all six
     - rppd and rhigh noise against 4kTR 1.000 at each crossing
     - met
     - make crossings
   * - lvlshift_flip, hvrail, startup
     - all six
     - not run: the control domain and its benches were being changed
     - not run
     -
   * - dac, noise
     - all six
     - not run
     - not run
     -

Start-up trip below the fast, cold NMOS
---------------------------------------

The start-up's trip point misses its row at ff_wcs_cold: it sits 26.9 mV above the
highest V_BE against at least 50 mV. The trip is the V_REF at which the sense NMOS
(xms, 2 by 4 um) takes the current of the four-PMOS pull-up gated by V_REF. It falls with
the NMOS threshold and with the supply, since the pull-up gets weaker as VDD - V_REF
shrinks, while V_BE is highest at -40 C. It does not depend on the passives. Cut runs of the lone start-up cell and the core
place the trip and V_BE as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Case (-40 C unless named)
     - Trip now
     - Highest V_BE
     - V_REF
     - Trip with xms 2 by 6 um
   * - ff, wcs passives, 3.0 V
     - 0.781 V
     - 0.755 V
     - 1.045 V
     - 0.824 V
   * - ff, typical passives, 3.0 V
     - 0.781 V
     - 0.750 V
     - 1.041 V
     - 0.824 V
   * - ff, bcs passives, 3.0 V
     - 0.781 V
     - 0.747 V
     - 1.038 V
     - 0.824 V
   * - fs, typical passives, 3.0 V
     - 0.789 V
     - 0.750 V
     - 1.041 V
     - 0.830 V
   * - ss, typical passives, 3.6 V
     - 0.918 V
     - 0.750 V
     - 1.041 V
     - 0.971 V
   * - sf, 3.6 V
     - 0.911 V
     - 0.750 V
     - 1.041 V
     - 0.966 V
   * - ss, wcs passives, 3.0 V (ss_cold)
     - 0.850 V
     - 0.755 V
     - 1.045 V
     - 0.890 V
   * - ff, typical passives, 3.0 V, 125 C
     - 0.649 V
     - 0.530 V
     - 1.041 V
     - 0.697 V

Fast NMOS at -40 C and 3.0 V miss with typical and best-case passives too (31 mV and
33.9 mV for ff, 39 mV for fs), so the cause is the trip's spread over process and supply,
not the passives. The 33.9 mV is the core_loop bench at ff_hot moved to -40 C and 3.0 V.
We propose keeping that case as a row of the sign-off configuration (core_loop at ff_hot
with temp = -40 and vdd = 3.0, about 100 s), and the trip under V_REF at ss_cold with
vdd = 3.6, where the pull-up is strongest (127.3 mV now, about 74 mV with the mend). The cold
window from V_BE + 50 mV to V_REF - 50 mV is about 0.19 V wide, and the trip spreads 0.14 V
over it, so it fits only when centred. The trip now sits about 24 mV too low. We propose
drawing xms at 2 by 6 um, which raises every trip by 40 to 60 mV. The margins then become
about 70 mV over V_BE at ff_wcs_cold and about 70 mV under V_REF at ss_cold_high. At
ff_hot and tt the trip moves to 0.777 V and 0.849 V, far from both bounds. Cut runs of the
core and its start-up alone on a 100 us supply ramp, with xms as now and at 2 by 6 um, at
ff_wcs_cold, ss_cold_high, sf_cold_high, ss_bcs_cold, ss_cold, ff_hot and ff_hot_low, all
started. V_REF at 300 us was the same with both devices to within 1 uV, the kick let go
0.6 to 5 us earlier with the longer device, and KX settled at 0.03 to 0.10 V, so the kick
switch is off. The mend is not made here. After it, core_loop and startup must be rerun at
every corner and crossing, and the planted fault on the same device
(tests/faults/startup_sense_length.patch) must be remade against the new line, since its
context no longer matches.

Operating point of the extracted core
-------------------------------------

At ff_wcs_cold (core_loop, tc, refbuf_loop) and fs_hot_low (refbuf_loop) the runs on the
extracted core did not finish. They were stopped by hand after 5 to 11 minutes, all in dynamic gmin
stepping. The same benches on the schematic core finish in 6 to 27 s at those crossings.
A cut run of the extracted core with its start-up at ff_wcs_cold converged by gmin stepping
to the schematic's V_REF within 30 uV, but took 172 s for 906 iterations. ngspice's Sparse
solver had reordered the matrix into 278 thousand fill-ins, against 3 thousand for the
same cut at ss_bcs_cold (1.7 s). With KLU the same cut took 2.5 s (11 thousand fill-ins)
and gave V_REF within 2 nV, and the extracted core_loop, tc, refbuf_loop and outbuf_loop
benches finished at ff_wcs_cold and fs_hot_low in 5 to 24 s with the figures in the table.
So the stall is the solver's pivot order at these crossings, not a fault of the circuit.
The same cost shows in the extracted outbuf_loop at ff_hot_low, where each of its five
cases took about 3 minutes.

We propose taking KLU for the DC and AC benches of the sign-off configuration. The noise
bench must keep Sparse, because KLU breaks .noise in this ngspice.

Not run
-------

The level-shifter, control-rail and start-up benches (lvlshift_flip, hvrail, startup) were
not run at the crossings, because the control domain and those benches were being changed.
The longer whole-circuit benches (dac, noise) were not run either. They stay open in the
pending list under ``crossings``.

The transient benches take their correct-state V_REF from a core on a steady supply beside
the ramped circuit. Cut runs of that fixture alone (a ramped core and start-up beside a
steady copy) failed their t = 0 point on "timestep too small" in Q1 at ss_cold_high and
ss_bcs_cold, as the design notes record at ss_cold, while the ramped core alone passed at both. The startup bench
can be expected to fail the same way at those two crossings until that fixture is mended.
