Design notes
============

Failures met while the circuit was built, each with its cause and fix. Figures are
from runs at tt unless a corner is named. Runs before the drawn core are on its
schematic; later ones simulate its extraction. A section that a later change
superseded says so in its last paragraph.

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
default gmin of 1 pS. The ramp fixture set gmin to 0.1 nS, which carried the
transient through the kick and lowered V_REF by about 0.5 mV at 27 C.

Superseded: the kick pulled PB to 0 V through a bare switch, and the core snapped
on from zero current within a microsecond. Each kick (xmk into PB, xmkc into PC) is
now a 1 um by 1 um switch in series with 1.2 MOhm and 1.8 MOhm of rhigh, so it
draws a bounded current however far KX swings (1 to 4 uA at most by the resistors;
0.4 to 0.9 uA at its peak in power-up runs of the previous session), and the mirror
copies that into every branch. The core then rises smoothly, with no overshoot, at every corner, and the
ramp fixture carries the default gmin. The trip sits at 0.800 V at tt, 137 mV over
V_BE, held by the row startup_trip_over_vbe.

Control rail overshoot
----------------------

On a 100 us ramp the rail followed VDD until the core started, and its pass gate
had then slewed far below VDD. The rail overshot towards 3.3 V at ff_hot before the
loop caught it. A gate-diode PMOS (xcl) now clamps the pass gate to within a
threshold of VDD, so it slews little when the loop takes over.

Superseded: the rail no longer follows VDD before the core runs. A core-off lockout
holds the pass gate at VDD until the core carries current (see "Power-up of the
control rail" below).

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

Superseded: with the bounded kick and the control-rail lockout, the t = 0 point
comes from gmin stepping at every corner (``optran 0 1 0 0.1u 300u 100u`` as the
fallback), and the copy needs no nodeset.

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

Superseded: see "Operating point of the DC benches" below.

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

Superseded: the bounded kick and the 0.1 us largest step carry every transient
bench through the start-up at ss_cold (see below).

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

Superseded: the dac bench is the 64-code DC sweep that the specification names,
from the operating point of the DC fixture (see "Operating point of the DC
benches"); it runs in about 15 s and has no settling error.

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

Superseded: the test sequence now brings the pin near each core node before its
channel opens (see "Test sequence from VOUT" below).

vddl_detect shoot-through
-------------------------

The sense node crosses the inverter's threshold as slowly as VDDL ramps, and the
first inverter's shoot-through pulled the control rail down during power-up. The
first inverter is starved (0.3 um by 10 um devices), which keeps the shoot-through
under 1 uA.

Power-up of the control rail
----------------------------

Whole-circuit transients stopped on "timestep too small" near VDD = 1.2 V at tt.
While the core was off, the pass device sat as a diode through 40 MOhm, and the
rail followed VDD a threshold down, at 0.4 to 0.6 V. All ten level-shifter latches
and the detector then resolved together on a rail of a few hundred millivolts while
the core started beside them. Three changes fixed it:

- A core-off lockout (xcp, xrl, xoff): until the core carries current, xoff holds
  the pass gate at VDD, so the rail stays at 0 V. Once the core runs, a 1 uA copy of
  its branch pulls LK up over 20 MOhm and xoff lets go. The rail then rises at the
  error amplifier's slew, about 0.05 V/us, with HOLD already set by VDDL.
- The tree's PMOS wells are back on VDD. With them on the rail, the string fed the
  rail through the forward-biased drain junctions and held it at 0.47 V with the
  lockout on.
- The rail's reference filter is 10 MOhm and 2 pF (tau 20 us) with nothing across
  it. A 40 MOhm and 20 pF filter with a bypass timed from the rail put 20 pF on
  V_REF during the start-up and held V_REF near zero until VDD reached 1.9 V, and
  the timer itself could deadlock the start-up.

The startup bench then runs at tt, ss_cold and ff_hot (0.033 %, 0.043 %, 0.058 %).

Largest time step in whole-circuit transients
---------------------------------------------

With the rail fixed, the startup bench still stopped at ff_hot (62 us) and ss_cold
(142 us) with a largest step of 0.5 us, each time with "trouble with" a Q1 unit,
while the rail rose. A run of the same deck sampled at 0.1 us shows every node
moving smoothly there (the rail at 0.13 V/us, nothing else faster), and the core
settled. The same stop came with HBT self-heating off, with trapezoidal
integration, and with reltol at its default, so it is not a thermal runaway or a
tolerance setting: Newton fails from a smooth trajectory when the step is long.
Every whole-circuit transient now runs with a largest step of 0.1 us, which the
startup, idle, setpoint and testmode benches pass at every corner. This adds
accuracy and hides nothing, but it costs run time: the startup bench takes about
3 minutes. The late-VDDL bench needs 50 ns (see below).

Later: with the rail's reservoir at 65 pF (see "Late VDDL and the control rail"),
the startup bench stopped again at ss_cold with second-order Gear, at 154 us as
the rail rose, and with first-order Gear it ran on at ss_cold for over 15 minutes
without finishing, where it had taken about 3 minutes before; the crossings saw the
same stop at sf_cold_high with 21.6 pF, where first order carried it. The reservoir is
back at 21.6 pF, and the startup, idle, setpoint and testmode benches keep
second-order Gear with the 0.1 us largest step, with which they ran at tt, ss_cold and
ff_hot.

Operating point of the DC benches
---------------------------------

After the rail change, ngspice's pseudo-transient (``optran 0 0 0 0.1u 300u
100u``, and at 0.5u) no longer found the noise bench's point at any corner: it
reported NaN in the npn13G2 temperature limiting and stalled. Plain Newton, gmin
stepping and source stepping fail too. A nodeset of every node from the end of a
300 us power-up transient did not converge either, in 2000 Newton iterations at tt,
without the reference copy, or with rshunt at 1 GOhm. Newton does converge once
the ten level-shifter latches and vddl_detect are out of the circuit: the noise,
psrr and dac benches now use a fixture in which each shifter is an ideal driver
that puts OUT at the rail and OUTB at VSS (or the other way round) from its input,
as the shifter's output stage does (``benches/include/segref_fixed_logic.spice``,
typed out by ``gen/fixed_logic.tcl``). Everything else is the whole circuit,
control rail included, so the rail's supply rejection and noise still reach the
tree's gates. The shifters and the detector are judged by the transient benches,
which keep them. Each DC bench prints V_REF, VOUT and the rail, and rows hold all
three. Noise at tt is 33.0 uVrms in 28 s, psrr 79.9 dB, and the 64-code DC sweep
takes 13 s (INL 0.0034 LSB), in ``signoff sim`` runs at tt. At ss_cold Newton and gmin
stepping took over 5 minutes even so; a nodeset of design values (V_REF, VRB, VSEL,
VFILT, VOUT, the rail and its filter node, and the reference copy's V_REF) brings the
point in about a minute at ss_cold (63 s for the noise bench in a ``signoff sim`` run,
75 s in CI; 27.2 uVrms of noise).

The statement above that nodesets from the end of a 300 us power-up did not converge
no longer holds for the signed-off circuit: the review of that circuit found the noise
and psrr points at every corner with such nodesets, with the same figures as the
fixture to five digits. For this step the benches were moved to ``top/segref.spice`` as
it is, by a simpler route to the same state. ``optran 0 1 0 0.5u 300u 100u`` skips Newton, tries gmin stepping and
last a pseudo-transient that ramps every source over 100 us, so the latches and the
detector resolve as they do when the chip powers up. On the circuit with the rppd
filter and the larger output buffer (before the core's noise change), ``signoff sim``
runs gave 31.047 uVrms at tt (56 s) and 36.326 uVrms at ff_hot (75 s) on the real top
level, equal to the fixture's figures to five digits, and 27.191 uVrms at ss_cold
(74 s) against the fixture's 27.191. The psrr bench gave 79.84, 78.36 and 78.53 dB
(41 to 84 s).

Before the second start-up kick, on the wider core, gmin stepping from the design
values failed at ff_hot and the pseudo-transient that followed stopped on "timestep
too small". With ngspice's usual order (``optran 1 1 1``, Newton first) gmin stepping
then passed there. On the circuit with the second kick, ``optran 0 1 0`` found the
point by dynamic gmin stepping at every corner (21.69, 18.85 and 25.36 uVrms), but
once the shifters' enable-node capacitors were in, gmin stepping failed at ff_hot in
both forms: the usual order fell into source stepping, and ``optran 0 1 0`` into the
pseudo-transient, which ran 13 minutes under CI load without an end. Which fallback
passes moves with small changes of the circuit, so the noise and psrr benches are back
on the fixture with ideal logic drivers, where Newton converges. On the final circuit
the fixture gives 25.363 uVrms at ff_hot in 98 s, the figure of the real top level to
five digits. The real top level for these two benches stands in the pending list.

The NaN that Newton's first pass reports comes from the extracted core. Its npn13G2
units carry no selft parameter (see "Model of the core"), so the kit's VBIC card runs
with self-heating there, and ngspice's VBIC reports NaN in its temperature limiting
at the first iterate. The schematic core alone, with selft=0 on every unit, shows no
such message (a ``--schematic`` operating point of the core at tt), though Newton
still needs gmin stepping from design-value nodesets.

The dac bench keeps the fixture with ideal logic drivers for its 64-code DC sweep.
Three attempts on the real top level at tt missed the 5-minute run budget:

- The same DC sweep after the pseudo-transient power-up at code 0. The sweep's first
  point fell through dynamic and true gmin stepping into ngspice's transient fallback,
  and after 7.4 minutes no point of the sweep was written; the run was stopped.
- One pseudo-transient power-up a code (codes 0, 21, 42 and 63): 95.5 s for four
  codes, about 21 s a code, so about 22 minutes for the 64 codes. VOUT agreed with the
  fixture's sweep within 29 uV (0.0036 LSB) at every code, and exactly at code 0.
  That is the solver's tolerance: reltol of 1e-4 is 69 uV at code 21.
- One transient that steps the 64 codes every 50 us after a 300 us power-up (3.5 ms).
  It had not finished after 21 minutes and was stopped.

With no latch in the fixture, a code change moves only ideal drivers, and the second
attempt's figures show the fixture changes no figure beyond that tolerance. The noise
and psrr benches agreed with the fixture to five digits wherever they ran on the real
top level.

Level-shifter charge injection
------------------------------

In the testmode bench the device-voltage row missed at 3.52 V across xap's gate in
an EN shifter. An input edge (1 ns from the sequencer's bridge) turns an input leg
off in a fraction of a nanosecond, and its channel charge lands on the latch node it
leaves: y fell to 0.57 V below ground, clamped by its drain junction, while xap's
source sat on the 2.95 V rail. Shortening the cross-coupled PMOS from 10 um to 2 um
(the 10 um current limit stays) brought it to 3.42 V. A 50 fF MIM capacitor on each
latch node takes the charge with a dip under 0.1 V: the testmode bench now reads
3.04 V at tt and 3.03 V at ss_cold, and the flip takes 66 ns at tt and 60 ns at
ss_cold with VDD 3.6 V (limit 1000 ns). vddl_detect's copy of the pull-up was
shortened to match (24 um in series, twice the shifter's 12 um).

V_REF kick at code changes
--------------------------

In the test sequence V_REF sagged by 82 to 84 mV, not at a channel step but at
code changes: every tree gate moves at once, and the charge reaches V_REF through
the reference buffer's input pair. V_REF is the core's output leg, about 33 kOhm
to ground. Ten picofarads of MIM at the buffer's input (xcin0, xcin1) hold it: the
largest sag over the sequence is now 8.7 mV at tt and 7.5 mV at ss_cold (row
testmode_vref_sag, at most 25 mV). The core starts with the capacitor in place,
since the kick does not depend on V_REF's slope.

Test sequence from VOUT
-----------------------

The tester capacitor starts discharged, and at the VBE1 step it pulled about 9 uA
out of Q1's node, over a third of the branch current, where the core's loop has no
solution; V_REF fell to 0.90 V at tt. The step table now brings the pin near each
core node before its channel opens, from VOUT: VREF after VOUT at code 63, VBE8
after VOUT at code 0, VBE1 after VBE8, with a blank step between channels so EN
never moves from one channel to the next. The smallest branch current over the
sequence is now 95.7 % of its resting value at tt and 95.0 % at ss_cold (row
testmode_branch_current, at least 80 %), and the kick does not fire (under 0.1 nA).
The branch current is read as the voltage across R1, because the drawn core's
devices are renumbered by extraction.

Late VDDL and the control rail
------------------------------

The late-VDDL bench (VDD first, VDDL 200 to 300 us, a code change, VDDL down with six
code edges between 0.80 and 0.50 V, and up again) stopped on "timestep too small" as
HOLD released, at tt (254 us) and ss_cold (270 us), and at ff_hot at 725 us, with a
largest step of 0.1 us and of 50 ns, and with KLU. First-order Gear
(``option maxord=1`` in the deck) carries it through every release and code edge at
50 ns, so the bench runs so; it took 611 to 996 s in the CI run.

Its first runs read the lowest rail from 150 us, while at ss_cold the rail was still
rising there (0.95 V at 150 us, 2.79 V at 198 us), since the rail waits for the core.
The rows now read it from 200 us, as VDDL begins to arrive. The real dips come at code
edges while VDDL falls: every line of a code moves at once and its charge comes from
the rail's reservoir before the pass device follows. With 21.6 pF the rail fell to
2.683 V at tt (edge at VDDL 0.68 V) and 2.554 V at ff_hot, under the 2.7 V row; with
43 pF to 2.783 V (tt), 2.803 V (ss_cold) and 2.687 V (ff_hot, at the edge with VDDL at
0.50 V, where HOLD releases at that corner and the latches flip slowly). Twelve
squares (65 pF) would hold the rail over 2.7 V by the same scaling, but with 65 pF
the startup bench no longer ran at ss_cold (see "Largest time step in whole-circuit
transients"); the other transient benches were not run at ss_cold with 43 pF. The
reservoir stays at 21.6 pF.

Two more attempts changed what draws the charge. With the shifters' output stages
three and four times weaker (longer devices), the rail fell to 2.690 and 2.694 V at tt,
and neither ff_hot run finished within signoff's 30 minutes. A cut-down deck (one
shifter on an ideal rail, its line loaded as in the tree) measured a flip's charge
from the rail: 2.8 pC at tt. With the first output inverter starved (0.3 by 2 um
devices) a flip took 2.0 pC and the peak current fell from 59 to 40 uA, while the
delay stayed near 80 ns. A pass device four times
wider (80 um, with its sense copy) alone held the rail only to 2.712 V at tt and
2.614 V at ff_hot. Together, the starved inverter and the wide pass device hold it at
2.834 V at tt and 2.798 V at ff_hot in ``signoff sim`` of the late_vddl bench, and
``late_vddl_rail_low`` is met (2.834, 2.804 and 2.798 V at tt, ss_cold and ff_hot in
the CI run of b4657a8). The starved inverter was not tried alone. With the wide pass
device the hvrail bench at ff_hot takes about 430 s, against 12 to 20 s at the other
corners and supplies.

In every run the codes read right after each change (at most 0.063 LSB), HOLD
released and re-asserted within 6 mV of each other (0.647 and 0.644 V at tt), and the
largest device voltage was 3.27 V at tt and 3.29 V at ss_cold, on an EN shifter's
input NMOS as HOLD cuts its leg.

Start-up trip at fast, cold corners
-----------------------------------

The crossings found the trip 26.9 mV over the highest V_BE at ff_wcs_cold, against at
least 50 mV (``doc/crossings.rst``). The sense device xms is now 2 by 6 um instead of
2 by 4 um, which raises every trip by 40 to 60 mV. The trip over V_BE is now 69.6 mV at
ff_wcs_cold and 76.7 mV at ff_hot moved to -40 C and 3.0 V, and the trip under V_REF
75.6 mV at ss_cold with VDD 3.6 V, where the pull-up is strongest. Both cases are rows.

Solvers and starting points of the block benches
------------------------------------------------

With the extracted core, Sparse's pivot order at ff_wcs_cold made 278 thousand fill-ins
and the core_loop, tc and refbuf_loop points took 5 to 11 minutes of gmin stepping; KLU
solves them in seconds. But with Sparse and no nodeset the core_loop point at ss_cold
(with the 6 um sense device) was not found, and with KLU neither the core_loop point
nor the tc point at ss_bcs_cold.
A nodeset of V_REF, VBE1 and PB at design values helped tc at ff_wcs_cold and core_loop
at ss_bcs_cold, made core_loop at ff_hot slow, and lost tc at ss_bcs_cold. The
committed benches take what passes at tt, ss_cold and ff_hot: KLU for core_loop, Sparse
with the nodeset for tc, mismatch, refbuf_loop and outbuf_loop. The crossings record
the two cases where another variant had to give the figure.

Drawn core
----------

``layout/bgr_core.tcl`` draws the core in Magic from the kit's device generators and
the npn13G2 cells of sg13g2_pr.gds. Failures met on the way:

- Gate contacts on one end only; the MOS rows now contact every gate at both ends.
- NW.b (n-well spacing) between neighbouring wells; wells of devices on one supply are
  merged into one.
- Procedures of the script named like Magic commands, which replaced those commands;
  they were renamed.
- A collision of two routing tracks, moved apart.
- The EXTBlock layer, which Magic does not write for rppd, must cover each resistor's
  poly with the gaps inside the array closed; ``layout/extblock.py`` adds it over the
  merged poly, grown as the kit's cell grows it.

The drawn core passes DRC with the kit's deck and LVS against its schematic
(185 by 280 um). In the last CI run its extraction gave a box TC of 8.97 ppm/C at tt,
16.73 at ss_cold and 16.71 at ff_hot (an earlier run on the core's schematic gave
9.11, 16.58 and 16.84). With the 6 um sense device the core's own tc bench needs gmin
stepping at each temperature point at tt (686 s for that configuration in CI); a
nodeset of V_REF, VBE1 and PB at design values brings it to 15 s at each corner with
the same figures. The bench now carries that nodeset (8.97, 16.73 and 16.71 ppm/C at
tt, ss_cold and ff_hot in ``signoff run signoff/segref_core.toml`` of this session,
31 s for the whole configuration).

Mismatch over 100 samples
-------------------------

``signoff sim signoff/segref.toml mismatch --corner tt --samples 100 -j 1`` (the
extracted core with its start-up, the reference buffer and the string, fixed seeds)
gave a V_REF mean of 1042.60 mV and a sigma of 4.33 mV, from 1032.7 to 1054.7 mV.
The locked rows take 30 samples (4.47 mV in the CI run behind the README).

Flow of the sequencer
---------------------

The kit's stock flow took ``segref_ctrl`` through to routing only after three changes:

- The stock power grid stops with PDN-0185 when the core is under about 54 um on a
  side, because of its TopMetal straps. The die is fixed at 88.32 by 93.24 um around a
  53.76 by 56.70 um core, with the core's corner on the routing grid. The 72 cells fill
  31 % of it.
- The platform's fill list has decap cells, whose Metal1 reaches into the row where
  routed wires run, and the fill goes in after detailed routing. The flow fills with
  sg13g2_fill_1 and sg13g2_fill_2 alone.
- Yosys keeps a Liberty cache under TMPDIR, and KLayout and the report step write under
  HOME. ``flow/run.tcl`` points TMPDIR, XDG_RUNTIME_DIR and HOME into its run folder,
  so a run leaves nothing outside it.

The flow's final metrics give only the worst slack over both corners. A separate
OpenSTA run on the routed design with both corners' Liberty gave setup slacks of 59.17
(slow) and 59.67 ns (fast), and hold slacks of 0.33 (slow) and 0.14 ns (fast), on the
100 ns clock.

Sequencer testbenches
---------------------

The first draft of the self-checking bench left up to four drop cases unreached (for
example an rst_n drop at step 9 with no tck edge while low). It now runs 10,000 events
and releases half of the drops before the next rising tck edge, and counts any drop
case, step or code_in bit that was never reached as a failure.

The reset test judges the outputs only. A flop left out of the reset can still give
known but wrong outputs, because Icarus takes an unknown case selector to the default
branch, so the self-checking bench is what catches it (42,586 failures with step left
out of the reset, tried on a copy of the RTL).

Model of the core
-----------------

The model's parameters come from blocks of the transistors at each corner: each diode
group swept over current and temperature, one rppd unit and each test channel over
temperature. The first form tried met the model row at every corner, with the largest
errors at 125 C (0.13 mV at tt, 0.09 at ss_cold, 0.19 at ff_hot in
``signoff sim signoff/segref.toml model`` of this session). What had to be learned on
the way:

- The emission coefficient must follow temperature. The kit's npn card moves it with
  temperature, and a constant n leaves about 1.5 % of the PTAT voltage at 125 C,
  roughly 5 mV on V_REF. The fit takes n(T) = N (1 + TN (T - T0)).
- The fit's residual on Q8 reaches 95 uV at 5 uA and 125 C (20 nA a unit), where the
  recombination base current grows and the ideal-diode form misses it. At the core's
  current it is about 10 uV, and it sets most of the error at 125 C.
- The extracted npn units carry no selft parameter, so the kit's self-heating is on in
  the extraction, while the schematic turns it off. The diode blocks write their units
  as the extraction does.
- OpenVAF reserves the word units, and ngspice took the code and EN parameters on the
  instance line only once they were marked as instance parameters.

The model bench's transistor core starts from the same nodeset as the tc bench. Its
PTAT voltage at 27 C is held between 50 and 60 mV by the row ``model_core_state``
(55.05 mV at every corner), so a run that found the core off its PTAT point, such as
the unstable point that core_loop once found at ff with worst-case passives, fails
that row rather than passing unnoticed.

Benches at the crossings
------------------------

Three runs at the crossings of the specification's ranges gave no figure with the
benches as they stood (see the crossings record). Each bench was changed so that it
gives its figure there and at the three locked corners:

- core_loop found no operating point at ss with best-case passives with KLU. With a
  nodeset of V_REF, VBE1 and PB and KLU, Newton found a second point at ff with
  worst-case passives, at V_REF 0.84 V with a loop gain of 19. A loop gain above 1
  makes that point unstable, so the core leaves it, and the loop-gain row would fail
  on it. The bench now uses Sparse with the nodeset, which found the running point
  everywhere, in at most 177 s.
- tc found no point at ss with best-case passives when its sweep began at -40 C. It
  now sweeps from 125 C down, where the nodeset lies closest, and takes 8 to 31 s a
  corner. The drawn core's tc bench does the same.
- startup stopped on "timestep too small" with slow NMOS and fast PMOS at -40 C and
  3.6 V, as the rail rose. It now runs at first-order Gear, as late_vddl does, with
  the same figures at the three corners.

Core for lower flicker noise
----------------------------

The NMOS pair is four times wider at L = 10 um, and the mirror and the output leg are
each four 10 um units in series at the old width, since the hv models stop at 10 um.
The output noise at tt fell from 32.99 to 25.05 uVrms with this change alone (noise
bench on the extracted core, before the filter and output-buffer changes). What had
to be mended on the way:

- With the old 10 um PC diode the series stack got only 0.29 V and its bottom unit sat
  in triode (V_DS 0.12 V against a V_DSsat of 0.23 V). The PC diode is now 4.5 um
  wide. The stack gets 0.49, 0.37 and 0.70 V at tt, ss_cold and ff_hot, with 0.09,
  0.06 and 0.14 V of margin on its bottom unit.
- The wider pair lowered NG by 0.09 to 0.12 V, which took V_DS from the NMOS
  cascodes. The cascode-bias devices xmnb1 and xmnb2 went from 4 to 7 um, which
  lowers NC by 0.13 V. The pair keeps 0.21 to 0.27 V of margin. The cascode xmnca sits
  0.015 V into triode at ff_hot, as it did by 0.04 V before.
- The stack's lower units carry body effect, their threshold rising from 0.69 to
  0.77 V down the stack, so the stack gives 0.927 of the current of an ideal 40 um
  device at every corner. The copies of PB in the buffers and the rail are single
  10 um devices at 0.253 of their old widths, and track the core branch within 0.1 %.
- The core_loop bench stalled for over 15 minutes in gmin stepping at -40 C on the
  extraction, because the opened copy still sat at the running point when the trip
  sweep began. Its sources now return to 2.4 V and 1.0 V before the sweep, and each
  run takes 22 to 85 s.
- A headroom sweep (the supply at which V_REF first moves by 0.1 %) gave 1.16, 0.825
  and 1.47 V at tt, ss_cold and ff_hot on a private deck of the extracted core, against
  0.915 V at ss_cold for the old core. It binds on the cascode-bias branch. As a bench
  it took 695 s at ss_cold with Sparse and stopped with KLU, so it is not a row.
- The first placement came to 98,600 um2. Shared spine columns and Metal4 buses over
  the rows' dummies brought it to 86,450 um2, and the NG port's spine bus and label to
  87,088 um2.

Start-up through a fast ramp
----------------------------

On a 10 us supply ramp nothing draws current from the sense node KX while the core is
off, so KX sat at VDD: 3.61 V drain-source on xms at ff_hot, and 3.46 V gate-source on
the VREF-gated pull-up with VREF still at 0 V. The pull-up stack's gates now come from
a quarter of VDD through an rhigh divider, and xms sits behind a cascode whose gate is
on PB. Every start-up device stays under 2.9 V on the fast ramp, and the trip rows
moved by under 3 mV.

A first attempt used an rhigh pull-up. At ff_hot its current of VDD/R does not fall
as VREF rises, xms could barely sink it, and KX sat at 0.62 V with the core running.
The kick switches then leaked 280 nA and V_REF rose by 10.7 mV. The reference copy
moved by the same amount, so the state rows did not see it. A saturated PMOS pull-up
replaced it, whose current falls when hot, which suits the trip window.

With second-order Gear the setpoint bench, now on the 10 us ramp, stopped at 14.3 us
at ff_hot on "timestep too small" in a core npn as KX fell at the trip. A first-order
run over the same stretch shows a smooth trajectory, so the bench runs first order,
as the startup bench already did.

Start-up of the wider pair
--------------------------

On a deck of the core and start-up with their block loads, the wider pair moved the
core's turn-on at ss_cold (the R1 branch current passing half its final value) from
89.0 to 126.4 us. A second bounded kick now charges the pair's gate node NG from VDD
through a follower gated by KX and 270 kOhm of rhigh. With 1.1, 0.54 and 0.27 MOhm it
gave 104.8, 99.9 and 95.9 us on the schematic, and a wider follower did not help. The
follower's source sits well above the substrate, so its threshold holds NG about 1.1 V
under KX at ss_cold. The startup bench on the extracted core reads 98.5 us at ss_cold
against the row's 99 us (89.1 us before the pair grew, plus 10 us), which leaves half
a microsecond. A PMOS-sourced kick would reach further but needs an inverted KX with
its own protection, and is not built.

Before the second kick, the startup bench at ss_cold on the extraction of the wider
core did not finish: it hit signoff's 30-minute limit, and a copy run by hand was still
in its operating-point search at 43 minutes. The same deck with the core's extracted
capacitors removed ran in 332 s. With the second kick the bench runs in about 400 s.

Control rail through a supply dip
---------------------------------

In a dip of VDD to 2.0 V for 20 us the rail's error amplifier pulls the pass gate to
about 0.2 V. When VDD returns, its 1 uA slews the gate at about 0.17 V/us, so the
rail followed VDD up to 3.60 V at ff_hot (3.30 V at tt), across xobp of every level
shifter. The idle bench now dips VDD after it takes the supply current (1 us edges)
and holds the rail, every device voltage and VOUT 300 us after the dip by rows.

Four attempts failed before the one that met those rows:

- A current comparator on the amplifier's mirror node had only 0.25 uA of drive, and
  the 2.5 V gate swing through the 9.6 pF Miller capacitor lifted the rail to 3.73 V.
- A stronger gate clamp took amplifier current in regulation (the rail 32 mV low at
  ff_hot, 14 dB less loop gain at ss_cold) and alone did not stop the rail following
  VDD.
- A comparator that shorted the gate to the rail gave a second stable state at
  ff_hot, with the pass device as a diode and the rail at 3.157 or 3.036 V, which the
  operating point found.
- A comparator that switched the gate to VDD held the peak to about 3.07 V, but cut
  the pass device off, and the sink then pulled the rail to 2.38 V at ss_cold,
  cycling twice on a 10 us edge.

The design that met the rows lifts the pass gate through xpr, a copy of the pass
device at the same gate, when a comparator of fb against FILT trips 60 to 90 mV over
the rail's level, so the lift fades as the pass current falls. The Miller capacitor
went from 9.6 to 2.4 pF and 0.5 pF ties the divider's tap to the rail. On the idle
bench the rail peaked at 2.975, 2.971 and 3.041 V at tt, ss_cold and ff_hot, with
VOUT within 0.075 LSB 300 us after the dip. The rail's loop crossed over at 124 to
221 kHz with 70 to 87 degrees of margin.

That design was taken out again. In the whole circuit's noise bench the operating
point then fell through gmin stepping into the transient fallback, which ended in a
wrong state at every corner (0.41, 0.026 and 6.7 uVrms of output noise), and the dac
bench's DC sweep at tt took 376 to 460 s in place of 42 s. The comparator adds a
second decision to the rail, which the solver's DC methods cannot pass. The rail is
back to the signed-off design, and the dip rows on the rail and the device voltages
stand in the pending list. The rows on VOUT and V_REF after the dip are met with it.

Level-shifter enable nodes
--------------------------

At ss_cold the late-VDDL bench put 3.2957 V across xn1 of every shifter whose input
was low, at 661.21 us, as HOLD asserts with VDDL falling through 0.749 V. holdb falls
in 0.54 ns, s1 floats between the off input device and the enable device turning off,
and the enable device's channel charge pushed s1 to -0.340 V while x sat at 2.9545 V.
50 fF on s1 and s2 takes that charge: on a single-shifter deck s1 dips to -0.059 V
in place of -0.331 V, and the bench now peaks at 3.097 V at ss_cold, on xap.

The capacitors were taken out again when the late-VDDL bench read 2.670 V on the rail
at ss_cold, under the row's 2.7 V (2.81 V with the comparator rail they were first
tried with). That was not their doing: without them the bench reads the same 2.670 V
at 200 us, where VDDL starts to rise, and 3.2954 V on xn1 (``signoff sim`` of fb26e1c
at ss_cold, extracted core). The rail is still coming up at that time, rather than
dipping at a code edge. The signed-off circuit read 2.804 V there, and the wider core
turns on about 10 us later at ss_cold. The cause was not traced further, and the row
stands in the pending list as a regression of this step.
