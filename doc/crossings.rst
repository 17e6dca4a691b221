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

The runs below were made before the step to lower noise: the core with its wider
pair and series mirror, the second start-up kick and the fast-ramp sense, the rppd
filter, the larger output buffer and the shifters' enable-node capacitors. They were
not rerun for that step, so they show the circuit as it was signed off, not as it now
stands.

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

The first runs were made on 2026-12-25 by ``make crossings`` (``tclsh
crossings/run.tcl``, four and then two runs at once) and then by the same runner with
``-benches "core_loop tc refbuf_loop outbuf_loop"`` and ``-benches dac`` once those decks
had settled. On 2026-12-26 the core_loop, tc and startup benches were changed so that
they give a figure at every crossing, and each was run again there with ``signoff sim``:
core_loop on the crossings configuration, tc on a copy of it whose deck differed from
the committed one only in its comments, and startup as below. After the control rail's pass device was widened and
the shifters' first inverters were starved (commit b4657a8), the runner was run again
with ``-benches "lvlshift_flip hvrail startup noise" -jobs 4``. Each figure is copied
from signoff's row lines (``build/crossings/summary.md`` for the runner). Every row of
these runs was met. The dac runs were made before b4657a8 and while the reservoir was
43 pF for a trial; the dac bench drives the tree from ideal drivers in place of the
shifters, and a DC sweep does not see the reservoir. The block benches (core_loop, tc,
refbuf_loop, outbuf_loop, resnoise) do not contain the rail or the shifters.

.. list-table::
   :header-rows: 1
   :widths: 12 12 60 16

   * - Bench
     - Crossing
     - Figures
     - Result
   * - core_loop
     - sf_cold_high
     - loop gain 0.639, trip over V_BE 215.1 mV, trip under V_REF 75.6 mV
     - met
   * - core_loop
     - fs_hot_low
     - loop gain 0.617, trip over V_BE 171.0 mV, trip under V_REF 339.6 mV
     - met
   * - core_loop
     - ff_hot_low
     - loop gain 0.615, trip over V_BE 166.9 mV, trip under V_REF 343.7 mV
     - met
   * - core_loop
     - ss_cold_high
     - loop gain 0.640, trip over V_BE 219.5 mV, trip under V_REF 71.3 mV
     - met
   * - core_loop
     - ff_wcs_cold
     - loop gain 0.630, trip over V_BE 69.6 mV, trip under V_REF 221.2 mV
     - met (was 26.9 mV over V_BE, missed, before the sense device went to 6 um)
   * - core_loop
     - ss_bcs_cold
     - loop gain 0.646, trip over V_BE 142.3 mV, trip under V_REF 148.4 mV (2026-12-26,
       the bench with Sparse and its nodeset). With KLU, its solver until then, every
       fallback of the operating point failed
     - met
   * - tc
     - sf_cold_high, fs_hot_low, ff_hot_low, ss_cold_high
     - 8.98, 8.94, 8.87, 9.02 ppm/C
     - met
   * - tc
     - ff_wcs_cold
     - 16.73 ppm/C
     - met
   * - tc
     - ss_bcs_cold
     - 16.93 ppm/C (2026-12-26, the bench with its sweep from 125 C down). With the
       sweep from -40 C up, every fallback failed in one run and a second stalled in
       gmin stepping until it was stopped after 24 minutes
     - met
   * - refbuf_loop
     - all six
     - phase margin 94.7, 103.5, 103.7, 94.6, 99.9, 89.3 deg; tail cascode margin at
       least 0.73 V; follows V_REF within 0.31 mV
     - met
   * - outbuf_loop
     - all six
     - worst phase margin (100 pF with the tester) 62.7, 65.0, 65.0, 62.7, 66.3,
       59.5 deg; tail cascode margin at least 0.59 V; follows its input within 0.26 mV
     - met
   * - resnoise
     - all six
     - rppd and rhigh noise against 4kTR 1.000
     - met
   * - lvlshift_flip
     - all six
     - flip 47.7, 82.9, 74.4, 54.1, 47.1, 51.1 ns (limit 1000 ns), with the starved
       first inverters of b4657a8
     - met
   * - hvrail
     - all six
     - rail 2.942 to 2.962 V at 3.0 and 3.6 V, within 1.5 mV of 17/6 of V_REF; largest
       device voltage 3.12 V (ff_wcs_cold), with the wide pass device of b4657a8
     - met
   * - startup
     - fs_hot_low, ff_hot_low, ss_cold_high, ff_wcs_cold, ss_bcs_cold
     - error at 300 us 0.055, 0.055, 0.024, 0.029, 0.025 %; largest device voltage
       2.95, 2.95, 3.26, 2.95, 2.94 V (runs of b4657a8, the bench at first-order Gear;
       the earlier second-order runs gave the same figures)
     - met
   * - startup
     - sf_cold_high
     - error 0.024 %, device voltage 3.25 V (runs of b4657a8, the bench at first-order
       Gear). At second order it stopped on "timestep too small" at 97 us, as the rail
       rose
     - met
   * - noise
     - all six
     - 28.3, 39.9, 39.6, 28.6, 26.6, 30.4 uVrms; V_REF, VOUT and the rail in their
       correct state (runs of b4657a8). In the runs before it, the operating point at
       sf_cold_high took 781 s of gmin stepping
     - met
   * - dac
     - all six
     - INL 0.0032, 0.0049, 0.0054, 0.0033, 0.0029, 0.0033 LSB; DC error at most
       0.073 LSB; V_REF and the rail in their correct state
     - met

What the crossings found
------------------------

The start-up trip missed at ff_wcs_cold in the first crossing runs: 26.9 mV over the
highest V_BE against at least 50 mV. The trip falls with the NMOS threshold and the
supply while V_BE is highest at -40 C, and cut runs at ff, fs, ss and sf with each kind
of passive showed that the cause was the trip's spread over process and supply, not the
passives. The sense device xms is now 2 by 6 um, which raises every trip by 40 to 60 mV
and centres it in the cold window, and two rows keep the cases: the trip over V_BE at
ff_hot moved to -40 C and 3.0 V (``startup_trip_over_vbe_fast_cold``, 76.7 mV) and the
trip under V_REF at ss_cold with VDD 3.6 V (``startup_trip_under_vref_slow_high``,
75.6 mV). The planted fault on the same device was remade against the new line.

The other misses were the simulator's, not the circuit's. The benches have since been
changed so that each gives its figure at every crossing and at the three locked
corners (runs of 2026-12-26 with ``signoff sim``, the changed bench alone at each
corner, as the results above say): core_loop uses Sparse with the nodeset, tc sweeps
from 125 C down, and startup runs at first order. What was learned on the way:

- Operating points of the extracted core. With Sparse, the core_loop, tc and refbuf_loop
  points at ff_wcs_cold took 5 to 11 minutes of gmin stepping (earlier runs), because
  Sparse's pivot order made 278 thousand fill-ins there against 3 thousand at
  ss_bcs_cold. KLU solves them in seconds, but at ss_bcs_cold core_loop finds no point
  with KLU. With the nodeset and KLU, core_loop found a second point at ff_wcs_cold
  (V_REF 0.84 V, branch currents 5.0 and 3.9 uA, loop gain 19). A loop gain above 1
  makes it unstable, and its row would fail there. With the nodeset and Sparse every
  core_loop point was found, in at most 177 s. tc found no point at ss_bcs_cold with
  the nodeset when its sweep started at -40 C, and found every one when it started at
  125 C, where the design values lie closest.
- The startup bench at sf_cold_high stopped on "timestep too small" as the rail rose,
  the failure the design notes describe for second-order Gear; first order carries it.
  The startup bench now runs at first order with the 0.1 us largest step: 202 to 502 s
  at the three corners and the six crossings, four or five runs at once.
