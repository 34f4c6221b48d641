Sizing
======

``skew size`` turns the delay equations of the Miller-capacitance phase
shifter paper (Sections 2.2 and 2.3) into unit counts, a netlist and a report.
It reads the characterisations of both devices at tt, ss_hot and ff_cold
(``make char``, with the mismatch coefficients), reads the switch, Rf segment
and MIM unit from their leaf schematics at each corner with one small ngspice
run, searches the counts, and writes ``build/size/miller.json`` and
``build/netlist/phase_shifter.spice``. ``make size`` runs

::

    bin/skew size -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology miller

The netlist is the block subcircuit with the ports of ``doc/phase_shifter.rst``
(clk_in, clk_out, code0 to code2, VDDA, VDD, VSS), built from repeated leaf
instances with no ``m=`` and no ideal element, with the six leaf schematics
ahead of it. The wiring allowance (10 fF on a, x1, x2, y, the three bank
nodes and clk_out, set with ``-wiring``) lives only in the predictor. A study
or bench that wants it adds it to a copy. ``-counts`` evaluates one given
candidate instead of searching, and ``-tag NAME`` writes its outputs beside
the chosen ones (``miller-NAME.json``, ``phase_shifter-NAME.spice``).

Predictor
---------

The plain stages (input inverter, the sizing inverter's edge at x1, output
inverter) follow eq. 8 with Req from eq. 5, integrated exactly. Eq. 7 is the
first-order form of that integral and runs 25% to 50% low for the PMOS,
whose lambda is near 0.4 /V. Loads follow eq. 9. Each stage's delay also grows
by 0.4 of its input's transition time, because every stage in this chain is
driven by a slow edge.

The stall is modelled from what the study below shows on the second cut at
tt, code 111. The x1 edge kicks x2 through Cde, loaded by Cde in series with
x2 and the bank (y still sits at its rail, so the bank is not yet multiplied).
x2 then stays near the top of its kick, about 1.45 V, and y ramps down at a
nearly constant 6.4 mV/ps while x1 keeps feeding the bank's Miller current
through Cde. So the ramp runs at the gain device's current at x2's level
(eq. 6) into the bank and y, and the sizing inverter limits it only when its
own average current cannot feed that Miller current. That is eq. 8 applied to
both stages, and the slower one is reported as the limiting stage. Rf carries
no DC current, so x2 swings about the mean of y. y starts where the previous
half period left it, plus the part of the kick that the bank carries through,
and the delay runs to the output inverter's own trip point on VDD. The same
ramp sets how far y gets before the next edge (``y_reach``).

Each on switch shields part of its unit by the unit's own time constant
against the ramp. The supply sensitivity moves VDD and VDDA together by
50 mV and runs every stage again, so the stall's supply dependence is taken
apart from the plain stages, including the output inverter's threshold on y's
ramp. The mismatch sigma of the code-111 shift moves each stage's devices by
one Pelgrom sigma of their own area, VT with its correlated share of k', and
adds the shifts in quadrature. The temperature form of eq. 11 is printed for
each corner as the paper's large-gain figure for the whole bank.

The y excursion is the kick carried to y before the ramp turns it round,
without the backward conduction of the gain device that clamps it in
simulation, so it is an upper bound.

Search and choice
-----------------

The search first takes the core (sizing and gain inverter units 2 to 12 and
1 to 6, Cde 16 to 64 units, one or two MIM units per LSB with an optional
extra unit on the top bit, one or two switches per unit) with a 3-unit input
and a 2-unit output inverter, and refuses the request when no core reaches the
range at ff_cold for both the mean and the rising edge. Rf is the largest
segment count whose 5 Rf (Cde + bank) at ss_hot stays within 75 ns, the
settling budget of the benches. The best 24 cores are tried with every input
and output inverter of 2 to 6 and 1 to 4 units, the best 60 of those get the
mismatch sigma, and the best 8 are tried with one and two neutralising MIM
units from a to y.

The rows are the specification's at every corner for the mean and the rising
edge, with the ff_cold range raised by three predicted sigmas of the tt
code-111 shift, the supply current and sensitivity at every corner, y within
0.3 V of both rails and reaching 0.9 of its swing before the next edge, the
settling time, and the four sigma rows. A candidate that meets every row
ranks by its least margin. When none does, one that misses only the y rows
ranks by its excursion, and after those the rest rank by how many rows they
miss and then their least margin. The first is written, and the report names
every row it misses. The JSON keeps the ten best with their figures for the
confirmation step.

Choice
------

Every predicted figure below comes from ``make size`` (the report and
``build/size/miller.json``), and the second cut's from

::

    bin/skew size -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology miller \
        -counts "sizing=8 gain=2 cde=40 gates=1 input=4 output=2 rf_segments=8 neutral=0 bit0=1 bit1=2 bit2=4" \
        -tag second_cut

.. list-table::
   :header-rows: 1

   * - item
     - choice
     - plan's second cut
   * - input inverter
     - 3 units
     - 4 units
   * - sizing inverter
     - 6 units
     - 8 units
   * - gain inverter
     - 6 units
     - 2 units
   * - output inverter
     - 4 units
     - 2 units
   * - Cde
     - 56 MIM units
     - 40 MIM units
   * - bank (1x, 2x, 4x)
     - 1, 2, 4 units, 2 switches per unit
     - 1, 2, 4 units, 1 switch per unit
   * - Rf
     - 3 segments (17.8 kOhm at tt)
     - 8 segments (47.5 kOhm at tt)
   * - neutralising capacitance
     - 1 MIM unit
     - none

Predicted, mean edge and rising edge of clk_out:

==========================  ===============  ===============  ===============  ===============  ===============  ===============
figure                      choice tt        choice ss_hot    choice ff_cold   second cut tt    second cut ss    second cut ff
==========================  ===============  ===============  ===============  ===============  ===============  ===============
range (deg)                 69.2 / 78.3      89.3 / 92.9      47.5 / 59.1      84.1 / 88.3      107.2 / 97.4     50.1 / 55.7
smallest step (LSB)         0.72 / 0.70      0.65 / 0.65      0.69 / 0.68      0.69 / 0.67      0.39 / 0.08      0.83 / 0.88
largest step (LSB)          1.39 / 1.40      1.35 / 1.36      1.29 / 1.29      1.15 / 1.25      1.89 / 2.05      1.12 / 1.12
supply current (mA)         0.884            0.792            0.899            0.777            0.635            0.782
sensitivity (ps/mV)         0.312            0.453            0.178            0.381            0.552            0.179
y over / under rail (V)     0.00 / 0.00      0.00 / 0.00      0.00 / 0.00      0.14 / 0.55      0.21 / 0.36      0.00 / 0.64
limiting stage (rise)       gain             gain             sizing           gain             gain             gain
sigma code 111 (deg)        0.39 / 0.49      0.81 / 1.41                       2.15 / 2.13      1.48 / 1.77
==========================  ===============  ===============  ===============  ===============  ===============  ===============

The choice meets every row in prediction. Its settling time is 73.2 ns
against 75 ns, and its range target at ff_cold is 46.5 deg. The second cut
misses its settling time (145.6 ns), the ss_hot steps and sensitivity, the y
rows and the sigma rows in prediction.

Check by simulation
-------------------

``benches/study/sized_delay.tcl`` runs a netlist at one corner, code by code,
with the wiring allowance added to a copy, a 30 ps clk_in edge, a 10 fF load,
and the mean of 8 cycles read after a settling time (``sized_delay.sp``). It
pairs each input edge with the first output edge after it. It is a study deck,
not the phase bench of the next stage, and checks no settling. We ran it on
both designs with 80 ns of settling,

::

    tclsh benches/study/sized_delay.tcl build/netlist/phase_shifter.spice CORNER 80
    tclsh benches/study/sized_delay.tcl build/netlist/phase_shifter-second_cut.spice CORNER 80

in ``build/study/sized`` (run folders ``run/phase_shifter-CORNER-CODE`` and
``run/phase_shifter-second_cut-CORNER-CODE``).

==========================  ===============  ===============  ===============  ===============  ===============  ===============
simulated                   choice tt        choice ss_hot    choice ff_cold   second cut tt    second cut ss    second cut ff
==========================  ===============  ===============  ===============  ===============  ===============  ===============
range (deg)                 53.5 / 53.4      80.3 / 79.8      32.6 / 31.7      86.4 / 86.6      109.5 / 112.4    56.5 / 56.2
smallest step (LSB)         0.84 / 0.85      0.67 / 0.63      0.86 / 0.88      0.66 / 0.66      0.46 / 0.48      0.75 / 0.78
largest step (LSB)          1.18 / 1.12      1.31 / 1.28      1.22 / 1.18      1.26 / 1.30      1.59 / 1.53      1.18 / 1.20
lowest and highest y (V)    -0.08, 1.91      -0.02, 1.65      -0.05, 2.08      -0.44, 1.93      -0.07, 1.64      -0.54, 2.22
supply current (mA)         0.955            0.828            0.976            0.744            0.596            0.808
==========================  ===============  ===============  ===============  ===============  ===============  ===============

The predictor tracks the second cut: the tt range is 3% low for the mean edge
and 2% high for the rising edge, and the ff_cold range is 11% and 1% low.
Before the choice was made, the same study ran nine variants of the second
cut that each change one thing, written by ``skew::size::netlist`` from a
scratch script that is not kept (netlists ``build/var_NAME.spice``, runs in
``build/study/sized/run/var_NAME-CORNER-CODE``, 60 ns of settling) (sizing 4 and 12, gain 1 and 3, Cde 24, bank
2, 4, 8, buffers 2 and 4, two switches per unit, two neutralising units).
Their tt ranges came within 20% of the prediction, except the 2, 4, 8 bank
(25% high for the mean edge), and at ss_hot the predictor doubles the range
of the 2, 4, 8 bank and of the 1-unit gain inverter, whose y no longer
finishes its swing.

The choice lies outside that set, with a 6-unit gain inverter, and there the
predictor is far off. Its simulated ff_cold range is 32.6 deg mean and
31.7 deg rise, against a prediction of 47.5 and 59.1 deg, so it misses the
45 deg row by a wide margin, and at tt the prediction is 29% high for the
mean edge. This miss stands in ``signoff/pending`` as
``misses:size:range_prediction``. The simulation does confirm what the
neutralising unit and the strong gain inverter were chosen for: y stays
within 0.11 V of both rails at every corner, and the steps stay between 0.63
and 1.31 LSB. The confirmation step that comes next runs the ranked
candidates through the phase deck and chooses from simulated figures.

The mismatch sigma is over-predicted. Twelve tt_mm seeds of the second cut in
the same deck (codes 000 and 111, 52 ns settling, ``.option seed`` 1 to 12,
``tclsh benches/study/sized_mc.tcl build/netlist/phase_shifter-second_cut.spice SEED``
in ``build/study/mcprobe``) gave 0.60 deg for the mean edge and 0.95 deg for the
rising edge, against a prediction of 2.15 and 2.13 deg. The fitted NMOS VT
spreads about twice as far as the kit's threshold draw
(``doc/characterisation.rst``), and moving k' with it does not bring the
stage currents back in line. This miss stands as
``misses:size:sigma_prediction``.

Tests
-----

``tests/size.test`` holds the argument checks (each ends with one line, exit
code 2 and nothing written), a missing characterisation and one without
mismatch (exit code 1, naming ``make char``), ``-range 400`` refused with
earlier outputs left as they were, the second cut written and marked as
missing rows, the netlist's instances and the absence of ``m=`` and of any
allowance, a 40-cycle transient at tt in which clk_out toggles at every code,
the limiting stage of a gain-limited and a sizing-limited candidate, the
worst-code and worst-corner picks and the ranking with unequal values in both
orders, the code-111 shift of the rising edge at tt against a hand
calculation (within 5%), and the sigma against a hand calculation from the
Pelgrom coefficients. The recorded characterisations are in
``tests/cases/size_char`` and the tt context in ``tests/cases/size_context.tcl``.
