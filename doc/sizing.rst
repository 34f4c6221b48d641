Sizing
======

``skew size`` turns the delay equations of the Miller-capacitance phase
shifter paper (Sections 2.2 and 2.3) into unit counts, a netlist and a report.
It reads the characterisations of both devices at tt, ss_hot and ff_cold
(``make char``, with the mismatch coefficients), reads the switch, Rf segment
and MIM unit from their leaf schematics at each corner with one small ngspice
run, searches the counts, runs the best candidates through the phase bench,
and writes ``build/size/miller.json``, ``build/netlist/phase_shifter.spice``
and the bench parameters ``build/netlist/phase_bench.spice``. ``make size``
runs

::

    bin/skew size -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology miller

The netlist is the block subcircuit with the ports of ``doc/phase_shifter.rst``
(clk_in, clk_out, code0 to code2, VDDA, VDD, VSS), built from repeated leaf
instances with no ``m=`` and no ideal element, with the six leaf schematics
ahead of it. The wiring allowance (10 fF on a, x1, x2, y, the three bank
nodes and clk_out, set with ``-wiring``) lives only in the predictor. A study
or bench that wants it adds it to a copy. ``-counts`` evaluates one given
candidate instead of searching, and ``-tag NAME`` writes its outputs beside
the chosen ones (``miller-NAME.json``, ``phase_shifter-NAME.spice``,
``phase_bench-NAME.spice``). ``-predict-only`` leaves out the simulation, and
the report and the JSON (``"rests_on": "prediction"``) then say that the
choice rests on prediction alone. It needs a ``-tag``, because make cannot
tell a predicted netlist from a simulated one, and the untagged netlist is
the one that ``signoff`` reads. The JSON, the netlist's second line and the
bench parameters record the command in a form that a shell reads back into
the same words.

The phase bench drives three code pins and is set for the specification's
1.25 GHz (its 30 ps clock edge, its 5 ps largest step and the settling
budget), so ``-bits`` other than 3 and ``-freq`` other than 1.25 GHz are
refused before anything is written. Each count of ``-counts`` must lie in the
span of the search below (for example sizing 2 to 12, output 1 to 4, bit2 4
to 9), a count may be given once only, and a refused word is answered with
the list of the counts that the option takes.

Predictor
---------

The plain stages (input inverter, the sizing inverter's edge at x1, output
inverter) follow eq. 8 with Req from eq. 5, integrated exactly. Eq. 7 is the
first-order form of that integral and runs 25% to 50% low for the PMOS,
whose lambda is near 0.4 /V. Loads follow eq. 9. Each stage's delay also grows
by 0.4 of its input's transition time, because every stage in this chain is
driven by a slow edge.

Every stage's output node carries its own drain junctions, Cdb of eq. 9 (the
paper writes it in Sections 2.2 and 2.3). The leaf schematics give each
device the drain area and perimeter of the drawn leaf (``make cells``, from
``layout/leaf/junctions.tcl``), and the characterisation gives the junction
capacitance per um2, per um of sidewall and per um of gate edge at zero bias
and at half the supply (``doc/characterisation.rst``). Each drain moves
between those two reverse biases over the half of an edge that sets the
delay, so the predictor takes the mean of the two reads. One inverter unit
(NMOS 1 um with AD = 0.295 um2 and PD = 2.59 um, PMOS 2 um with 0.59 um2 and
4.59 um) then carries 1.61 fF at tt, 1.97 fF at ss_hot and 1.37 fF at
ff_cold, against 2.28 fF of gate at tt. So the sizing stage adds 1.61 fF per
unit to x1, the gain stage as much per unit to y, and the output inverter to
clk_out. x2 carries no inverter drain. Its junctions are the switches' A
sides, which the unit deck reads from the switch schematic together with the
B sides (1.99 and 2.79 fF per switch at tt, against 1.38 fF each before the
junctions). Cds is not modelled apart. ``tests/junction.test`` holds the
generated schematics to the generator's output and, for every leaf device,
to what ``signoff extract`` writes for freshly drawn leaves, within 2%.

The stall is modelled from what the study below shows on the second cut at
tt, code 111. The x1 edge kicks x2 through Cde, loaded by Cde in series with
x2 and the bank (y still sits at its rail, so the bank is not yet
multiplied). x2 then stays near the top of its kick, about 1.45 V, and y
ramps down at a nearly constant 6.4 mV/ps while x1 keeps feeding the bank's
Miller current through Cde. So the ramp runs at the gain device's current at
x2's level (eq. 6) into the bank and y, and the sizing inverter slows it when
its own drive cannot feed that Miller current. That is eq. 8 applied to both
stages. The two are joined by a fourth-power norm, and the slower one is
reported as the limiting stage. While x2 is still being kicked, the bank
pushes y the wrong way, so y turns round only once the gain device outpulls
that feed. The wait runs up to the kick's 90% point when the two currents
match, and shrinks in proportion below that. Rf carries no DC current, so x2
swings about the mean of y. y starts where the previous half period left it,
plus the part of the kick that the bank carries through, and the delay runs
to the output inverter's own trip point on VDD. The same ramp sets how far y
gets before the next edge (``y_reach``).

Each on switch shields part of its unit by the unit's own time constant
against the whole stall. The supply sensitivity moves VDD and VDDA together by
50 mV and runs every stage again, so the stall's supply dependence is taken
apart from the plain stages, including the output inverter's threshold on y's
ramp. The mismatch sigma of the code-111 shift moves each stage's devices, one
at a time, by one Pelgrom sigma of their drain current at 0.85 VDD for their
own area (``pelgrom_id_um`` of ``doc/characterisation.rst``), and adds the
shifts in quadrature. We use the current rather than the fitted VT and k',
because the kit draws only a threshold shift and the fitted pair moves
together.

The paper's eq. 11 finds, for a large gain, that k' cancels and the phase
goes as (Vgs - VT) / (VDD - VT)^2, which it uses for the temperature
dependence. The report prints that form for the gain stage at each corner
(Vgs is its trip point, VT the NMOS threshold), relative to tt, beside the
predicted range relative to tt. For the choice (``make size``) it gives 1.19
at ss_hot and 0.89 at ff_cold, where the full prediction gives 1.32 and 0.64,
so the large-gain form accounts for about 60% of the rise to ss_hot and a
third of the fall to ff_cold.

The y excursion is the kick carried to y before the ramp turns it round,
without the backward conduction of the gain device. It is an estimate, and
it has read below the bench (0.00 / 0.00 V over and under the rails at tt
for the earlier choice with its junctions, where the bench gives 0.12 /
0.16 V), so the y rows of the choice are judged on the bench, and in prediction they only rank the
candidates. ``size-y-1`` holds the prediction to the bench within 0.1 V and
fails, which stands as ``misses:test:size-y-1``.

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
edge (``phase_range`` at the requested 45 deg, and ``range_target`` at the
sizer's own target, 45 deg plus three predicted sigmas of the tt code-111
shift), the supply current and sensitivity at every corner, y within 0.3 V of
both rails and reaching 0.9 of its swing before the next edge, the settling
time, and the four sigma rows. A candidate that meets every row ranks by its
least margin. When none does, one that misses only the y rows ranks by its
excursion, and after those the rest rank by how many rows they miss, each row
counted once at each corner where it is missed, and among equal counts by
their least margin outside the y rows. The count comes first because a
candidate that misses fewer rows leaves less to the next design step, while
a margin alone lets one far miss hide many near ones. The first is written,
and the report names every row it misses. The JSON keeps the ten best with
their figures for the confirmation step, one for each core, so that a core
does not fill the list with its buffer variants.

Confirmation by simulation
--------------------------

The predictor cannot see everything that decides this design at ss_hot, so
the last step runs three candidates of the ranked list (three different
cores) through the benches (``doc/phase_bench.rst``). They are the
best ranked candidate of each limiting stage of the rising edge at tt, then
the next best, because the predictor reads sizing-limited designs far too
high (see Choice). Each
runs ``benches/phase.sp`` at tt, ss_hot and ff_cold and ``benches/supply.sp``
(both supplies 50 mV up and then down) at ss_hot, with the wiring allowance
added to a copy of its netlist and its own settling count. The supply deck is
the one that ``signoff`` judges the supply row with, so the sensitivity is
computed in one place. That is five sets of eight codes for each candidate, in
four runs, each in
its own folder, with one ngspice thread each and at most 8 at once, or as
many as the machine has cores if fewer. A folder is named by the design and
the allowance, ``build/run/size-confirm-DESIGN-RUN`` with DESIGN, for
example, ``input3_sizing7_gain6_output4_cde64_rf2_bank2-4-8_gates1_neutral0_wiring10f``,
so that a later run of another candidate or tag never replaces the runs that
an earlier choice names. The name does not follow the leaf schematics, so
the runs of the earlier choice made before the junctions were replaced when
it was run again with them (``-tag old_choice``). Its ``cells.spice`` names
the command that ran it.
Each candidate costs about 10 CPU-minutes. The whole ``.ci/run`` on a clean
clone (commit 138038c, with ``make cells``, ``make char``, ``make size`` and
its three candidates) took 7 min 42 s on this machine's 8 cores and 12 min
21 s held to 2 cores with ``taskset``. With the block's benches in
``signoff run`` it took 13 min 13 s on 8 cores (commit befe7ff) and 29 min
56 s held to 2 cores (commit 97233af).

After the bench, each row of a candidate is judged on the bench's figure
where the bench gives one, and on the predicted figure everywhere else. The
bench gives the range and the range target, the steps (both edges), the
supply current, the FFT agreement and the y excursion at each corner, and the
largest delay change per mV over the codes and both edges at ss_hot. The
supply sensitivity at tt and ff_cold, y reach, the settling time and the four
sigma rows stay predicted, because the bench runs none of them. A run with a
failed measure misses a row of its own for that corner. The report's row
table gives every row at its worst corner once for each of the two, marked
``simulated`` or ``predicted``, and lists the rows that rest on prediction
alone. The JSON gives every row at every corner with ``rests_on``, and
``"rests_on": "simulation and prediction"`` for the whole. The candidates
are ranked again on these rows in the same way, and the first is written.
When it misses a row, the report names each one at every corner where it
misses, with its figure, its limit, what it rests on and how far short it
is, the candidates' table does the same, and the JSON says
``"meets_every_row": false``. A run that fails in ngspice stops the sizer
with the run's folder, and nothing is written.

The report prints the predicted and the simulated phase of every code at
every corner for the mean and the rising edge, the prediction error at tt,
and the figures side by side. The JSON keeps them under ``simulated`` for
each confirmed candidate, with the per-code supply sensitivity of both.

Choice
------

Every figure of the choice below comes from ``make size`` with the leaf
junctions in (the report, ``build/size/miller.json`` and the runs
``build/run/size-confirm-input6_sizing7_gain6_output2_cde56_rf2_bank2-4-8_gates1_neutral0_wiring10f-RUN``).
The earlier choice, which ``make size`` picked before the leaf schematics
carried their junctions, is given beside it twice. Its figures without
junctions come from ``make size`` at commit d463357. Its figures with
junctions come from

::

    bin/skew size -freq 1.25e9 -range 45 -bits 3 -vdd 1.8 -topology miller \
        -counts "sizing=7 gain=6 cde=64 gates=1 input=3 output=4 rf_segments=2 neutral=0 bit0=2 bit1=4 bit2=8" \
        -tag old_choice

(runs ``build/run/size-confirm-input3_sizing7_gain6_output4_cde64_rf2_bank2-4-8_gates1_neutral0_wiring10f-RUN``,
which replace the runs of the same name made at commit d463357).

.. list-table::
   :header-rows: 1

   * - item
     - choice
     - earlier choice
   * - input inverter
     - 6 units
     - 3 units
   * - sizing inverter
     - 7 units
     - 7 units
   * - gain inverter
     - 6 units
     - 6 units
   * - output inverter
     - 2 units
     - 4 units
   * - Cde
     - 56 MIM units
     - 64 MIM units
   * - bank (1x, 2x, 4x)
     - 2, 4, 8 units, 1 switch per unit
     - 2, 4, 8 units, 1 switch per unit
   * - Rf
     - 2 segments (11.9 kOhm at tt)
     - 2 segments (11.9 kOhm at tt)
   * - neutralising capacitance
     - none
     - none

Predicted with the junctions, mean edge and rising edge of clk_out:

==========================  ===============  ===============  ===============  ===============  ===============  ===============
figure                      choice tt        choice ss_hot    choice ff_cold   earlier tt       earlier ss_hot   earlier ff_cold
==========================  ===============  ===============  ===============  ===============  ===============  ===============
range (deg)                 82.1 / 80.3      108.0 / 107.3    52.4 / 52.8      82.1 / 80.2      107.0 / 106.0    52.7 / 53.7
smallest step (LSB)         0.82 / 0.81      0.75 / 0.75      0.92 / 0.90      0.83 / 0.82      0.76 / 0.77      0.93 / 0.91
largest step (LSB)          1.11 / 1.16      1.26 / 1.27      1.06 / 1.07      1.11 / 1.16      1.26 / 1.27      1.06 / 1.07
supply current (mA)         1.391            1.274            1.353            1.435            1.306            1.403
sensitivity (ps/mV)         0.351            0.453            0.164            0.370            0.469            0.174
y reach                     1.00             1.00             1.00             1.00             0.99             1.00
limiting stage (rise)       gain             gain             sizing           gain             gain             sizing
sigma code 111 (deg)        0.44 / 0.67      0.54 / 0.61                       0.43 / 0.65      0.34 / 1.61
==========================  ===============  ===============  ===============  ===============  ===============  ===============

Both meet every row in prediction except the earlier choice's ss_hot rising
sigma (1.61 deg against 1.5 deg). The choice's settling time is 54.2 ns
against 75 ns, and its range target at ff_cold is 47.0 deg.

The phase bench gives the choice these phases from code 000, in degrees, mean
edge and rising edge of clk_out (runs ``build/run/size-confirm-DESIGN-tt``,
``-ss_hot`` and ``-ff_cold``, with DESIGN the choice's as above):

=====  =============  =============  =============
code   tt             ss_hot         ff_cold
=====  =============  =============  =============
001    12.9 / 11.6    21.9 / 20.8    7.8 / 6.8
010    26.1 / 24.5    43.5 / 42.6    15.5 / 14.0
011    38.0 / 36.4    60.3 / 59.5    22.5 / 20.7
100    50.2 / 49.4    75.7 / 75.2    29.9 / 28.2
101    59.9 / 59.4    87.6 / 87.0    36.0 / 34.4
110    68.9 / 68.8    97.9 / 97.6    42.0 / 40.7
111    76.5 / 76.7    106.3 / 106.5  47.3 / 46.2
=====  =============  =============  =============

The bench's figures, mean edge and rising edge, with the junctions for both
designs:

==========================  ===============  ===============  ===============  ===============  ===============  ===============
simulated                   choice tt        choice ss_hot    choice ff_cold   earlier tt       earlier ss_hot   earlier ff_cold
==========================  ===============  ===============  ===============  ===============  ===============  ===============
range (deg)                 76.5 / 76.7      106.3 / 106.5    47.3 / 46.2      73.8 / 74.0      99.3 / 98.3      47.3 / 46.5
smallest step (LSB)         0.69 / 0.72      0.55 / 0.59      0.78 / 0.83      0.67 / 0.68      0.57 / 0.60      0.78 / 0.81
largest step (LSB)          1.21 / 1.19      1.44 / 1.43      1.15 / 1.14      1.23 / 1.22      1.51 / 1.45      1.18 / 1.10
supply current (mA)         1.226            0.949            1.300            1.235            0.929            1.338
FFT agreement (deg)         1.68             3.32             1.00             1.16             2.68             0.62
duty cycle (%)              50.2 to 51.2     50.7 to 51.5     50.3 to 51.3     50.9 to 51.7     50.9 to 51.7     51.1 to 52.0
y over / under rail (V)     0.12 / 0.19      0.04 / 0.03      0.14 / 0.22      0.12 / 0.16      0.04 / 0.02      0.15 / 0.19
x2 drift (mV)               0.03             0.94             0.00             0.03             0.77             0.00
==========================  ===============  ===============  ===============  ===============  ===============  ===============

At ss_hot with both supplies 50 mV up and down (run
``build/run/size-confirm-DESIGN-ss_hot_supply``), the largest
delay change is 0.455 ps/mV for the choice, at code 111 on the rising edge,
against 0.453 ps/mV predicted. The earlier choice gives 0.437 ps/mV at code
111, rising edge, against 0.469 ps/mV predicted.

The junctions move the earlier choice as follows, on the same bench with the
same 10 fF allowance (without: commit d463357; with: ``-tag old_choice``).

==========================================  ===============  ===============
figure, earlier choice                      without          with
==========================================  ===============  ===============
ss_hot code-000 delay, rise (ps)            224              264
ss_hot range, mean / rise (deg)             104.9 / 103.8    99.3 / 98.3
ss_hot largest step, mean / rise (LSB)      1.44 / 1.49      1.508 / 1.449
ss_hot sensitivity (ps/mV)                  0.424            0.437
ff_cold range, mean / rise (deg)            47.6 / 46.9      47.3 / 46.5
ff_cold current (mA)                        1.29             1.34
==========================================  ===============  ===============

So the earlier choice fails the step row at ss_hot (1.508 LSB on the mean
edge) once its own junctions are in, as the design review's J1 found. The
choice trades two output units and eight Cde units for three more input
units. Its code-000 delay at ss_hot is 249 ps (rising edge), 15 ps less than
the earlier choice's, its largest step at ss_hot is 1.44 LSB, and its range at
ff_cold is 47.3 / 46.2 deg.

The rows of the choice rest on these runs as follows.

.. list-table::
   :header-rows: 1

   * - rows
     - rests on
     - the choice
   * - range (45 deg) and steps, both edges, every corner
     - the phase bench
     - met: 47.3 / 46.2 deg at ff_cold, steps 0.55 to 1.44 LSB (ss_hot)
   * - range target (47.02 deg), both edges, every corner
     - the phase bench
     - missed on the rising edge at ff_cold, 46.16 deg
   * - supply current, every corner
     - the phase bench
     - met: 1.300 mA at most (ff_cold)
   * - FFT agreement, every corner
     - the phase bench
     - missed: 1.68 deg at tt and 3.32 deg at ss_hot; 0.998 deg at ff_cold
   * - y over and under the rails, every corner
     - the phase bench
     - met: 0.14 and 0.22 V at most (ff_cold)
   * - supply sensitivity at ss_hot
     - the supply bench, supplies 50 mV up and down
     - met: 0.455 ps/mV
   * - supply sensitivity at tt and ff_cold
     - prediction alone
     - met: 0.351 and 0.164 ps/mV
   * - y reach, every corner
     - prediction alone
     - met: 1.00
   * - settling, ss_hot
     - prediction alone
     - met: 54.2 ns against 75 ns
   * - the four sigma rows, tt and ss_hot
     - prediction alone
     - met: 0.44 / 0.67 deg at tt, 0.54 / 0.61 deg at ss_hot (mean / rise)

So the choice meets every row of the specification in the bench but the FFT
agreement, with the junctions in. Its ff_cold range is above 45 deg on both
edges, but the rising edge's 46.16 deg is 0.86 deg short of the sizer's target
of 47.02 deg (45 deg plus three predicted sigmas), so the sizer marks
``range_target_rise``. Its sensitivity is 9% inside the limit and its top
step at ss_hot 4% inside. It misses the FFT agreement by more than the
earlier choice did (1.68 deg at tt and 3.32 deg at ss_hot against 1.0 deg),
which fits its output inverter of 2 units against the earlier choice's 4
(see below). The choice misses three rows, counting a row once at each corner
where it misses (the FFT agreement at tt and at ss_hot, and the rising range
target at ff_cold), and the other two candidates miss six and seven. The
report of commit c9aedc2 and earlier named only two, five and six of them,
because it gave each row once at its worst corner; it now names each at every
corner where it misses, as the ranking counts them (``size-report-1``).

The confirmation first sent the three best ranked candidates to the bench.
All three were sizing-limited on the rising edge at tt in prediction, with
3 sizing units, and all three missed the range at ff_cold by 11% to 23% in
the bench (39.9 / 36.8 deg for the best of them, input 6, sizing 3, gain 6,
output 3, Cde 64, bank 1, 2, 4, against 51.5 / 65.8 deg predicted). The
predictor over-reads the top codes of a sizing-limited design (this one by
30% on the mean edge and 62% on the rising edge at tt), which is the
weakness that ``misses:size:range_prediction`` already holds. So the
confirmation now takes the best ranked candidate of each limiting stage
first, then the rest in rank order, and the choice (fifth in rank) reached
the bench as the best gain-limited one. ``size-pick-7`` checks the pick with
sizing-limited candidates first and with gain-limited ones first.

The FFT reads the fundamental, which follows the centre of each output edge,
while the crossing reads its 50% point. At the top codes y ramps slowly, and
the single output inverter turns that ramp into clk_out edges that are slower
and of another shape than at code 000. For the earlier choice without
junctions, they were 123 ps (rising) and 92 ps (falling) from 10% to 90% at
ss_hot, code 111, against 61 and 52 ps at code 000. These edge times were
read at 10%, 50% and 90% from the waveforms of codes 000 and 111, written by
a copy of the ss_hot deck of the same netlist (``-tag trial``, run
``build/run/size-confirm-trial-0-ss_hot`` of commit 9ffab89) with one
``wrdata`` line added, in a scratch folder that is not kept. The earlier
choice with two more output inverters went through the same bench at commit
9ffab89 with ``-counts "sizing=7 gain=6 cde=64 gates=1 input=3 output=N
rf_segments=2 neutral=0 bit0=2 bit1=4 bit2=8" -tag outN`` (runs
``build/run/size-confirm-outN-0-RUN`` of that commit). All of these were made
without junctions and are not run again. ``-counts`` now holds the output
inverter to the search's 1 to 4 units, so the 6 and 8 unit runs cannot be
repeated with it.

.. list-table::
   :header-rows: 1

   * - output inverter, without junctions
     - FFT agreement, tt
     - FFT agreement, ss_hot
     - range at ff_cold, rise
   * - 4 units (the earlier choice)
     - 1.09 deg
     - 2.86 deg
     - 46.9 deg
   * - 6 units (``-tag out6``)
     - 0.86 deg
     - 2.37 deg
     - 46.2 deg
   * - 8 units (``-tag out8``)
     - 0.74 deg
     - 2.10 deg
     - 46.1 deg

A larger output inverter helps slowly and costs range at ff_cold, so the row
stays open in ``signoff/pending``. The predictor has no model of the edge
shape, so the confirmation is where this row is seen.

The prediction error at tt, in percent of the simulated phase from code 000,
is below for the choice and the earlier choice, both with the junctions. The
predictor under-reads the first codes and over-reads code 111, so its curve
is straighter than the bench's, which compresses toward the top codes. Code
001 of the choice is 25.1% low on the mean edge, and code 001 of the earlier
choice 25.3%, which stands as ``misses:size:code_prediction_tt``.

=====  ==========  ==========  ===================  ===================
code   choice      choice      earlier choice       earlier choice
       mean        rise        mean                 rise
=====  ==========  ==========  ===================  ===================
001    -25.1       -19.4       -25.3                -20.7
010    -23.2       -22.1       -22.9                -22.5
011    -16.3       -16.3       -15.8                -16.3
100    -12.5       -15.4       -11.2                -14.3
101    -5.8        -8.2        -3.2                 -6.4
110    +0.2        -2.6        +3.5                 +0.1
111    +7.4        +4.7        +11.2                +8.4
=====  ==========  ==========  ===================  ===================

The plan's second cut (input 4, sizing 8, gain 2, output 2, Cde 40, bank 1,
2, 4, Rf 8 segments) was last run at commit d463357, without junctions and
with the predictor of that time, which had no Cdb. Its figures are in that
commit's ``doc/sizing.rst`` and are not run again here.

Shared drains
-------------

A leaf with two fingers sharing one drain takes part of each unit's drain
junction off the node it drives. We take the same total width as two fingers
of half width (NMOS 2 x 0.5 um, PMOS 2 x 1 um) on either side of one drain
column, whose diffusion between the two gates is 0.31 um long, as in the
switch leaf drawn on the same rules and column grid. Each finger then has
AD = 0.155 W_f um2 and PD = 0.31 + W_f um, so the unit's drain area falls
from 0.295 W to 0.155 W and its sidewall beyond the gate edge from 1.59 um
(NMOS) and 2.59 um (PMOS) to 0.62 um. The gate edge is the same total width,
so its share stays. With the mean of the zero-bias and half-supply reads of
``doc/characterisation.rst`` this hand calculation gives, per inverter unit:

=======  ==========================  ==========================  ==========
corner   one finger (NMOS + PMOS)    shared drain (NMOS + PMOS)  taken off
=======  ==========================  ==========================  ==========
tt       0.59 + 1.02 = 1.61 fF       0.40 + 0.67 = 1.06 fF       0.55 fF
ss_hot   0.72 + 1.25 = 1.97 fF       0.49 + 0.85 = 1.33 fF       0.64 fF
ff_cold  0.48 + 0.90 = 1.37 fF       0.32 + 0.58 = 0.90 fF       0.47 fF
=======  ==========================  ==========================  ==========

That is a third of each unit's junction. For the choice it takes 7 x 0.64 =
4.5 fF off x1 and 6 x 0.64 = 3.8 fF off y at ss_hot (3.9 and 3.3 fF at tt).
The same leaf would take 1.3 fF off clk_out (2 output units) and 3.8 fF off
a (6 input units). x2 carries no inverter drain, and its
junctions are the switches' A sides, which the switch leaf already draws as
one diffusion shared by its two fingers, so a shared-drain inverter leaf takes
nothing off x2. For scale, y carries 9.7 fF of gain-stage drain junction and
x1 11.3 fF of sizing-stage drain junction at tt, against the 10 fF wiring
allowance on each.

Predictor study
---------------

Every figure of this section but the last paragraph's was made at commit
d463357 or before, without junctions in the leaf schematics and with the
predictor of that time, which had no Cdb. In it, "the choice" is the earlier
choice of the section above. These runs are not made again, because the
confirmation on the phase bench now covers what they showed for the chosen
designs, and they stand as the record behind
``misses:size:range_prediction``.

Before the phase bench existed, the predictor was checked against a study
deck. ``benches/study/sized_delay.tcl`` runs a netlist at one corner, code by code,
with the wiring allowance added to a copy, a 30 ps clk_in edge, a 10 fF load,
and the mean of 8 cycles read after a settling time (``sized_delay.sp``). It
pairs each input edge with the first output edge after it. It is a study deck,
not the phase bench of the next stage, and checks no settling. We ran both
designs with 80 ns of settling,

::

    tclsh benches/study/sized_delay.tcl build/netlist/phase_shifter.spice CORNER 80
    tclsh benches/study/sized_delay.tcl build/netlist/phase_shifter-second_cut.spice CORNER 80

in ``build/study/sized`` (run folders ``run/phase_shifter-CORNER-CODE`` and
``run/phase_shifter-second_cut-CORNER-CODE``).

==========================  ===============  ===============  ===============  ===============  ===============  ===============
simulated                   choice tt        choice ss_hot    choice ff_cold   second cut tt    second cut ss    second cut ff
==========================  ===============  ===============  ===============  ===============  ===============  ===============
range (deg)                 75.2 / 75.7      104.9 / 103.7    47.6 / 46.9      86.4 / 86.6      109.5 / 112.4    56.5 / 56.2
smallest step (LSB)         0.68 / 0.69      0.60 / 0.60      0.79 / 0.82      0.66 / 0.66      0.46 / 0.48      0.75 / 0.78
largest step (LSB)          1.18 / 1.21      1.44 / 1.49      1.16 / 1.14      1.26 / 1.30      1.59 / 1.53      1.18 / 1.20
lowest and highest y (V)    -0.23, 1.96      -0.05, 1.71      -0.24, 2.16      -0.44, 1.93      -0.07, 1.64      -0.54, 2.22
supply current (mA)         1.210            0.917            1.290            0.744            0.596            0.808
==========================  ===============  ===============  ===============  ===============  ===============  ===============

The study deck gives the same ranges and steps as the phase bench to within
0.1 deg for the choice.

``benches/study/prediction.tcl`` prints the predicted against the simulated
range for every design the study ran (``build/study/prediction.txt``, reading
the delay tables of ``sized_delay.tcl`` copied into
``build/study/sized_tables``). Besides the two above they are nine variants of
the second cut that each change one thing (sizing 4 and 12, gain 1 and 3,
Cde 24, bank 2, 4, 8, buffers 2 and 4, two switches per unit, two
neutralising units; 60 ns of settling), eight variants of the choice of an
earlier version of this predictor (input 3, sizing 6, gain 6, output 4,
Cde 56, bank 1, 2, 4 with two switches per unit, Rf 3 segments, one
neutralising unit), and that earlier choice itself, whose 80 ns run gave only
32.6 deg at ff_cold. Their netlists came from ``skew size -counts`` or from
``skew::size::netlist`` in a scratch script that is not kept, and the runs
were later overwritten in ``build/study/sized`` except the choice's and the
second cut's. Over tt and ff_cold the rms error is 14%. Three designs miss by
more than 25% at tt: the 2, 4, 8 bank on the second cut (+37%, mean edge), the
1-unit gain inverter (+27%, mean edge) and the earlier choice with a 3-unit
sizing inverter (+37%, rising edge). At ss_hot the predictor doubles the
range of the first two, whose y no longer finishes its swing, and is 40% low
for two neutralising units. These stand in ``signoff/pending`` as
``misses:size:range_prediction``. The choice sits where the predictor ran
4% to 19% high, and its ff_cold range is the row with least margin in the
confirmation above.

The mismatch sigma was checked with twelve tt_mm seeds of each design in the
same deck (codes 000 and 111, 52 ns settling, ``.option seed`` 1 to 12):

::

    tclsh benches/study/sized_mc.tcl build/netlist/phase_shifter-second_cut.spice SEED
    RUN_DIR=build/study/mcchoice tclsh benches/study/sized_mc.tcl build/netlist/phase_shifter.spice SEED

in ``build/study/mcprobe`` and ``build/study/mcchoice``. The choice gives
0.56 deg (mean edge) and 0.72 deg (rising edge) against a prediction of 0.42
and 0.63 deg. The second cut gives 0.60 and 0.95 deg against 1.44 and
2.60 deg, so the prediction is more than twice the simulation there. Its y
stops short at ss_hot in the model, where the shift moves in steps, and at tt
the shift follows the gain NMOS current more closely in the model than in the
circuit. This stands as ``misses:size:sigma_prediction``.

The same study was run again on the choice with its junctions, twelve tt_mm
seeds in the same deck,

::

    seq 1 12 | xargs -P 6 -I{} env RUN_DIR=build/study/mcchoice_junctions \
        tclsh benches/study/sized_mc.tcl build/netlist/phase_shifter.spice {}

(run folders in ``build/study/mcchoice_junctions``). It gives 0.62 deg (mean
edge) and 0.75 deg (rising edge) for the code-111 shift, against a prediction
of 0.44 and 0.67 deg, so the prediction is 29% and 11% low.

``make mc`` now runs ``benches/mc.sp`` on the choice with 200 seeds at tt and
ss_hot, without the wiring allowance (``doc/phase_shifter.rst``). It gives
0.588 and 0.850 deg at tt and 0.878 and 1.183 deg at ss_hot (mean and rising
edge), against a prediction of 0.44 and 0.67 deg at tt and 0.54 and 0.61 deg
at ss_hot, so the prediction is 25% and 21% low at tt and 38% and 48% low at
ss_hot. The prediction carries the 10 fF allowance and the bench does not,
so the two are not read on quite the same circuit. At tt the twelve seeds
with the allowance (0.62 and 0.75 deg) sit close to the 200 without it, and
ss_hot has not been run with the allowance. The sizer's sigma
rows still rest on prediction, because its
confirmation runs no mismatch. ``signoff run`` judges the four sigma rows on
40 seeds of the same bench.

Tests
-----

``tests/size.test`` holds the argument checks (each ends with one line, exit
code 2 and nothing written): among them a count of ``-counts`` far past and
just past the span of the search, every count at the top of its span taken,
an unbalanced brace, an unknown count answered with the list of the counts,
a count given twice, a frequency and bit counts that the benches do not run,
``-predict-only`` without a tag, and a tag that is not a plain word. The
command recorded in the JSON and the netlist is read back by a shell into the
words it was run with. A missing characterisation, one without mismatch and
one of another process, resistor level or kit each end with exit code 1,
naming ``make char``. ``-range 400`` is refused with earlier outputs left as
they were, and the second cut is written and marked as missing rows, every
row resting on prediction. The netlist's instances and the absence of ``m=``
and of any allowance are checked, and a 40-cycle transient at tt toggles
clk_out at every code.

Each row of the sizer is checked just inside and just past its limit on
made-up figures: the steps, the range against the request and against the
target, the supply current and sensitivity, y reach, both y rows, the settling
time and the four sigma rows. A whole-number limit gives a fractional margin.
The ranking is checked in both orders for full passes, for candidates that
miss only the y rows, and for a candidate that misses three rows by 10%
against one that misses two by 186%, where the one that misses two ranks
first. The predictor's
largest supply current and y excursion over the codes are checked against a
hand calculation with the largest at either code, the steps of a range that
runs backwards read negative, the limiting stage of a gain-limited and a
sizing-limited candidate is checked, and so are the worst-code and
worst-corner picks in both orders, the code-111 shift of the rising edge at tt
against a hand calculation (within 5%), the sigma against a hand calculation
from the Pelgrom coefficients, and the eq. 11 form against a hand calculation.
The two hand calculations of the shift and the sigma use the second cut with
3 gain units, because with 2 units and the junctions its y stops at 1.61 V at
code 111, which they do not model. One unit's drain junction at tt is held to
a hand calculation from the recorded characterisation (1.611 fF, within
0.2%), and a context without the drawn drains or the junction reads fails.
The drawn drains are read from the leaf schematics, and a schematic whose
drain area is missing or garbled, or with two devices of one kind on Y,
fails.
These run with ``-predict-only`` where they do not test the confirmation. The
recorded characterisations are in ``tests/cases/size_char`` and the tt context
in ``tests/cases/size_context.tcl``.

The confirmation has its own tests. On made-up bench results, a step over its
limit, a sensitivity over its limit, an FFT read over its limit and a failed
measure each miss their row, and the ranking puts the better candidate first
in both orders, for a missed step and for two sensitivities that both pass.
Rows that the bench does not give (a sensitivity at tt and a y reach at
ss_hot predicted to miss) stay missed and marked as predicted, and a step that
the bench gives replaces the predicted one. The pick of the candidates for
the bench takes the best of each limiting stage whether the sizing-limited
or the gain-limited ones rank first, and a candidate without its limiting
stage fails it. The prediction error is checked
just past 25% in both directions. With ``tests/cases/fake_ngspice_phase`` in
place of ngspice for the phase bench, one run that fails stops the sizer with
exit code 1, one line naming the run's folder and nothing written. Recorded
bench figures (``tests/cases/phase_recorded.out``) reach the JSON and the
report, with the recorded supply figures (``tests/cases/supply_recorded.out``,
cut from a run of the choice at ss_hot) edited so that the sensitivity reads
0.45 ps/mV at code 101 on the falling edge, and every row in the JSON carries
what it rests on. A tagged run of another candidate leaves the run folders of
the first as they were.

``size-y-1`` compares the predicted y excursion of the earlier choice at tt
and ff_cold with the bench's figures with its junctions and fails, as above.
``size-confirm-7`` runs the supply bench on the earlier choice at ss_hot and
compares codes 000 and 111, both edges, with
the predicted sensitivity. Before the junctions, code 111 was within 5% and
code 000 24% and 26.5% low. With them, code 000 is 17% to 20% low and code
111 falling 17% low, but code 111 rising reads 0.229 against 0.436 ps/mV
(ratio 0.524; 0.437 ps/mV from two phase runs at the phase deck's 5 ps
step), so the test fails and stands as
``misses:test:size-confirm-7``. Why the rising edge of code 111 reads low
has not been studied yet.
