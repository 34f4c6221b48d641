Phase shifter
=============

The phase shifter delays the receiver's sampling clock by one of eight steps set by a static 3-bit code. The clock enters on the VDD domain through one input inverter, is delayed in the VDDA domain and leaves through one output inverter on VDD again. In the VDDA domain a sizing inverter drives node x1, which is AC-coupled through Cde into x2, the input of a gain inverter. A feedback resistor Rf from y back to x2 biases the gain inverter at its own trip point. The Miller bank hangs across the gain inverter from x2 to y, one MIM unit and one transmission gate per unit, with 1, 2 and 4 units on code0, code1 and code2. Switching units in stalls x2 near the trip point while y slews, and that stall is the phase step (the Miller-capacitance phase shifter paper, Sections 2.2 and 2.3).

Every NMOS sits in deep n-well. The core (sizing inverter, gain inverter, Rf, switches) is one island on VDDA and the two buffer inverters are another on VDD, so that supply noise on the buffers does not reach the stall. Each buffer is a single inverter, because every stage in the chain adds its own supply dependence and its own mismatch to the delay. In the plan's schematic runs with 10 fF of wiring on every node, two-stage buffers pushed the code-111 delay at ss_hot to about 670 ps of the 800 ps period, and that compressed the top steps and raised the supply sensitivity (design review, W1 and W2).

Leaf cells
----------

The block is tiled from leaf cells drawn in ``layout/leaf/``, each with its own schematic in ``cells/`` and its own taps. The transistor leaves share the tile pitch of ``doc/tile.rst``, and the capacitor and resistor leaves have pitches of their own, given there too. The sizer picks how many of each are placed, and a count is always repeated instances.

.. list-table::
   :header-rows: 1

   * - leaf
     - devices (W/L in um)
     - state
   * - sizing_inverter
     - NMOS 1.0/0.15, PMOS 2.0/0.15
     - drawn, signed off on its own
   * - gain_inverter
     - NMOS 1.0/0.15, PMOS 2.0/0.15 (length chosen in ``doc/gain_length.rst``)
     - drawn, signed off on its own
   * - buffer_inverter
     - NMOS 1.0/0.15, PMOS 2.0/0.15 (the input and output inverters, one stage each)
     - drawn, signed off on its own
   * - transmission_gate
     - pass NMOS 2 x 0.84/0.15, pass PMOS 2 x 1.68/0.15, complement inverter NMOS 0.42/0.15 and PMOS 0.84/0.15 (``doc/transmission_gate.rst``)
     - drawn, signed off on its own
   * - mim_unit
     - one cap_mim_m3_1 of 2 x 2 um (``doc/passive_units.rst``)
     - drawn, signed off on its own
   * - feedback_resistor
     - one res_high_po_0p35 segment, l 5 um (``doc/passive_units.rst``)
     - drawn, signed off on its own

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - notes
   * - clk_in
     - input
     - VDD
     - rail-to-rail CMOS clock, 1.25 GHz. The block's bench figures are for
       an ideal rail-to-rail clk_in with 30 ps edges whose swing follows VDD
       (``benches/clocked.inc``). Slower edges shrink the range at ff_cold:
       with clk_in driven from a sky130_fd_sc_hd__inv_4, the rising-edge
       range at ff_cold fails its 45 deg row (design review X1).
   * - clk_out
     - output
     - VDD
     - delayed clock into a 10 fF load; the receiver samples on its rising edge
   * - code0, code1, code2
     - input
     - VDDA
     - static trim code, code0 is the LSB
   * - VDDA
     - supply
     -
     - sizing and gain inverters, Rf, switches and their inverters
   * - VDD
     - supply
     -
     - input and output buffers
   * - VSS
     - ground
     -
     - one ground for both domains

Layout
------

.. image:: phase_shifter_layout.png
   :alt: the tiled phase shifter, buffer island on the left, core island in the middle, MIM array on the right

``make tile`` builds the block from the leaves with ``build/tile.tcl``, the tile plan that ``skew size`` writes from ``templates/tile.tcl.tpl`` (``bin/skew tile`` writes it again from ``build/size/miller.json``). The picture is ``make picture`` (``layout/picture.py``) on the ``build/layout/phase_shifter.gds`` that this tile plan draws, with the wells, diffusion, poly and metals up to metal4 shown. The block is 104.12 x 40.80 um, 4244.8 um2 in ``signoff``'s bounding box, against the 12,000 um2 of the area row. From left to right:

.. list-table::
   :header-rows: 1

   * - region
     - size (um)
     - contents
   * - buffer island
     - 20.84 x 11.92 (deep n-well)
     - one row of 6 input and 2 output buffer_inverter units on VDD
   * - core island
     - 29.74 x 27.19 (deep n-well)
     - from the bottom: the two Rf segments, two rows of 7 transmission gates, and one row of 6 gain and 7 sizing units, all on VDDA
   * - bank array
     - 6.00 x 32.40
     - 14 MIM units in 2 columns and 7 rows, one bit a row in the order 2 1 2 0 2 1 2 from the bottom, with a row of dummies below and above
   * - Cde array
     - 30.00 x 32.40
     - 56 MIM units in 8 columns and 7 rows, in a ring of 30 dummies without corners

Each island has a closed n-well ring on its deep n-well edge (0.5 um outside to 1.6 um inside) with an n+ tap and a metal1 band of 1.0 um on the island's supply, and a closed p+ ring on VSS outside it. The islands are 7 um apart, over the 6.3 um deep n-well spacing. The leaf rows start 2.9 um inside the deep n-well, so that no leaf touches the ring's n-well and every n-well of a row reaches the deep n-well below it.

Within a row every pin is brought up on metal2 to a bus of its own net, one track above and one below the pin row, and an outer track above and below for a net whose bus must pass over the other group of the row. The enable pins of the switches run down on metal1 to a bus under the pass gates. Metal3 verticals take each net down to a channel under the block, where each of a, x1, x2, bank0 to bank2 and y has one metal2 track, in that order from the top. The pins clk_in, clk_out and code0 to code2 are the bottom ends of their verticals, and VDDA, VDD and VSS are labelled on the core's n-well ring, the buffers' n-well ring and the core's p+ ring. The nets a, x1, x2, y, bank0 to bank2 and rf1 carry labels in the top cell, so the extracted netlist keeps their names for the benches' probes and initial conditions.

The MIM units of a column share their top-plate strap and the units of a row share their bottom plate, so each array is laid out by the nets of its plates. In the Cde array the columns are x2 and the rows x1. In the bank array every column is y and every row carries one bit, so that the 4x group is centred on the 2x and 1x groups. Each dummy unit has its bottom plate tied to its own top strap through a via3 beyond the plate's far edge, and LVS drops it as shorted. A dummy in the Cde ring's side columns has its strap tied to x1 on the metal3 bars that run along the plate ends. The bank array has dummies only above and below, because a dummy column beside it would share the bottom plates of rows of three different bits. Its left side faces the metal3 bars of the bit lines, and its right side the Cde array's left dummy column, 1.4 um away.

Every row's VDD rail runs on metal1 to the n-well ring at both ends, and every VSS rail to a metal2 spine at each end of the row, with two via1 on the rail and two on the p+ ring, which the spine reaches straight across the n-well ring. The largest average supply current of the phase bench is 1.36 mA, VDD and VDDA together at ff_cold on the extracted block. The kit's technology LEF allows 2.8 mA per um of metal1 and metal2 and 0.29 mA per via1 (average, at 90 C), so a 1.0 um ring carries 2.8 mA, a 0.48 um rail fed from both ends 2.7 mA, and the four via1 at the two ends of a VSS rail 1.16 mA. The rings and rails therefore hold the whole 1.36 mA. The four via1 of one row hold it only if that row draws less than 1.16 mA; the current of each row has not been measured apart, and the inverter row of the core, which carries the sizing and gain inverters, draws most of it.

``layout/check_layout.tcl`` (``make check-layout``, run by CI after ``make tile``) flattens the block in Magic and holds it to the floorplan: every NMOS inside deep n-well, a closed n-well ring on the edge of each island, a closed p+ ring outside it, and VDDA a pin of its own. It prints one line an item. It reads shapes and traces no net: the n+ tap in each n-well ring, the supply that a ring is tied to and a short between VDDA and VDD through another layer than the labelled one are left to LVS, and a p+ ring whose pieces meet only at a corner counts as open. DRC, LVS and extraction are ``signoff``'s, on the whole block (``signoff/phase_shifter.toml``). Two faults guard the layout in every ``signoff run``, each a patch of the tile template applied to a copy of the project, which ``make retile`` tiles again:

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - guard_ring_deleted
     - the core island drawn without its p+ ring
     - ``make check-layout``, which prints ``FAIL island 2 p+ ring: open``
   * - mim_spacing_cut
     - the first Cde unit drawn 0.3 um towards its dummy neighbour, 0.7 um between the MIM plates
     - ``drc`` (capm.2a, 0.84 um)

clk_out is a valid clock only while clk_in runs and after the bias at x2 has settled, which takes about five Rf(Cde + bank) time constants. For the plan's second cut (Cde 40 units, Rf 40 um) one time constant at ss_hot is 21 to 25 ns over the codes, calculated from 52.3 kOhm for Rf and 9.2 fF per unit scaled by 1.115 (the ss_hot values of ``doc/stopped_clock.rst``), so the bias settles in 107 to 126 ns. The sizer must shorten that through Rf and Cde to fit the benches' settling budget. While clk_in is stopped, every stage from x2 to clk_out rests near its trip point, so clk_out sits near mid-rail and follows supply ripple with false edges (``doc/stopped_clock.rst``). A clock gate must therefore be placed after this block, not before it.

Sampling edge
-------------

The specification's phase rows take the mean of the rising and falling delays. The two edges are set by the gain stage's pull-up and pull-down separately, so they can move by different amounts, and a sampler on one edge sees only that edge's range. The phase bench therefore also reports the range and the smallest and largest step of the rising edge of clk_out, held to the same limits as the mean. The Monte Carlo bench reports the code-111 shift of both edges, and the supply bench takes the largest absolute sensitivity over all eight codes and both edges, because the worst code need not be an end code where the top steps compress.

Rows of our own
---------------

These rows stand in ``signoff/phase_shifter.toml`` beside the locked specification. The rising-edge and ss_hot Monte Carlo rows use the specification's own limits.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - why
   * - ``range_rise``
     - ``phase.range_rise_deg``
     - at least 45 deg
     - range of the sampling edge alone
   * - ``step_min_rise``, ``step_max_rise``
     - ``phase.step_min_rise_lsb``, ``phase.step_max_rise_lsb``
     - 0.5 to 1.5 LSB
     - steps of the sampling edge alone
   * - ``mc_sigma_rise``
     - ``mc.shift111_rise_deg``
     - sigma at most 1.5 deg, 40 seeds at tt
     - the rising edge alone spread about 1.3 times as much as the mean edge in the plan's 40-seed runs (design review, W3)
   * - ``mc_sigma_ss``, ``mc_sigma_ss_rise``
     - ``mc.shift111_deg``, ``mc.shift111_rise_deg``
     - sigma at most 1.5 deg, 40 seeds at ss_hot
     - signoff runs mismatch at the typical corner, but the stall and its spread are largest at ss_hot
   * - ``y_over_rail``, ``y_under_rail``
     - ``phase.y_over_rail_v`` (highest y less VDDA), ``phase.y_under_rail_v`` (lowest y below VSS, as a positive number)
     - at most 0.3 V
     - the Miller kick through the bank must not forward-bias the gain NMOS drain in deep n-well or overstress the output inverter's gate oxide
   * - ``bias_stopped``
     - ``bias.x2_frac_stopped``
     - 0.45 to 0.55 of VDDA
     - catches a weak gain PMOS
   * - ``bias_running``
     - ``bias.x2_frac_running``
     - 0.42 to 0.55 of VDDA
     - catches an open Rf
   * - ``gain_av``
     - ``gain.av``
     - at least 7.0
     - catches a weak gain PMOS
   * - ``x2_impedance``
     - ``gain.x2_ohm``
     - at most 3000 ohm
     - catches an open Rf

The y rows are relative to the rails, because one absolute limit cannot serve three supplies. signoff fails a figure that meets a lone maximum only by being negative, so the phase bench prints 0 when y stays inside a rail.

The bias and gain rows exist to catch faults, so their limits come from runs of the sized design rather than from the specification. Each limit leaves the nominal design a margin at every corner and sits where a fault of the plan's sign-off table moves the figure. Both were read on copies of the netlist that ``make size`` writes, with the bias and gain benches at the three corners:

::

    tclsh benches/study/bias_faults.tcl build/netlist/phase_shifter.spice

(run folders in ``build/study/bias_faults/run``). The open resistor leaves out the first Rf segment, and the weak PMOS is the gain leaf's PMOS at 0.5 um, its drain and source areas cut to a quarter and their perimeters by 3 um.

.. list-table::
   :header-rows: 1

   * - design
     - corner
     - x2 stopped, 000 / 111
     - x2 running, 000 / 111
     - Av
     - x2 impedance
   * - nominal
     - tt
     - 0.4845 / 0.4845
     - 0.4861 / 0.4595
     - 7.98
     - 1322 ohm
   * - nominal
     - ss_hot
     - 0.5184 / 0.5184
     - 0.4967 / 0.4931
     - 8.24
     - 1491 ohm
   * - nominal
     - ff_cold
     - 0.4635 / 0.4635
     - 0.4827 / 0.4542
     - 7.36
     - 1224 ohm
   * - Rf open
     - tt
     - 0.4999 / 0.5000
     - 0.8333 / 0.7561, edges missing
     - 11.04
     - 2.7e8 ohm
   * - Rf open
     - ss_hot
     - 0.8983 / 0.9050
     - 0.8494 / 0.9568, edges missing, x2 unsettled
     - 0.001
     - 2.0e8 ohm
   * - Rf open
     - ff_cold
     - 0.5000 / 0.5000
     - 0.8424 / 0.7748, edges missing
     - 7.13
     - 3.3e8 ohm
   * - gain PMOS at a quarter
     - tt
     - 0.4409 / 0.4409
     - 0.3860 / 0.2842
     - 6.69
     - 1544 ohm
   * - gain PMOS at a quarter
     - ss_hot
     - 0.4667 / 0.4667
     - 0.3768 / 0.3262
     - 5.66
     - 2069 ohm
   * - gain PMOS at a quarter
     - ff_cold
     - 0.4193 / 0.4193
     - 0.4020 / 0.2893
     - 7.89
     - 1151 ohm

With Rf open, x2 has no DC path, so at the operating point it sits wherever the solver's conductances put it, and the stopped bias cannot see the fault at tt and ff_cold. With the clock running, x2 charges away from the trip point until the block stops toggling. Our study script prints the running x2 mean all the same (0.756 to 0.957 of VDDA above), but in ``signoff`` neither bias row is ever judged on this fault. The bias deck's figures rest on the edge-pairing measures, and with the output edges missing those measures find nothing, so ``signoff`` reports both rows as not measured. We checked that with ``signoff sim signoff/phase_shifter.toml bias --schematic --corner C`` on a copy of the project whose netlist has ``xrf0`` left out, at tt, ss_hot and ff_cold: at every corner both rows read "not measured" (out_rise and out_fall found nothing, and at ss_hot x2_settled too). The running-bias limits therefore do not guard this fault. The x2 impedance row catches it, at 2.73e8, 1.95e8 and 3.33e8 ohm (``signoff sim ... gain``, same copy), and Av falls to 0.001 at ss_hot. The weak PMOS pulls the trip point down: the stopped bias falls below 0.45 at tt and ff_cold, the running bias below 0.42 at every corner, and Av below 7.0 at tt and ss_hot, while at ff_cold Av rises, as design review R7 expected.

The margins of the nominal design are thinnest at ff_cold: 0.014 of VDDA on the stopped bias (27 mV), 0.034 on the running bias, and 0.36 on Av. Bias and Av are DC and low-frequency figures of the gain stage and Rf, which extraction should hardly move, but mismatch is not run on these rows. The x2 impedance limit is twice the largest nominal figure.

Figures, schematic and extracted
--------------------------------

``signoff run`` runs the phase, mc, supply, bias and gain benches on the extracted block at tt, ss_hot and ff_cold, with 40 mismatch seeds at tt and at ss_hot for the sigma rows, and judges every row there. The extracted column below is the whole ``signoff run signoff/phase_shifter.toml`` on the 8-core machine, on the tree committed as 582171b (``build/signoff/phase_shifter``), which took 8 min 1 s and 61 CPU-minutes; the 2-core CI run of 582171b below gave figures within 0.002 deg, 0.0004 LSB and 0.00001 ps/mV of it. The schematic column is ``signoff run signoff/phase_shifter.toml --only spec`` with the same benches on a copy of the project in ``build/scratch_schem`` whose block has ``layout = ""``, so that every bench runs on the netlist of ``make size``, started from the schematic's record of ``benches/steady.json`` as it stood before ``make steady`` recorded the extracted block. That run gave the same figures as the schematic run at 30f9323 to the digits of this table. Both runs are for the choice of ``make size``: input 6, sizing 7, gain 6, output 2, Cde 56, Rf 2 segments, bank 2/4/8. The values are signoff's ``spec/values.csv`` of each run, kept in ``doc/figures/`` and turned into this table by ``tclsh doc/figures/table.tcl doc/figures/schematic_values.csv doc/figures/extracted_values.csv doc/figures/table.rst``.

.. include:: figures/table.rst

The extracted block meets every row but three. The first step at ss_hot is 1.571 LSB, because the top steps compress where y no longer completes its swing: at code 111, y runs from 0.41 to 1.19 V on the 1.62 V supply. The FFT agreement stays short at tt and ss_hot (1.95 and 2.77 deg), for the reason that fails it on the schematic (one output inverter on y's slow ramp, design review O1 to O5). The supply sensitivity at ss_hot is 0.5024 ps/mV, just past 0.5, because it follows the ss_hot delay, which extraction lengthens (code 111 at 551 ps, mean edge). These three stand on the pending list with their figures. Extraction helps the rows that the schematic missed: the leaves' capacitance softens the Miller kick, so y stays within 0.1 V of the rails, and the ff_cold range is 47.99 / 45.34 deg (mean and rising edge) against 45.74 / 44.59 deg, because the ss_hot to ff_cold ratio falls from 2.4 to 1.65 (design review L1). The margins are thin: 0.34 deg on the rising range at ff_cold, 0.09 deg of sigma on the rising edge at ss_hot and 0.019 of VDDA on the running bias at ff_cold.

Monte Carlo
-----------

``make mc`` runs ``benches/mc.sp`` on the same netlist with seeds 1 to 200 at tt and ss_hot, each seed with the kit's mismatch models (``tt_mm``, ``ss_mm``) and ``.option seed``, as ``signoff`` runs its samples:

::

    tclsh benches/mc.tcl -samples 200 -jobs 4 tt ss_hot

It took 35 minutes on 4 cores (run folders in ``build/mc/run``, results in ``build/mc/mc.json``). These runs and the ``signoff run`` column are from d3af936, when every run settled 68 periods from the operating point; at 30f9323, from the recorded state, ``signoff run`` gives 0.589 and 0.829 deg at tt and 0.870 and 1.144 deg at ss_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - edge
     - mean
     - sigma, 200 seeds
     - sigma, seeds 1 to 40
     - sigma in ``signoff run``, 40 seeds
     - least to greatest
   * - tt
     - mean
     - 75.02 deg
     - 0.588 deg
     - 0.586 deg
     - 0.586 deg
     - 73.44 to 76.86 deg
   * - tt
     - rising
     - 75.07 deg
     - 0.850 deg
     - 0.821 deg
     - 0.821 deg
     - 72.92 to 77.29 deg
   * - ss_hot
     - mean
     - 109.03 deg
     - 0.878 deg
     - 0.867 deg
     - 0.867 deg
     - 106.56 to 111.82 deg
   * - ss_hot
     - rising
     - 107.71 deg
     - 1.183 deg
     - 1.135 deg
     - 1.135 deg
     - 104.74 to 110.85 deg

Our own runner and ``signoff`` agree exactly on the first 40 seeds, so they draw the same mismatch, and the 200-seed sigmas are 0.3% to 4.2% above the 40-seed ones. The means agree with the nominal code-111 phase of the phase bench (75.03 and 109.0 deg, mean edge). The rising edge spreads 1.35 to 1.45 times as much as the mean edge, and ss_hot 1.4 to 1.5 times as much as tt. The worst, 1.183 deg on the rising edge at ss_hot, leaves 0.32 deg below the 1.5 deg rows. The shifts of one seed at the two corners correlate at 0.97, so the two corners are not independent samples.

CI time
-------

One whole ``signoff run`` makes 92 ngspice runs: the phase, supply, bias and gain benches at the three corners, and 80 runs of the mc bench (40 seeds at tt and 40 at ss_hot). Together they hold 238 transients of one code each: 24 in the phase bench, 48 in the supply bench, 6 in the bias bench and 160 in the mc bench. Each run takes one thread. At d3af936 on the 8-core machine, quiet but for the run itself:

.. list-table::
   :header-rows: 1

   * - cores
     - wall time
     - spec check
     - DRC of the leaves
     - CPU time
   * - 8
     - 4 min 49 s
     - 288 s
     - 24 s
     - 37.6 min
   * - 2 (``taskset -c 0,1 signoff run signoff/phase_shifter.toml``)
     - 19 min 39 s
     - 1178 s
     - 100 s
     - 39.1 min

Both runs ended in ``SIGNOFF OPEN`` with the same figures. The settling count of the choice was then 68 periods (54 ns), well inside the sizer's 75 ns budget, so nothing was shortened.

Since 30f9323 the benches start from the steady state recorded in ``benches/steady.json`` and settle for 17 periods, so each transient holds 26 periods where it held 77 (``doc/phase_bench.rst``, Settling). The runs, the same 238 transients and the same rows, now take:

.. list-table::
   :header-rows: 1

   * - run
     - cores
     - settling
     - ``.ci/run`` on a clean clone
     - spec check of ``signoff run``
   * - af7422e
     - 2 (``taskset -c 6,7 .ci/run``)
     - 68 periods from the operating point
     - 29 min 54 s
     - 1081 s
   * - 30f9323
     - 2 (``taskset -c 6,7 .ci/run``)
     - 17 periods from the recorded state
     - 19 min 47 s
     - 407 s
   * - c9aedc2 (the previous measurement)
     - 8
     - 68 periods from the operating point
     - 12 min 33 s
     - 
   * - 30f9323
     - 8
     - 17 periods from the recorded state
     - 11 min 6 s
     - 110 s

On 8 cores most of ``.ci/run`` was then the tests, the characterisation and the sizer's confirmation, which still settles every candidate for 68 periods from its operating point. A whole ``signoff run`` alone took 1 min 42 s on 8 cores at 30f9323, against 4 min 49 s at d3af936. The 2-core run at af7422e shared the machine with a study that kept five other cores busy, and the runs at 30f9323 had it to themselves, so part of the 2-core gain may be the quieter machine. The spec check alone fell from 1081 to 407 s.

Since the block is tiled, the benches run on its extracted netlist, and ``signoff run`` also draws the block through DRC, LVS and extraction and plants the two layout faults. The first whole run on the extracted block took 32 min on 8 cores and 211 CPU-minutes with ngspice's default solver, two threads a run (design review T2), which would have put the 2-core run near two hours. With KLU and one thread a run (``doc/phase_bench.rst``, Solver) the same 238 transients take:

.. list-table::
   :header-rows: 1

   * - run
     - cores
     - ``.ci/run`` on a clean clone
     - ``make signoff`` within it
     - spec check
   * - 582171b
     - 8
     - 18 min 36 s, 87 CPU-minutes
     - 8 min 44 s, 67 CPU-minutes
     - 515 s
   * - 582171b
     - 2 (``taskset -c 6,7 .ci/run``)
     - 40 min 55 s, 74 CPU-minutes
     - 28 min 12 s, 56 CPU-minutes
     - 1682 s

Both ended in ``SIGNOFF OPEN`` with the figures of the table above. The extracted transients cost about 4.5 times the CPU of the schematic's (67 CPU-minutes for the whole run against 15 for the spec check on the schematic in ``build/scratch_schem``), from the block's 3,946 resistors even with KLU.The 2-core run had the machine to itself, and the 8-core run ran before it. The whole extracted ``signoff run`` on 2 cores stays under 45 minutes, so the settling was not shortened, and ``.ci/run`` leaves 19 minutes of the 60 on 2 cores.

