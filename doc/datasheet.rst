Segref datasheet
================

Segref is a low-noise bandgap reference with a 6-bit setpoint DAC and a production
test mode, on IHP SG13G2 sg13_hv devices. A PTAT-current core makes V_REF, about
1.04 V. A unit-gain buffer copies V_REF onto a 128-unit rppd string, a
transmission-gate tree picks one of the upper 64 taps, and an output buffer drives
VOUT = (64 + CODE)/128 of V_REF into the regulator's reference pin. A one-pole rppd
and MIM filter (210 kOhm, 40 pF) ahead of the output buffer takes the wideband noise
of the core, the reference buffer, the string and the tree off the output. Under
TEST, a mux routes VBE1, VBE8, V_REF or VOUT to the tester pin, stepped by a small
SystemVerilog sequencer on the tester clock.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Use
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - logic supply of the level-shifter inputs and the sequencer
   * - VSS
     - ground
     -
     - substrate and ground
   * - CODE[5:0]
     - input
     - VDDL
     - setpoint, VOUT = (64 + CODE)/128 of V_REF
   * - EN[3:0]
     - input
     - VDDL
     - one-hot test channel, all low in normal operation
   * - VOUT
     - output
     - 0.52 to 1.03 V
     - setpoint output, 10 to 100 pF
   * - TPIN
     - output
     -
     - tester pin, loaded by the tester's 1 kOhm and 100 pF

The sequencer, ``segref_ctrl``, runs on VDDL and drives CODE and EN.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - tck
     - input
     - tester clock, 10 kHz or slower
   * - rst_n
     - input
     - asynchronous reset, active low
   * - test
     - input
     - test mode; low clears the sequence as rst_n does
   * - code_in[5:0]
     - input
     - setpoint in normal operation
   * - CODE[5:0]
     - output
     - to the CODE pins
   * - EN[3:0]
     - output
     - to the EN pins

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDD
     - 3.0 to 3.6 V
   * - VDDL
     - 1.08 to 1.32 V, in any order with VDD
   * - Junction temperature
     - -40 to 125 C
   * - Load on VOUT
     - 10 to 100 pF
   * - Tester on TPIN
     - 1 kOhm and 100 pF
   * - Tester clock
     - 10 kHz or slower

Modes
-----

In normal operation test is low. The sequencer passes code_in to CODE and holds EN at
0000, so every test channel is open and VOUT follows CODE.

Until VDDL is up, a detector on the control rail holds every level shifter low,
whatever CODE and EN carry: the circuit reads CODE as 0 and EN as 0000, so VOUT sits
at V_REF/2, the lowest setpoint, and every test channel is open. VOUT takes the code
on CODE only once VDDL is up and the detector releases the shifters. A regulator
referenced to VOUT therefore runs at the lowest setpoint while VDDL is absent, so VDDL
should come from a supply that does not depend on VOUT. The late_vddl bench reads
VOUT in this state 190 us after VDDL has gone (its codes row, under Figures); no
bench reads VOUT in a power-up with VDDL never present.

Under TEST the sequencer steps on each rising tck edge through the table below and
wraps from step 11 to step 0. A reset, or test going low, returns it to step 0 and
opens every channel at once. The tester capacitor holds the pin through each blank
step, and each core channel opens only onto a pin already near its node, so no core
node gives more than a small part of its branch current to the pin.

.. list-table::
   :header-rows: 1

   * - Step
     - EN[3:0]
     - Channel on TPIN
     - CODE
   * - 0
     - 0000
     - none
     - 63
   * - 1
     - 1000
     - VOUT
     - 63
   * - 2
     - 0000
     - none
     - 63
   * - 3
     - 0100
     - VREF
     - 63
   * - 4
     - 0000
     - none
     - 42
   * - 5
     - 1000
     - VOUT
     - 42
   * - 6
     - 1000
     - VOUT
     - 21
   * - 7
     - 1000
     - VOUT
     - 0
   * - 8
     - 0000
     - none
     - 0
   * - 9
     - 0010
     - VBE8
     - 0
   * - 10
     - 0000
     - none
     - 0
   * - 11
     - 0001
     - VBE1
     - 0

VBE1 and VBE8 read on TPIN give the PTAT voltage by difference (V_T ln 8, about
55 mV at 27 C).

Figures
-------

Every figure below comes from one run of ``signoff run`` on each configuration, named
in the tables. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C,
worst-case resistors, capacitors and bipolars) and ff_hot (ff, 3.6 V, 125 C,
best-case). The bandgap core is drawn, and every bench of the whole circuit
simulates its extraction (capacitance only). The other blocks are schematics with
estimated wire loads. A row that holds fewer corners says why in its configuration.

.. include:: datasheet_figures.rst

Stretch rows
~~~~~~~~~~~~

Both stretch rows of the specification are met in the run named in the tables: output
noise of 21.69, 18.85 and 25.36 uVrms at tt, ss_cold and ff_hot against 60 uVrms, and
a sigma of V_REF of 4.117 mV at tt against 5 mV. Four of the project's own rows are
missed at one corner each and marked pending in the tables: the device voltage while
the core is off after a 10 us supply ramp, the control rail and the device voltage
after a supply dip, and the lowest control rail as VDDL arrives late. The last was
met when the specification was signed off and is missed since the step to lower
noise. All four stand in ``signoff/pending`` with their reasons.

The runs at six crossings of the specification's ranges (``make crossings``, outside
CI) were made on the circuit as first signed off, before the step to lower noise, and
were not repeated for it.

Noise
-----

The output noise is integrated from 10 Hz to 100 kHz at code 63 by ``.noise`` in the
noise bench, which also integrates each device's share and writes every source's
spectrum, from which the bench prints each block's density at 10 Hz and 10 kHz. The
core's flicker noise is lowered where it is made: its NMOS pair is four times wider
at L = 10 um, and its mirror and output leg are four 10 um units in series. About half
of what the core still gives is white (channel noise, R1, the npn shot noise), which
the rppd filter of 210 kOhm and 40 pF cuts above about 16 kHz. The filter's own kT/C
noise and the output buffer, whose input pair and stacked load mirror set its white
noise, follow. Extracted core devices are named after the schematic device with the
same nets, their fingers summed, and a block is named by its instance in the top level
(xcore, xfilter, xoutbuf).

.. image:: plots/noise_density.png

.. include:: datasheet_noise.rst

Model
-----

The Verilog-A model ``model/segref.va`` covers the core, the string and the test
mux. It is compiled by OpenVAF and is continuous-time only. Each diode group g (Q1 of
N_1 = 32 units, Q8 of N_8 = 256, the output leg's N_O = 16) follows

    V_BE,g(I, T) = n_g(T) [V_T ln(I / (N_g I_S,g)) - XTI_g V_T ln(T/T0) + EG_g (1 - T/T0)]

with n_g(T) = n_g (1 + TN_g (T - T0)) and T0 = 27 C. One rppd unit is
R_unit(T) = R0 (1 + TC1 (T - T0) + TC2 (T - T0)^2), and R1 and R2 are 8 and 55 units.
The branch current I solves V_BE,1(I) - V_BE,8(I) = I R1, and

    V_REF = V_BE,O(I) + (R2/R1) (V_BE,1 - V_BE,8)

    VOUT = (64 + CODE)/128 V_REF

Each test channel joins TPIN to its node through its own resistance, a quadratic in
temperature. The model has no supply term: over 3.0 to 3.6 V the transistor core's
V_REF moves by less than 0.04 mV.

The model bench runs the blocks at each corner, fits the parameters, and compares the
model's V_REF with the extracted core's from -40 to 125 C in 5 C steps, which the row
``model`` holds within 2 mV. The unit counts and R2/R1 are the design's numbers, so a
slip in the circuit moves the transistors and not the model. With the fault
``r2_short_unit`` (R2 drawn one unit short) the row reads about 9 mV.

.. include:: datasheet_model.rst

Longer records run on the model outside CI, by ``make model-records``: the model bench
at each corner, then V_REF of its fitted model against the extracted core in 1 C steps
from -40 to 125 C at the corner's supply, and from 3.0 to 3.6 V at the corner's
temperature. The run of 2026-12-26 on commit f721787 gave the results below, with no
failure.

.. list-table:: Records on the model
   :header-rows: 1

   * - Corner
     - Largest error, 1 C steps
     - Box TC, model and core
     - Core V_REF over 3.0 to 3.6 V
     - Largest error over supply
   * - tt
     - 0.129 mV at 125 C
     - 9.39 and 8.97 ppm/C
     - 0.034 mV
     - 0.074 mV
   * - ss_cold
     - 0.093 mV at 125 C
     - 16.79 and 16.73 ppm/C
     - 0.038 mV
     - 0.024 mV
   * - ff_hot
     - 0.193 mV at 125 C
     - 17.39 and 16.71 ppm/C
     - 0.036 mV
     - 0.193 mV

.. image:: plots/vref_temperature.png

Curves
------

Each plot is drawn by ``gen/datasheet.tcl`` from the run named in its title.

Supply rejection at VOUT, from the psrr bench (whole circuit, code 63):

.. image:: plots/psrr.png

INL of the 64 codes against the endpoint line, from the dac bench's DC sweep. At
typical the figure is mostly the solver's tolerance: reltol of 1e-4 limits it to about
0.003 LSB, and a run at 1e-7 reads 0.0002 LSB. Under 30 mismatch samples the INL and
VOUT against the device's own V_REF are as below.

.. include:: datasheet_mismatch.rst


.. image:: plots/inl.png

Start-up on a 100 us supply ramp at code 63, from the startup bench. VOUT settles
within the 300 us of its row at each corner:

.. image:: plots/startup.png

Drawn core
----------

The core is laid out by ``layout/bgr_core.tcl`` in Magic from the kit's device
generators (87,088 um2 in the drawn core's configuration). The plot is made by
``make layout-png`` from that script. The npn array is common-centroid with a ring of
dummies, and R1 and R2 are interleaved units of one rppd segment. The NMOS pair lies
in four rows of 40 um fingers, each row the reverse of the one facing it across the
centre, and each mirror chain is four series fingers, one from each unit, placed so
that every unit is point-symmetric about the centre, with dummies at the row ends.

.. image:: ../layout/bgr_core.png
