Design notes
============

Failures met while the first cut was built, each with its cause and fix. Figures
are from schematic runs at tt unless a corner is named.

Core ratio against the kit's V_BE slope
---------------------------------------

With R2/R1 at the 8.9 that a V_BE slope of -1.6 mV/K gives, V_REF rose with
temperature. The kit's npn13G2 has a band-gap energy of 1.056 eV in its model, so
its V_BE falls more slowly. A temperature sweep of the core alone put the zero-TC
ratio at about 6.9 (R1 of 8 units, R2 of 55 units), and V_REF settles at 1.04 V
rather than 1.2 V. Every setpoint and test figure is taken as a fraction of V_REF,
so nothing downstream depends on its absolute value.

Whole-circuit operating point
-----------------------------

The first control rail was a diode-referenced current source. Under gmin and source
stepping it could not hold the rail up, the level shifters sat half way, and the
whole-circuit operating point failed. The rail generator (hvrail) is now a small
regulator with a voltage-driven PMOS pass device, which can source far more than its
bias while the solver steps.

Floating switch nodes
---------------------

Nodes between two open transmission gates in the tree have no DC path, and the
operating point failed on a singular matrix. Every run carries ``rshunt=1e12``, a
1 TOhm shunt on each node, far below the junction leakage of the switches. It moves
V_REF by microvolts.

Start-up kick in transient
--------------------------

During the supply ramp the core's kick stopped on "timestep too small" at the
default gmin of 1 pS. The ramp fixture sets gmin to 0.1 nS, which carries the
transient through the kick and lowers V_REF by about 0.5 mV at 27 C. The static
benches keep the default, because the larger gmin broke their operating point.

Control rail overshoot
----------------------

On a 100 us ramp the rail followed VDD until the core started, and its pass gate
had then slewed far below VDD. The rail overshot towards 3.3 V at ff_hot before the
loop caught it. A gate-diode PMOS (xcl) now clamps the pass gate to within a
threshold of VDD, so it slews little when the loop takes over.

Correct-state reference in transients
-------------------------------------

The transient benches first took the correct-state V_REF from an operating point of
the whole circuit before the ramp. That point costs 40 to 60 s of source stepping,
and with PWL supplies ngspice solves it at the t = 0 values, which is the
powered-down state. Each transient bench now carries a second core and start-up on
a steady supply. It settles in the transient's own operating point, and its
V_REF (``vref_dc``) is the value every settled V_REF is held against.

At ss_cold that operating point (the powered-down device beside the running copy)
fails in every fallback, with NaN in the device's nodes. We tried three ways round
it. Running the transient with ``uic`` from an all-zero state, with the copy started
from an initial condition near its correct state, passed the startup bench at
ss_cold but stopped on "timestep too small" at 5 ns at tt in the testmode bench,
where the XSPICE devices cut trtol to 1. The same with the copy on a 1 us supply
ramp of its own stopped at 32 us (ss_cold) and 49 us (tt) in an npn13G2 of the
device's core during its start-up kick. The benches keep the operating point, which
converges at tt and ff_hot. After the series resistors went into the test mux, the
testmode bench lost it at tt as well; a nodeset on the copy's V_REF, PB, PC and V_BE
nodes brought it back, but does not help at ss_cold. The transient rows at ss_cold
stand in the pending list.

Operating point at ss
---------------------

At ss (3.0 V and 3.3 V, -40 C and 27 C) Newton from scratch does not find the
whole circuit's operating point; gmin stepping and source stepping fail too. Cut
runs showed that the core with the setpoint chain converges, and so does the core
with the control rail and the level shifters, but not both together: the shifters
driving transmission-gate gates is the part that fails. Nodesets on the bias nodes
and the control nets did not help, nor did itl1=1000, KLU, gmin 1 nS or a different
rshunt. A nodeset of every node from a settled transient converges in a few
iterations, so the point exists and Newton holds it.

The noise and psrr benches take their operating point from a pseudo-transient
(``optran 0 0 0 0.5u 300u 0``): the supplies switch on at t = 0 and the circuit runs
300 us, over ten filter time constants, and the bench prints V_REF, VOUT, B0 and
HOLD to show its state. With Newton tried first (``optran 1 0 0``) the
pseudo-transient starts from Newton's last failed iterate and fails at tt. At ff_hot
the pseudo-transient stalls for over 10 minutes, and a hand run with every fallback
(``optran 1 1 1``) found the point by source stepping on its second attempt after
345 s (42.2 uVrms of noise), so noise and PSRR at ff_hot stand unmet. At ss_cold it gives V_REF 1.0453003 V and VOUT 1.0368921 V,
against 1.0453003 V and 1.0368921 V from Newton with the full nodeset. The tc and
mismatch benches need only V_REF, so they simulate the core with its start-up, the
reference buffer and the string, which load V_REF, PB and PC in DC, and Newton
converges there at every corner.

Start-up stall in the npn13G2
-----------------------------

At ss_cold the kick pulls PB to 0 V from about VDD = 0.9 V, but no current flows
until the cascode bias branch (a pnp V_EB and an NMOS V_GS) conducts at about
1.8 V, 30 us later. Q1 sits at zero current and -40 C all that time, and the core
then snaps on within a microsecond. Whole-circuit transients stopped there on
"timestep too small" whenever the largest step was 1 us or more, and at 0.5 us in
some decks. At ff_hot the same stop came at 34 us in Q8, as the bias branch began to
conduct at 1.2 V. The start-up now pulls PC as well as PB (xmkc), so the kicked
mirror carries current through its cascodes from a lower supply. With it the startup
and setpoint benches pass at ff_hot (0.059 % and 0.074 LSB) and tt is unchanged. At
ss_cold the operating point beside the powered-down device still fails, and a run
with ``uic`` from an all-zero state still stops at 49 us in Q1, so the transient rows
at ss_cold stay unmet.

DAC sweep
---------

The 64-code sweep first re-solved the operating point for each code. At 40 to 60 s
a point that broke the 5 minute limit on one run. The dac bench is now a transient
that counts the code up from 0 at 30 us a step and reads VOUT at the end of each
step. Every code but 0 lags by about the same part of an LSB, which the endpoint fit
takes out but for a bow: the tt figure is 0.029 LSB at 40 us a step and 0.075 LSB at
30 us, so the bench reads INL high by up to 0.05 LSB. The 30 us step keeps the run
near 4 minutes under CI load. A largest step of 2 us stopped on "timestep too small"
in Q1 at a code change, so the bench steps at 1 us. Counting down from a
pseudo-transient operating point at code 63 stopped the same way at ss_cold (850 us)
and tt (550 us).

Tester capacitor on a core node
-------------------------------

In testmode runs at ss_cold (started with ``uic``, a way of running the transient
benches that was later dropped) the discharged 100 pF pulled VBE1 from 0.74 V to
0.06 V through the mux, and the drain of the NMOS pair device over Q1 spiked to 4.2 V
for about 10 ns (the 3.8 V of the first device-voltage figure). The core then
restarted through its kick, and the bench needed 685 s. Each core channel of the mux
now has 75 kOhm of rhigh in series, so the capacitor draws at most 10 uA and the
core keeps running. The same uic run then took 305 s, and the pin read within
0.23 mV of its node. In CI the testmode bench at ss_cold has no operating point (see
above); at tt the pin reads within 0.055 mV of its node.

vddl_detect shoot-through
-------------------------

The sense node crosses the inverter's threshold as slowly as VDDL ramps, and the
first inverter's shoot-through pulled the control rail down during power-up. The
first inverter is starved (0.3 um by 10 um devices), which keeps the shoot-through
under 1 uA.
