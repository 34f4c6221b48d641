Design review
=============

This page tracks the findings against the plan for the phase shifter and its
sizer, with the status of each in this repository. Findings R1 to R10 come from
the first review of the plan, whose fixes are already in the plan, and S1 to S4
come from a second reading of the plan and specification. W1 to W4 come from the
plan's schematic runs with a 10 fF wiring allowance on every node, and V1 to V5
from the review of the plan as changed after those runs. O1 to O5 come from the
review of the output-stage change, J1 from the runs that put the drawn
junctions into the leaf schematics, L1 from the runs on the extracted leaves,
P1 to P5 from the review of the plan as changed for the leaves' parasitics,
T1 to T3 from the first runs of the tiled block, and X1 from a report of
runs on the extracted block (issue 46). The block is now tiled
and signed off on its extracted netlist, and the tests still to come are
named with the stage that will carry them.

.. list-table::
   :header-rows: 1
   :widths: 5 16 22 8 22 20 7

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - One minimum gate per bit makes the bank non-monotonic
     - At tt the 011 to 100 step is -31 ps and the range 40 deg. The
       0.42/0.84 um gate is 3.4 MOhm at mid-rail at ss, 1.62 V, -40 C
       (``switch_resistance.sh`` in ``build/study/swres_junctions`` gives
       3.25 MOhm, as the run without the EN inverter's junctions in
       ``build/study/swres`` did).
     - high
     - One gate unit per MIM unit (1, 2, 4), sized to conduct at mid-rail at
       ss, 1.62 V, -40 C. A 1.68/3.36 um unit gave 91, 133 and 55 deg at tt,
       ss_hot and ff_cold.
     - * step rows at every corner (planned, stage 3: ``skew size`` and
         schematic benches, stage 4: block through ``signoff run``)
       * mid-rail on-resistance of the drawn unit (2 x 0.84/0.15 um NMOS,
         2 x 1.68/0.15 um PMOS) at ss, 1.62 V, 125 C and -40 C in
         ``doc/transmission_gate.rst``, from ``switch_resistance.sh``
         (run in ``build/study/swres_junctions``, the same as in
         ``build/study/swres``): 8.75 and 195 kOhm
       * crossing run at ss, 1.62 V, -40 C (planned, stage 7: corner
         crossings; see X1)
     - partly covered
   * - R2
     - The first cut is gain-limited, so the first model turned the wrong knob
     - At ff_cold, 8 down to 2 sizing units gave 45 to 61 deg where a 4x
       change was predicted. The prediction is about 4.6x low.
     - high
     - The predictor applies the delay equation to both stages and reports
       which one limits. The sizer also varies the gain, Cde, MIM-per-LSB and
       buffer counts, and picks the regime.
     - * prediction study at tt for both topologies (planned, stage 5:
         ``skew verify`` and prediction study)
       * sizer test that the reported limiting stage is right and that the
         slopes against its count agree in sign and within 25% (planned,
         stages 3 and 5)
     - planned
   * - R3
     - The steps shrink toward the top codes
     - At ss_hot the seven steps fall from 1.45 to 0.48 LSB, so step_min
       fails.
     - high
     - The sizer evaluates all eight codes at every corner. Linearity comes
       from the regime, and the gain-limited cut gave 0.57 to 1.38 LSB at
       ss_hot.
     - * step_min and step_max at every corner (planned, stage 3: schematic,
         stage 4: extracted)
       * crossings (planned, stage 7: corner crossings)
     - planned
   * - R4
     - Range at ff_cold and supply sensitivity at ss_hot pull against each
       other
     - The first cut gives 0.54 ps/mV at ss_hot (code 111) with 45.5 deg at
       ff_cold. Scaled to 55 deg it is about 0.61 ps/mV.
     - high
     - One constraint in the sizer, a short buffer chain and switches with
       real overdrive. Per-unit 1.68/3.36 um gates gave 0.435 ps/mV at ss_hot.
     - * supply bench at every corner (planned, stage 3: ``skew size`` and
         schematic benches)
       * sizer test that refuses a predicted ss_hot sensitivity over
         0.5 ps/mV (planned, stage 3)
     - planned
   * - R5
     - The bench window reads the start-up and loses the last edges
     - With 20 of 28 periods discarded, the ss_hot code-111 falling edge
       (497 to 589 ps late) lands after the record ends and ngspice errors.
       The x2 mean reads 0.65 to 0.72 V against 0.80 V settled.
     - high
     - Discard five Rf(Cde + bank) time constants at the slowest corner and
       simulate one spare period. Pair edges within one period, and fail on a
       late or missing edge and on x2 drift between windows.
     - * the clocked decks start from the steady state recorded in
         ``benches/steady.json`` and settle for 1.2 Rf (Cde + bank) at
         ss_hot, or, for a netlist or corner without a record, for five
         Rf (Cde + bank) at ss_hot from the operating point, both written by
         ``skew size`` into ``build/netlist/phase_bench.spice``, and simulate
         one spare period (``doc/phase_bench.rst``, Settling)
       * ``tests/phase.test`` on a stand-in with known delays: an output too
         slow to follow, an output that never moves and an x2 mean drifting
         3.1 mV each give a failed measure, and 2.9 mV passes. A steady
         delay just past one period is read as the delay less a period,
         which stands as ``misses:test:phase-fail-4``
       * every clocked deck shares that window and pairing
         (``benches/clocked.inc``), and ``tests/benches.test`` gives the
         same failures in the mc, supply and bias decks. In ``signoff run`` at d3af936 on the
         schematic no run of any bench failed a measure (``doc/phase_shifter.rst``)
     - partly covered
   * - R6
     - An open Rf is not caught by the rows first named
     - The DC x2 bias reads 0.498 of VDDA, inside the nominal 0.458 to 0.504.
       The range grows (tt 94 deg, ff_cold 60 deg), and at ss_hot code 111
       stops toggling and ngspice errors.
     - medium
     - Catch it with the running x2 mean (0.19 to 0.21 of VDDA against 0.46)
       and the x2 impedance at 1 kHz (about 4 kOhm, over 100 MOhm open). A
       missing edge is a failed measure.
     - * ``bias_running`` (0.42 to 0.55 of VDDA) and ``x2_impedance`` (at
         most 3000 ohm) in ``signoff run`` at d3af936, met by the schematic. On a copy of the
         netlist with Rf open the running x2 mean reads 0.76 to 0.96 of
         VDDA with output edges missing, and the impedance 2.0e8 to 3.3e8 ohm
         at every corner (``benches/study/bias_faults.tcl``, run
         ``build/study/bias_faults``; ``doc/phase_shifter.rst``). In this
         design the running bias rises instead of collapsing, because x2
         is AC-coupled and charges away from the trip point
       * feedback_resistor_open fault entries (planned, with the tiled block)
     - partly covered
   * - R7
     - A quarter-width gain PMOS raises the range, and Av catches it thinly
     - The range rises (tt 72 to 120 deg, ff_cold 45 to 100 deg). Av falls at
       tt (8.9 to 7.4) but rises at ff_cold (7.7 to 7.8).
     - medium
     - Catch it with the stopped x2 bias (0.435, 0.461 and 0.412 under the
       fault, outside a 0.45 to 0.52 window at tt and ff_cold) and with Av.
     - * ``bias_stopped`` (0.45 to 0.55 of VDDA) and ``gain_av`` (at least
         7.0) in ``signoff run`` at d3af936, met by the schematic. With the gain PMOS at a quarter
         width on a copy of the netlist, the stopped bias reads 0.441 and
         0.419 at tt and ff_cold and Av 6.69 and 5.66 at tt and ss_hot, each
         past its limit, while Av rises to 7.89 at ff_cold
         (``benches/study/bias_faults.tcl``, run ``build/study/bias_faults``)
       * gain_pmos_quarter fault entries (planned, with the tiled block)
     - partly covered
   * - R8
     - The Miller kick drives y past the rails
     - At ff_cold, code 111, y swings from -0.69 V to 2.27 V on a 1.98 V
       VDDA. That forward-biases the gain NMOS drain in the deep n-well.
     - medium
     - Project rows hold y within 0.3 V of the rails at every corner, and the
       sizing must meet them.
     - ``y_over_rail`` and ``y_under_rail`` on ``phase.y_over_rail_v`` and
       ``phase.y_under_rail_v``, each at most 0.3 V, in ``signoff run`` at d3af936. On the
       schematic y stays within 0.186 V over VDDA but goes 0.329 V under VSS
       at ff_cold and 0.315 V at tt, so ``y_under_rail`` stands open
     - open
   * - R9
     - The Monte Carlo budget was optimistic
     - 12 tt_mm seeds gave 1.16 deg at a 72 deg range, which scales to about
       1.4 deg at the range the ff target needs, against 1.5 deg.
     - medium
     - A wider gain stage, and a budget taken from a 40-seed run.
     - * ``mc_sigma`` with 40 seeds in ``signoff run`` at d3af936: 0.586 deg at tt on the
         schematic
       * ``make mc`` with 200 seeds of the same bench (``build/mc``):
         0.588 deg at tt, 0.878 deg at ss_hot, and 0.850 and 1.183 deg on
         the rising edge
     - covered on the schematic
   * - R10
     - The resistor segment value was low
     - The model gives 10.9 kOhm at tt for a 0.35 x 10 um res_high_po
       segment with its heads, not 9.5 kOhm, and about 13 kOhm at ss_hot.
     - low
     - Take segment values from the model at each corner.
     - segment resistance at the three corners in ``doc/passive_units.rst``,
       from ``passive_units.sh`` (run in ``build/study/passive``): 5.94,
       6.89 and 5.12 kOhm for the 5 um segment at tt, ss_hot and ff_cold
     - covered
   * - S1
     - Phase rows average both edges, but only one edge samples
     - At ff_cold the mean is 52 deg, while the rising edge moves 136 ps and
       the falling edge 96 ps (43 deg).
     - high
     - The rising edge of clk_out samples, as named in the port table of
       doc/phase_shifter.rst. The phase bench adds rising-edge range and step
       rows from its crossings.
     - ``range_rise``, ``step_min_rise`` and ``step_max_rise`` in ``signoff run`` at d3af936.
       The schematic's rising edge has 0.616 to 1.415 LSB steps at ss_hot
       but 44.58 deg of range at ff_cold, where the mean edge has 45.73 deg,
       so ``range_rise`` stands open
     - open
   * - S2
     - The supply bench runs only codes 000 and 111
     - The limit is the largest over codes. At ss_hot code 110 can be worst
       (0.51 against 0.48 ps/mV).
     - high
     - The supply bench runs all eight codes and reports the largest absolute
       sensitivity.
     - ``benches/supply.sp`` in ``signoff run`` at d3af936: all eight codes and both edges,
       0.441 ps/mV at most, at ss_hot. ``tests/benches.test`` checks its
       pick at a middle code on the falling edge and between unequal codes
       in both orders
     - covered on the schematic
   * - S3
     - The mismatch budget was taken at tt only
     - 1.20 deg at tt on an 88 deg range (1.36% of the shift). At ss_hot the
       same design shifts 131 deg, about 1.8 deg against 1.5 deg.
     - high
     - The sizer constrains predicted sigma at ss_hot, scaling the gain stage,
       bank, Cde and sizing stage together. 40 ss_hot seeds are run on the
       schematic before layout.
     - * ``mc_sigma_ss`` and ``mc_sigma_ss_rise``, 40 seeds at ss_hot, in
         ``signoff run`` at d3af936: 0.867 and 1.135 deg on the schematic
       * ``make mc``, 200 seeds at ss_hot: 0.878 and 1.183 deg
       * the sizer's predicted ss_hot sigma, which reads 38% and 48% low
         against those (``misses:size:sigma_prediction``)
     - covered on the schematic
   * - S4
     - With clk_in stopped, supply ripple toggles clk_out
     - 50 mVpp at 20 MHz on VDDA gives 1.59 to 1.80 V peak-to-peak on clk_out
       and four crossings per 100 ns at every corner, clock level and code.
     - medium
     - The port table states that clk_out is not a valid clock while clk_in
       is stopped and until the bias has settled, and the datasheet carries
       the same line. No output hold is planned.
     - * study deck benches/study/stopped_ripple.sp with
         benches/study/stopped_ripple.sh (run with the leaves' junctions in
         ``build/study/stopripple_junctions``, and the same figures without
         them in ``build/study/stopripple``)
       * datasheet line (planned, stage 6: views and datasheet)
     - open
   * - W1
     - The top steps compress at ss_hot once wiring is counted
     - First cut with 10 fF on every node: steps 0.46 to 1.57 LSB at ss_hot.
       The code-111 delay was about 670 ps of the 800 ps period, so y
       reached only 1.36 V of 1.62 V before the next kick.
     - high
     - One inverter in each buffer, and a sizer that carries the wiring
       allowance and requires y to finish its swing before the next edge.
       The second cut gave 0.57 to 1.48 LSB.
     - * the sizer's y reach row, and the step rows of ``benches/phase.sp``
         in the sizer's confirmation with the allowance on a copy of the
         netlist and the leaf junctions (``make size``, run ``build/run/size-confirm-input6_sizing7_gain6_output2_cde56_rf2_bank2-4-8_gates1_neutral0_wiring10f-ss_hot``):
         the choice gives 0.55 to 1.44 LSB (mean) and 0.59 to 1.43 LSB
         (rise) at ss_hot. Without junctions, at commit d463357, the
         second cut gave 0.46 to 1.59 and 0.49 to 1.54 LSB in the same
         bench (``doc/sizing.rst``)
       * the step rows in ``signoff run`` at d3af936, on the schematic without the allowance:
         0.638 to 1.384 LSB (mean) and 0.616 to 1.415 LSB (rise) at ss_hot
       * the same rows after extraction (planned, with the tiled block)
     - partly covered
   * - W2
     - The supply sensitivity fails once wiring is counted
     - First cut with 10 fF on every node: 0.56 ps/mV for the mean edge and
       0.64 ps/mV for the rising edge at ss_hot.
     - high
     - The same shorter chain, and a sizer constraint from the total delay at
       ss_hot over all codes. The second cut gave 0.39 and 0.41 ps/mV.
     - * the sizer's confirmation runs ``benches/supply.sp`` at ss_hot, both
         supplies 50 mV up and down, over all codes and both edges
         (``make size`` with the leaf junctions, run ``build/run/size-confirm-input6_sizing7_gain6_output2_cde56_rf2_bank2-4-8_gates1_neutral0_wiring10f-ss_hot_supply``):
         0.455 ps/mV for the choice at code 111, rising edge. Without junctions, at commit d463357, the second cut gave
         0.416 ps/mV
       * the sizer's constraint on the predicted ss_hot sensitivity
         (``doc/sizing.rst``)
       * ``benches/supply.sp`` in ``signoff run`` at d3af936: 0.441 ps/mV at ss_hot on the
         schematic
     - partly covered
   * - W3
     - The rising edge alone fails the Monte Carlo sigma
     - First cut, 40 seeds: the rising-edge code-111 shift had a sigma of
       1.53 deg at tt and 1.52 deg at ss_hot, against 1.16 and 1.08 deg for
       the mean edge.
     - medium
     - The mc bench reports both edges, each held to 1.5 deg at tt and at
       ss_hot. The shorter chain gave 0.96 and 1.12 deg.
     - * the sizer's predicted sigma for both edges at tt and ss_hot, held to
         1.5 deg in its rows (``make size``: 0.44 and 0.67 deg at tt, 0.54
         and 0.61 deg at ss_hot for the choice)
       * 12 tt_mm seeds of the choice with the leaf junctions in
         ``benches/study/sized_mc.tcl`` (run
         ``build/study/mcchoice_junctions``): 0.62 deg (mean) and 0.75 deg
         (rise). The phase bench does not run mismatch, so the confirmation
         keeps the predicted sigma
       * ``mc_sigma_rise``, ``mc_sigma_ss`` and ``mc_sigma_ss_rise`` with
         40 seeds in ``signoff run`` at d3af936: 0.821 deg at tt and 0.867 and 1.135 deg at
         ss_hot on the schematic; 200 seeds of ``make mc`` give 0.850,
         0.878 and 1.183 deg
     - partly covered
   * - W4
     - The Miller kick drives y below ground at ff_cold
     - Every point tried drives y 0.45 to 0.57 V below ground at ff_cold,
       code 111. A 4-unit sizing inverter gets -0.34 V but pushes the first
       ss_hot step to 1.6 LSB.
     - medium
     - None found yet. The sizer holds the y rows as a constraint and reports
       the nearest candidate when nothing meets them.
     - * ``y_over_rail_v`` and ``y_under_rail_v`` of ``benches/phase.sp`` in
         the sizer's confirmation with the leaf junctions (``make size``, runs
         ``build/run/size-confirm-input6_sizing7_gain6_output2_cde56_rf2_bank2-4-8_gates1_neutral0_wiring10f-CORNER``): the choice keeps y within
         0.22 V of both rails at every corner. Without junctions, at commit
         d463357, the second cut went 0.54 V below VSS at ff_cold
       * the sizer's y rows and its report of the nearest candidate
         (``doc/sizing.rst``)
       * ``y_under_rail`` in ``signoff run`` at d3af936: on the schematic without the
         allowance y goes 0.329 V under VSS at ff_cold and 0.315 V at tt,
         so the row stands open
       * the same rows after extraction (planned, with the tiled block)
     - open
   * - V1
     - The y constraint had no way out
     - Settled, the second cut drives y 0.49 V below VSS at tt and 0.56 V at
       ff_cold. A sizer that refuses writes no netlist and stops CI.
     - high
     - The sizer writes the nearest candidate with its misses marked and
       refuses only a range no candidate reaches. The y rows may stand on the
       pending list while unmet. A neutralising capacitance from a to y, or
       capacitance added at y, is tried with its ss_hot cost.
     - * ``size-run-4`` in ``tests/size.test``: the plan's second cut,
         given with ``-counts``, misses rows and is still written, marked in
         the report and in ``build/size/miller-second.json``
       * ``-range 400`` is the only refusal (``size-run-3``)
       * ``y_over_rail`` and ``y_under_rail`` in ``signoff run`` at d3af936, with
         ``y_under_rail`` on the pending list while the schematic misses it
     - partly covered
   * - V2
     - The analytic supply sensitivity over-predicts the top codes
     - At ss_hot, code 111, eq. 7's supply term scaled by the whole delay
       predicts 0.50 ps/mV where the rising edge measured 0.378 ps/mV.
     - medium
     - Model the stall apart from the plain stages, including the output
       inverter's threshold on the slow ramp at y. Rank with the analytic
       figure and choose from the simulated one.
     - * ``skew::predict`` runs each stage at the shifted supplies, and the
         stall's ramp ends at the output inverter's own trip point on VDD
         (``doc/sizing.rst``)
       * ``size-confirm-7`` in ``tests/size.test`` runs ``benches/supply.sp``
         at ss_hot (both supplies 50 mV up and down) on the earlier
         choice (input 3, sizing 7, gain 6, output 4, Cde 64) with its
         junctions, and compares codes 000 and 111, both edges, with the
         prediction. Code 000 and the falling edge of code 111 are within
         17% to 20%, and the rising edge of code 111 reads 0.229 against
         0.436 ps/mV, which stands as ``misses:test:size-confirm-7``
       * the sizer chooses from the simulated sensitivity (``make size``:
         predicted 0.453 ps/mV, simulated 0.455 ps/mV)
     - partly covered
   * - V3
     - The second cut's figures came from unsettled records
     - With Cde at 40 units, Rf(Cde + bank) is about 23 ns at ss_hot. At
       52 ns the x2 mean still moved 24 mV between 8 ns windows.
     - medium
     - The sizer holds the settling time within the benches' budget through
       Rf and Cde. One extracted run is timed before the bench set is fixed.
     - * the sizer picks the largest Rf whose 5 Rf (Cde + bank) at ss_hot
         stays within 75 ns, and prints the settling row
         (``doc/sizing.rst``)
       * the x2 drift check of ``benches/phase.sp`` (3 mV between the 8
         periods before the window and the window; ``phase-fail-3`` in
         ``tests/phase.test``). The choice drifts 0.94 mV at ss_hot
         with the leaf junctions (``build/run/size-confirm-input6_sizing7_gain6_output2_cde56_rf2_bank2-4-8_gates1_neutral0_wiring10f-ss_hot``)
       * the whole ``signoff run`` at d3af936 on the schematic, 92 ngspice
         runs and about 38 CPU-minutes: 4 min 49 s on 8 cores and
         19 min 39 s held to 2 cores (``doc/phase_shifter.rst``, CI time);
         the extracted block is not timed yet
     - partly covered
   * - V4
     - One absolute voltage limit cannot hold y at three supplies
     - A y_max limit of 1.92 V fails ff_cold's 2.24 V, which is only 0.26 V
       over its 1.98 V rail.
     - low
     - Report the excursion relative to the rails (``y_over_rail_v``,
       ``y_under_rail_v``), each at most 0.3 V.
     - ``y_over_rail`` and ``y_under_rail`` in ``signoff run`` at d3af936, each at most 0.3 V
       from its own rail at every corner
     - covered
   * - V5
     - Own rows with limits from a settled run would ease the specification
     - A limit taken from a settled schematic run either eases the
       specification or fails on margins that extraction is expected to eat.
     - low
     - The rising-edge and ss_hot Monte Carlo rows use the specification's
       limits, and only the bias and gain rows take theirs from a run.
     - the rows as written in ``signoff/phase_shifter.toml`` and
       ``doc/phase_shifter.rst``: the Monte Carlo and rising-edge rows at
       the specification's limits, and the bias and gain limits with the
       runs of the nominal design and its two faults beside them
     - covered
   * - O1
     - The variants without an input inverter were measured from an ideal source
     - With the reference driver (1 then 3 buffer_inverter units on VDD,
       10 fF on the pin) at ss_hot the first rising step is 1.508 LSB, where
       an ideal 30 ps source gave 1.449 LSB, and the code-111 rising delay
       grows from 497 to 516 ps.
     - high
     - The clk_in port defines the reference driver, used by every bench and
       by the sizer's confirmation, and the datasheet states it with the
       pin's input capacitance.
     - Open. The benches still drive clk_in from an ideal pulse with 30 ps
       edges (``benches/clocked.inc``). The driver comes with the next design
       step (two output inverters, a reference driver on clk_in and a chain
       that never inverts), and the datasheet's pin table with the views.
     - open
   * - O2
     - A driver on a supply of its own hides supply sensitivity
     - At ss_hot, code 111, falling edge, 0.419 ps/mV with the driver's supply
       held, against 0.490 ps/mV with it moved with VDD.
     - high
     - The supply bench moves the driver with VDD.
     - Open, with O1: ``benches/supply.sp`` moves VDD and VDDA of the block,
       and there is no driver yet to move.
     - open
   * - O3
     - The output polarity followed the sizer's choice and no row could see it
     - With the input inverter kept and two output inverters, clk_out rises
       616 ps after clk_in at tt, code 000, against 162 ps without the input
       inverter, and range, steps, FFT and sigma read the same.
     - high
     - clk_out is in phase with clk_in at code 000, the count of inversions
       is even, and the netlist writer refuses an odd count.
     - Open. Today's netlists have one input and one output inverter, four
       inversions in all, so the chain does not invert, but
       ``skew::size::netlist`` does not check the count. The refusal and its
       test come with the two-inverter output stage.
     - open
   * - O4
     - No two-inverter variant met every row, and the budgets were stale
     - Input 3 misses the sensitivity (0.549 to 0.555 ps/mV), no input with
       gain 6 misses the rising step with the driver (1.508 LSB), and no
       input with gain 7 leaves 1.4 deg of ff_cold range over 45.
     - medium
     - A gain strength finer than a whole unit (a half-width gain leaf), the
       budgets quoted with the driver, and three recorded attempts for any
       row that stays short.
     - Open. The half-width gain leaf and the shared-drain units are the
       leaves issue, and the search on them is the output-stage step after
       the confirmation on the extracted leaves.
     - open
   * - O5
     - With the clock stopped, every output stage idles at its trip point
     - The stopped block draws 0.72 mA at ff_cold with two output inverters
       (0.52 mA with one), with clk_out at 0.92 V.
     - medium
     - The first output inverter's trip point sits away from the gain
       stage's, so that yb and clk_out rest at a rail, and the bias bench
       measures the stopped current.
     - * ``benches/bias.sp`` prints ``idd_stopped_ma`` at codes 000 and 111,
         without a row
       * the stopped-clock study (``doc/stopped_clock.rst``) measured clk_out
         at 0.84 to 0.92 V and 51 to 155 uA in the output buffer on the
         schematic
       * the output inverter with a skewed trip point is not drawn yet (the
         leaves issue)
     - partly covered
   * - J1
     - The leaf schematics carried no junction capacitance
     - No leaf schematic gave AD, AS, PD or PS, and the kit's subcircuit
       defaults them to 0. With the extracted leaves' values, the earlier
       choice's ss_hot code-000 rising delay grows from 224 to 264 ps and its
       largest ss_hot mean step from 1.44 to 1.508 LSB, which fails.
     - high
     - The leaf schematics carry their drawn junctions from a generator that
       reads the leaf geometry, the characterisation measures Cj per area and
       perimeter, and the predictor puts Cdb into eq. 9.
     - * ``tests/junction.test``: the committed ``cells/*.spice`` are the
         output of ``layout/leaf/junctions.tcl`` (``junction-generated-*``),
         and ``junction-extract-1`` draws the leaves in a scratch copy, runs
         ``signoff extract`` and holds every MOSFET's AD, AS, PD and PS to
         the extraction within 2%
       * the junction read of ``skew characterise`` against a second AC deck
         (``tests/cases/drain_junction_read.sp``, all twelve figures within
         0.9%) and a hand calculation from cjs, mjs and pbs
         (``doc/characterisation.rst``)
       * ``size-hand-3`` in ``tests/size.test``: one unit's Cdb in the
         predictor against a hand calculation, 1.611 fF at tt
       * the sizer's confirmation with the junctions, and the earlier choice
         run again with them (``-tag old_choice``: 264 ps, 1.508 / 1.449 LSB,
         0.437 ps/mV; ``doc/sizing.rst``)
     - covered
   * - L1
     - The sizer confirmed on leaf schematics with a flat 10 fF a node
     - With every leaf subcircuit of the choice replaced by its own
       ``signoff extract`` netlist (rc), the code-000 rising delay at tt
       grows from 125.5 to 221.6 ps, and at ss_hot y stops completing its
       swing at code 111, so the largest mean step becomes 1.566 LSB. The
       leaves add 36.6 fF on x1 and 24.3 fF on x2.
     - high
     - The sizer confirms on a netlist of the extracted leaves with in-array
       MIM parasitics and the floorplan's wiring, and the predictor carries
       plate capacitance, leaf resistance and each junction at the bias it
       sweeps on its edge.
     - Open. The confirmation on the extracted leaves and the predictor with
       the leaves' parasitics are the next two issues after the tiler, and
       the test that holds the confirmation netlist to the extracted block
       within 2 deg and 0.05 LSB comes with them. Until then the sizer
       confirms with the 10 fF allowance (``doc/sizing.rst``).
     - open
   * - P1
     - The CI budget breaks, and the named lever was already ruled out
     - ``.ci/run`` took 29.9 min on 2 cores with 38 CPU-minutes of
       ``signoff run``. Extraction costs 2.16 times, and the fault entries
       and the stretch and code-change benches add about as many periods
       again. The settling count (68 periods of 77 in every transient) could
       not be cut by the rule, because the ss_hot tail is 0.19 deg off after
       68 periods, and the x2 drift check cannot see a tail of 0.5 mV a
       window.
     - high
     - Start each transient near its steady state, set the settling count by
       measurement, and time every new bench and fault run on an extracted
       run before its length is fixed.
     - * the settling table in ``doc/phase_bench.rst`` (``benches/study/settling.tcl``,
         runs in ``build/study/settling*``): from the operating point no
         count up to 68 periods holds 0.1 deg, 0.01 LSB and 0.005 ps/mV of
         a 400-period run at ss_hot, because the off units' bank plates
         float, which stands as ``misses:bench:settling``
       * ``make steady`` records x1, x2, y and the bank plates after 1600
         periods in ``benches/steady.json``; runs at its corners start there
         by ``.ic`` and settle for 1.2 Rf (Cde + bank) at ss_hot (17
         periods), and ``signoff run`` then reads every phase figure within
         0.0005 deg of the 1600-period runs (``tests/steady.test``,
         ``phase-steady-1`` to ``-4``, ``benches/study/steady_seeds.tcl``
         for mismatch seeds)
       * ``signoff run`` at 30f9323 takes 1 min 42 s on 8 cores against
         4 min 49 s at d3af936, and ``.ci/run`` on clean clones is timed on 8
         and 2 cores in ``doc/phase_shifter.rst`` (CI time)
       * not yet: the extracted block, the fault entries and the stretch and
         code-change benches are not timed, and the record must be made again
         on the extracted block once it exists
     - partly covered
   * - P2
     - The code-change row failed a glitch-free delay line
     - Changing from code 111 to 000 between the clk_in edges leaves one pulse
       of T/2 - (d111 - d000), 300 ps or 37.5% of the period at the 45 deg
       minimum range, so a 40% limit would stay open for good.
     - high
     - Judge each pulse against its ideal width T/2 + dB - dA from the
       settled delays of the same run, at least 0.9 of it.
     - Open. The code-change bench and its recorded-waveform tests come with
       the corner crossings.
     - open
   * - P3
     - The extraction loop would count the leaves' capacitance twice
     - The confirmation netlist already holds the extracted leaves (36.6 fF
       on x1, 24.3 on x2, 32.5 from x1 to x2), and the loop as first filed
       read each node's total extracted capacitance and grounded the
       coupling, while an x2 to y coupling is Miller-multiplied about nine
       times.
     - high
     - The loop takes only the wiring between leaves (node total less the
       leaves' own), keeps coupling as capacitors between the named nodes,
       and holds the result to the extracted block within 2 deg and
       0.05 LSB.
     - Open. The loop is part of the issue of the three circuit faults, and
       its check against the extracted block comes with it.
     - open
   * - P4
     - The output-stage step still sized on the schematic with the allowance
     - Its starting design held 0.008 LSB and 0.9 deg with 10 fF a node,
       while the extracted leaves moved the first ss_hot step by 0.18 LSB and
       the ss_hot code-000 delay by 125 ps.
     - high
     - End that step and file it again on the confirmation netlist, once the
       ripple study says which stages the next step builds.
     - Open. The step is filed after the confirmation on the extracted
       leaves and the stretch study; no search has been run on the
       schematic for it here.
     - open
   * - P5
     - The views' record lacked their data
     - signoff's ``values.csv`` holds one figure a row, corner and netlist,
       so the Verilog model's per-code delays and the datasheet's per-code
       plots and Monte Carlo histograms had no source.
     - medium
     - ``skew views`` collects every figure the decks print from the run's
       kept logs into a committed ``views/figures.csv`` that CI compares with
       each run.
     - Open. It comes with ``skew views``; the model's delays against that
       record under iverilog are its test.
     - open
   * - T1
     - The extracted block started from the schematic's steady state
     - In the first whole ``signoff run`` of the tiled block (on a layout
       that differed from the committed one only in its supply straps; later
       runs have overwritten its folder), the x2 drift check failed in every
       run of the phase,
       supply, bias and mc benches, so every row but area, Av and the x2
       impedance read "not measured". The record in ``benches/steady.json``
       was of the schematic, whose x2 and bank plates settle elsewhere.
     - high
     - ``make steady`` records the extracted block, 500 periods from the
       schematic's recorded state, keyed to the netlist that the layout
       matches and naming the tile plan that drew it.
     - ``steady-record-1`` and ``steady-record-2`` hold the record to the
       netlist and to the tile plan of its counts; the x2 drift check of
       every run of ``signoff run`` on the extracted block.
     - fixed
   * - T2
     - The benches on the extracted block outgrew the CI budget
     - The same run took 32 min on 8 cores and 211 CPU-minutes, about 110
       minutes on 2 cores for the spec check alone. The extracted block has
       3,282 resistors and 728 capacitors, and ngspice ran two threads a run.
     - high
     - ``clocked.inc`` sets ``.option klu`` and one thread a run. The delays
       of a two-code phase run agree to 0.001 ps (``doc/phase_bench.rst``,
       Solver).
     - The CI times on 8 and 2 cores in ``doc/phase_shifter.rst``.
     - fixed
   * - T3
     - The supply networks of the extracted block slow it
     - On that first extraction, a copy of the tt phase deck for codes 000
       and 001 read 276 ps at code 000. With every resistor of VSS, VDDA and
       VDD merged away in a copy of the netlist it read 240 ps. VSS alone
       accounts for 16 ps, VDDA for 11 to 15 ps and VDD for 7 to 8 ps (study
       copies in ``build/scratch_tile/timing``: A as extracted, C with the
       three supplies merged, E, F and G with one each, H on the layout with
       the supply straps).
     - medium
     - The rails are now fed from both ends, VSS through spines with two via1
       at every joint, which gained 4 ps. Where the rest lies (leaf rails and
       taps, contacts, the wells' resistance in the extraction) has not been
       found.
     - The extracted block's figures in ``signoff run``; the confirmation on
       extracted leaves (issue 34) will carry the leaves' share.
     - open
   * - X1
     - Clock source and two crossings
     - Issue 46, not rerun here: inv_4-driven clk_in fails range_rise at
       ff_cold; steps fail at ss, 1.62 V, -40 C and ff, 1.98 V, -40 C
     - high
     - Documents narrowed; circuit not repaired
     - O1, todo:study:crossings
     - open

Second reading
--------------

S1 to S3 were judged by reading the plan and specification. Each now has its
rows in ``signoff run`` on the sized schematic, named in the table.

S1
   The receiver samples on one edge of clk_out, but the phase rows take the
   mean of the rising and falling delays. In the ff_cold example the mean of
   52 deg passes, while the falling edge alone moves 96 ps, which is 43 deg at
   1.25 GHz. We name the rising edge as the sampling edge and hold it to the
   same range and step limits in the rows ``range_rise``,
   ``step_min_rise`` and ``step_max_rise``.

S2
   The specification limits the largest absolute sensitivity over all codes,
   and nothing in the plan makes an end code the worst. In the example, code
   110 reaches 0.51 ps/mV at ss_hot while code 111 gives 0.48 ps/mV, so a bench
   that runs only codes 000 and 111 would pass a design that fails.
   ``benches/supply.sp`` runs all eight codes and both edges.

S3
   Sigma grows with the shift, so a budget set at tt is short at ss_hot.
   Note that signoff runs a row's mismatch samples at the typical corner unless
   the row names corners, so the locked mc_sigma row is judged at tt. We still
   hold the design to 1.5 deg at ss_hot with a project row (corners =
   ["ss_hot"], samples = 40, statistic sigma, max 1.5 deg), the rows
   ``mc_sigma_ss`` and ``mc_sigma_ss_rise``.

S4
   This case was simulated on the schematic in the stopped-clock study
   ("Stopped clock and supply ripple"), over twelve cases (three corners, clock
   held low and high, codes 000 and 111). The leaves carry their drawn
   junctions in that run, and a run without them gives the same figures.
   With clk_in stopped, Rf holds y at the trip point of the gain inverter, and
   the first output buffer stage has the same ratio, so clk_out rests at
   mid-rail (0.84 to 0.92 V) and the output buffer draws 51 to 155 uA from VDD
   even with quiet supplies. The ripple runs show that about 20 mV at y swings
   clk_out nearly rail to rail. We leave gating to the user, after this block,
   rather than add an output hold. The case stays open until the port table
   and the datasheet carry the line, and the reason of ``todo:view:datasheet``
   carries it.

Wiring allowance
----------------

W1 to W4 and V1 to V5 rest on the plan's own schematic runs (kit device
models, ideal capacitors for the allowance, no extraction). The failing
cases in their rows are quoted from those runs, and the covering figures come
from our own benches, in the sizer's confirmation with the allowance and in
``signoff run`` on the schematic without it. W4 stays open, because no point
tried so far holds y within 0.3 V of VSS at ff_cold without failing the first
ss_hot step, and the chosen schematic misses it at tt and ff_cold.
