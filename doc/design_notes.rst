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

DAC sweep
---------

The 64-code sweep first re-solved the operating point for each code. At 40 to 60 s
a point that broke the 5 minute limit on one run. The dac bench is now a transient
that counts the code up at 50 us a step and reads VOUT at the end of each step.
The filter lags by the same fraction of an LSB at every code, which the endpoint
fit removes.

vddl_detect shoot-through
-------------------------

The sense node crosses the inverter's threshold as slowly as VDDL ramps, and the
first inverter's shoot-through pulled the control rail down during power-up. The
first inverter is starved (0.3 um by 10 um devices), which keeps the shoot-through
under 1 uA.
