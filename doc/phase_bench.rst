Benches
=======

The block's benches are plain ngspice decks in ``benches/`` that instantiate
``phase_shifter`` by name, feed VDD and VDDA from ``{vdd}`` and load clk_out
with 10 fF, so ``signoff`` runs them as they stand. The sizer runs the phase
and supply decks to confirm its candidates (``doc/sizing.rst``). They take the
clock period, the settling counts and the recorded steady state from
``build/netlist/phase_bench.spice``, which ``skew size`` writes beside the
netlist (see Settling below).

Four of the decks run the block under a clock, and they share that part,
``benches/clocked.inc``. It holds the sources, the block and its load, and one
control loop that runs a transient for each entry of two vectors, the code
and the supply, which the including deck sets first. Each run is its own
transient. The clock starts at 100 ps with 30 ps edges. After the settling
count the loop measures 8 cycles (the window) and simulates one spare period
past them. Each delay is one ``trig``/``targ`` measure from the input edge to
the next output edge of the same sense. A measure's result keeps 7 digits, so
the difference of two measured instants would resolve only 0.1 ps after 400
periods (``phase-read-7`` reads non-round delays to 0.005 ps there). Only the 8 periods before the window, the window and the spare
period are kept. Under ``signoff`` and in the sizer, the deck's includes from
its own folder are read in, and the bench parameters come from the run.

.. list-table::
   :header-rows: 1

   * - deck
     - runs
     - figures
   * - ``phase.sp``
     - the eight codes at the corner's supply
     - range, steps, FFT agreement, current, duty cycle and y excursion,
       below
   * - ``mc.sp``
     - codes 000 and 111
     - ``shift111_deg`` (mean edge) and ``shift111_rise_deg`` (rising edge of
       clk_out), the code-111 delay less code 000's in degrees
   * - ``supply.sp``
     - the eight codes with VDD and VDDA both 50 mV above the corner's supply,
       then 50 mV below
     - ``sensitivity_ps_per_mv``, the largest absolute delay change per mV
       over the codes and both edges, with ``worst_code`` and
       ``worst_rising`` (1 for the rising edge of clk_out, 0 for the falling
       one); ``change_rise_K_ps_per_mv`` and ``change_fall_K_ps_per_mv``
       per code, signed (delay at the high supply less the delay at the low
       one). Where two codes tie, the lower one is named
   * - ``bias.sp``
     - codes 000 and 111 running, then the operating point of each with
       clk_in held low
     - ``x2_frac_running`` (the x2 mean over the window) and
       ``x2_frac_stopped``, both as a fraction of VDDA and printed once for
       each code, 000 first, so that ``signoff`` judges both; the stopped
       current ``idd_stopped_ma``, without a row
   * - ``gain.sp``
     - no clock, code 000; 1 A of AC current into ``xdut.x2`` at 1 kHz
     - ``av``, \|v(y)\| over \|v(x2)\|, the gain stage's gain with Rf
       and the bank in place; ``x2_ohm``, \|v(x2)\| per ampere. Since the
       injected current flows through Rf into y, ``x2_ohm`` is
       Rf/(1 + Av)

Phase bench
-----------

``benches/phase.sp`` measures the block's delay at all eight codes.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is read
   * - ``range_deg``, ``step_min_lsb``, ``step_max_lsb``
     - Each rising and falling clk_in edge in the window is paired with the
       next clk_out edge of the same sense at most one period later, at half
       the supply. The mean of the 8 rising and 8 falling delays is the code's
       delay, and its phase is taken from code 000's. The range is code 111's
       phase, and the steps are in LSB of range/7 (by its magnitude, so a
       range that goes backwards gives negative steps)
   * - ``range_rise_deg``, ``step_min_rise_lsb``, ``step_max_rise_lsb``
     - the same from the rising edges of clk_out alone, which the receiver
       samples on
   * - ``fft_error_deg``
     - The window is sampled at 1024 points a period (8192 points, exactly 8
       periods) with ``linearize`` and taken into a plot of its own, where
       ``fft`` with no window function gives clk_in and clk_out at their
       fundamental (bin 8). The code's phase is the lag between the two, from
       code 000's. The figure is the largest difference from the crossing
       read over the codes
   * - ``idd_max_ma``
     - the mean of the VDD and VDDA currents over the window, largest over
       the codes
   * - ``duty_min_pct``, ``duty_max_pct``
     - the share of the window's samples with clk_out above half the supply,
       smallest and largest over the codes
   * - ``y_over_rail_v``, ``y_under_rail_v``
     - the highest y less VDDA and the lowest y below VSS, over the window and
       the codes, and 0 when y stays inside the rail
   * - ``x2_drift_max_mv``
     - the change of the x2 mean from the 8 periods before the window to the
       window, largest over the codes

Per code the deck also prints ``delay_rise_K_ps``, ``delay_fall_K_ps``,
``phase_K_deg``, ``phase_rise_K_deg``, ``phase_fft_K_deg``, ``idd_K_ma``,
``duty_K_pct``, ``x2_frac_K`` (the x2 mean over VDDA), ``y_max_K_v`` and
``y_min_K_v``.

A circuit that does not do what is measured gives a failed measure, never an
ngspice error. An input edge with no output edge within one period fails
``out_rise`` or ``out_fall`` (and ``delay_in_rise`` or ``delay_in_fall``
where no output edge follows at all), and an x2 mean that moves by more than 3 mV
between the two windows fails ``x2_settled`` (a ``find`` placed past the end of
the run). Every one of these names is used again in the deck, so that
``signoff`` counts the figures as resting on them, and ``skew size`` reads the
failed measures from the log and marks the run as missing a row of its own. ngspice keeps
the last value of a failed measure, so the deck creates each name before the
first code, and the figures it still prints after a failure are not to be
read.

A delay that is longer than a period at every cycle cannot be told from one a
period shorter once the clock runs steadily, so the deck reads it as the
delay less a period, without a failed measure. The step rows see such a code
go backwards. This stands as ``misses:test:phase-fail-4``.

Settling
--------

Each run starts with the clock stopped, at the operating point, and the
bias at x2 then settles under the running clock. Until this change the
decks discarded five Rf (Cde + bank) at ss_hot, 68 periods for the choice,
which was 68 of the 77 periods of every transient. We measured what that
count leaves, with ``benches/study/settling.tcl`` on the netlist of
``make size`` (the schematic, no allowance) at the decks of commit af7422e.
The bounds are 0.1 deg on ranges and the FFT agreement, 0.01 LSB on steps and
0.005 ps/mV on the sensitivity, against a run of 400 periods.

From the operating point (``tclsh benches/study/settling.tcl
build/netlist/phase_shifter.spice table``, runs in
``build/study/settling/run/table``), the largest difference from the
400-period run, as a share of its bound:

=======  ===========================  ===========================  ===========================
count    tt                           ss_hot                       ff_cold
=======  ===========================  ===========================  ===========================
12       30.6 (rising range -3.06)    67.5 (rising range -6.75)    11.3 (rising range -1.13)
16       12.8 (rising range -1.28)    13.0 (rising range -1.30)    5.3 (rising range -0.53)
24       2.4 (rising range -0.24)     9.2 (rising range +0.92)     1.0 (rising range -0.10)
32       0.77                         6.5 (rising range +0.65)     0.42
48       0.64                         2.2 (range -0.22)            0.40
68       0.63                         1.8 (range -0.18)            0.40
=======  ===========================  ===========================  ===========================

So no count up to 68 holds the bounds at ss_hot, where the mean-edge range
is still 0.18 deg short at 68 periods. A further run of ss_hot alone needed
192 periods (0.67 of the bound; 128 periods gave 1.11). The rising edge
settles slowest and overshoots on the way.

The slow part is the bank. A unit whose switch is off leaves its bank node
floating between the MIM plate on y and the off transmission gates, so its
charge moves only by leakage and junction clamping. At ss_hot, code 000, the
off plates' mean falls from 1115 mV over periods 64 to 71 to 1006 mV over
periods 392 to 399 and 949 mV over periods 1592 to 1599, still moving about
0.5 mV a window, while x2 follows them by leakage (805.3, 800.9 and
800.5 mV) and code 111, with every plate switched in, is settled within 64
periods (``build/study/settling/tail.txt`` and
``build/study/settling_trig_long/tail.txt``). Even the 400-period run is not
the end: 1600 periods move the ss_hot range by a further +0.084 deg and the
tt range by +0.045 deg (``build/study/settling_trig_long``). Those runs use
study copies of the decks with the ``trig``/``targ`` delay that
``clocked.inc`` now has, because the old subtraction had lost 1 ps of
resolution by 1600 periods.

The lever is to start each run near its steady state. ``.ic`` holds the named
nodes at the operating point and releases them at t = 0, so a run started
from the state of a long run at the clock's phase of t = 0 continues that
run. With only x2 and the bank plates held, 24 periods were needed, because
y and x1 then start from the operating point. With x1, x2, y and the three
bank plates held at their values 100 ps before a rising clock edge at the end
of a 400-period run (the phase of t = 0), the largest difference from the
400-period run was 0.96 of the bound after 2 periods and 0.52 after 8
(``build/study/settling_trig/ic-low-x1-y_end-x1-y.txt``). The supply deck's
runs at 50 mV above and below the corner's supply start from the same state
scaled by the supply, and they set the worst case there (the sensitivity at
tt and ff_cold).

A mismatch sample starts from the nominal state and must still settle its
own x2 offset. ``benches/study/steady_seeds.tcl`` runs the mc deck from the
recorded state for the seeds with the largest x2 drift in ``signoff run``
(seeds 16, 23, 30 and 35 at ss_hot, and 16, 23 and 30 at tt), against the
same seed after 400 periods (``build/study/steady_seeds.out``):

=======  ==========================  ======================
count    largest difference, deg     largest x2 drift, mV
=======  ==========================  ======================
8        0.283 (ss_hot, seed 23)     2.71
16       0.038 (ss_hot, seed 23)     1.12
24       0.012 (tt, seed 23)         0.46
32       0.009 (ss_hot, seed 23)     0.19
=======  ==========================  ======================

So the benches now settle as follows. ``make steady`` (``benches/steady.tcl``,
outside CI, 28 minutes on 3 cores) runs the phase deck for 1600 periods at
the three corners on the netlist of ``make size`` and records x1, x2, y and
the bank plates at the end of each code's run, as fractions of the supply, in
the committed ``benches/steady.json`` with the netlist's md5. When the record
is of the netlist that ``skew size`` writes, the bench parameters carry it,
and a run at one of its corners (matched by ``$temp`` and the corner's supply)
starts there and settles for 1.2 Rf (Cde + bank) at ss_hot, which is 17
periods for the choice. 16 periods held every seed above within 0.04 deg,
and the count follows the x2 node's time constant for any other design. Every
other run, and every design without a record (each candidate of the sizer's
confirmation among them), settles from its operating point for five
Rf (Cde + bank) at ss_hot, 68 periods for the choice, and carries the residual
above, which stands as ``misses:bench:settling``. The count never goes below
8, because the x2 drift check compares the 8 periods before the window.

On the choice, ``signoff run`` with the record (commit 30f9323, run in
``build/signoff/phase_shifter``) reads every phase figure within 0.0005 deg
and 0.00002 LSB of the 1600-period runs that made the record
(``build/run/steady-CORNER``), for example 109.306 against 109.305 deg of
range at ss_hot. Against the old count of 68 periods from the operating point
(commit d3af936), the ss_hot range moved from 109.03 to 109.31 deg and the
rising ss_hot Monte Carlo sigma from 1.135 to 1.144 deg, and the supply
sensitivity lies within 0.0005 ps/mV of the 400-period runs of the table.
The largest x2 drift of any run in that signoff run is 1.00 mV.

The record belongs to one netlist and is stale after any change of the
netlist, which ``steady-record-1`` catches for the leaves and the netlist
writer. ``signoff run`` simulates the extracted block, whose x2 and bank
plates settle elsewhere than the schematic's. Started from the schematic's
record, every run of the first extracted ``signoff run`` failed the x2 drift
check (design review, T1). So ``make steady`` now records the extracted block
(``signoff extract``) for 500 periods from the schematic's recorded state,
and keys the record to the sized netlist that the layout matches, as
``skew size`` reads it. The record also holds the md5 of the tile plan that
drew the layout, and ``steady-record-2`` makes it stale when the template or
the counts change. ``make steady-schematic`` makes the schematic's record
(1600 periods from the operating point), which a new netlist needs first.
The block's top cell labels x1, x2, y and bank0 to bank2, so the extracted
netlist keeps those names for the ``.ic``. The record of the tiled block
(``build/run/steady-CORNER``, 500 periods) and ``signoff run`` on it, which
settles 17 periods from the record, agree within 0.093 deg on the ranges (the
rising range at ss_hot, 78.401 against 78.308 deg) and by 0.02 deg or less
elsewhere, and the largest x2 drift of any run of that ``signoff run`` is
1.93 mV, in mismatch sample 15 at ss_hot.

Solver
------

The clocked decks run ngspice's KLU solver (``.option klu`` in
``clocked.inc``) and one thread a run (``set num_threads=1`` in its control
block, because ``signoff`` runs the decks without our ``.spiceinit``, and
ngspice otherwise takes two threads). The extracted block carries 3,946
resistors and 723 capacitors, and there the default solver takes about ten
times the CPU for the same figures. ``tclsh benches/study/solver.tcl
build/signoff/phase_shifter/spec/phase/tt`` copies the tt phase deck of a
``signoff run`` for codes 000 and 001 and runs it with each solver, one run
at a time, in ``build/study/solver``:

================================  =========  ==========  ===========================================
solver                            wall       CPU         delays, rise and fall of 000 and 001 (ps)
================================  =========  ==========  ===========================================
default, two threads (ngspice's)  178.9 s    355.4 s     271.977, 272.944, 299.499, 308.441
KLU, two threads                  36.9 s     71.2 s      271.977, 272.944, 299.499, 308.441
KLU, one thread                   36.8 s     36.6 s      271.977, 272.944, 299.499, 308.441
================================  =========  ==========  ===========================================

The runs had two cores to themselves (``taskset -c 4,5``) while ``make
steady`` ran on three others. The source deck was ``signoff sim
signoff/phase_shifter.toml phase --corner tt`` on the extracted block,
before its steady state was recorded, so the x2 drift check failed and
``signoff`` judged nothing of it, but the delays serve to compare the
solvers. KLU takes a tenth of the CPU time for the same delays, and a second
thread buys nothing.

KLU refuses a ``.ic`` on a node that a voltage source holds, which the
default solver accepts. The stand-in netlist of the tests therefore holds x2
and y behind 1 ohm. The block has no such node.

Time step
---------

The transient's largest step sets most of the cost of a bench, so each
clocked deck sets its own (``let tmax`` in its first control block). The
steps were chosen from runs of each deck at 1, 2, 5 and 10 ps on the netlist
of ``make size`` at ss_hot (input 6, sizing 7, gain 6, output 2, Cde 56,
Rf 2, bank 2/4/8, with its leaf junctions and a settling count of 68
periods), with the 10 fF wiring allowance on a copy of the netlist:

::

    tclsh benches/study/bench_step.tcl build/netlist/phase_shifter.spice ss_hot phase 1p 2p 5p 10p
    tclsh benches/study/bench_step.tcl build/netlist/phase_shifter.spice ss_hot mc 1p 2p 5p 10p
    tclsh benches/study/bench_step.tcl build/netlist/phase_shifter.spice ss_hot supply 1p 2p 5p 10p
    tclsh benches/study/bench_step.tcl build/netlist/phase_shifter.spice ss_hot bias 1p 2p 5p 10p

The script copies the deck with its step changed, and ``clocked.inc`` beside
it, into ``build/study/bench_step/decks/tmaxT`` and runs the four steps of
one deck at once, one ngspice thread each, in
``build/study/bench_step/run``. The decks were run one after another on the
8-core machine, whose 1-minute load stayed under 7. ngspice prints no CPU
time for a deck driven from its control section, so the times are wall
seconds of each run.

=====  ======  ===============  ===============  ================  ================  =============
tmax   time    range, mean      range, rise      steps, mean       steps, rise       FFT agreement
=====  ======  ===============  ===============  ================  ================  =============
1 ps   431 s   106.294 deg      106.577 deg      0.5505 to 1.4444  0.5855 to 1.4331  3.346 deg
2 ps   223 s   106.292 deg      106.576 deg      0.5506 to 1.4444  0.5855 to 1.4329  3.344 deg
5 ps   92 s    106.269 deg      106.540 deg      0.5513 to 1.4441  0.5860 to 1.4330  3.324 deg
10 ps  50 s    106.220 deg      106.451 deg      0.5553 to 1.4430  0.5886 to 1.4328  3.252 deg
=====  ======  ===============  ===============  ================  ================  =============

=======================================  ============  ============  ============  ============
deck and figure                          1 ps          2 ps          5 ps          10 ps
=======================================  ============  ============  ============  ============
mc, time                                 105 s         51 s          25 s          13 s
mc, ``shift111_deg``                     106.294       106.292       106.269       106.220
mc, ``shift111_rise_deg``                106.577       106.576       106.540       106.451
supply, time                             812 s         426 s         178 s         95 s
supply, ``sensitivity_ps_per_mv``        0.4552        0.4552        0.4555        0.4563
bias, time                               88 s          46 s          20 s          14 s
bias, ``x2_frac_running`` at 000         0.49574       0.49574       0.49574       0.49579
bias, ``x2_frac_running`` at 111         0.49448       0.49448       0.49448       0.49448
=======================================  ============  ============  ============  ============

We take a step when every figure stays within 0.1 deg of range, 0.01 LSB of
step, 0.005 ps/mV of sensitivity and 0.002 of x2 fraction of the 1 ps run.
At 10 ps the rising-edge range moves 0.126 deg, so the phase and mc decks
keep 5 ps, where the largest change is 0.037 deg. The supply deck moves
0.0011 ps/mV at 10 ps, upwards, and names code 111 and the rising edge as
the worst at every step, and the bias deck moves 0.00006, so both run at
10 ps, in about half the time of 5 ps. mc repeats the phase deck's code-111
figures, because both run codes 000 and 111 through the same loop.

Tests
-----

``tests/phase.test`` runs the deck at tt on a stand-in (``tests/cases/
phase_standin.spice``) whose output edges come through ideal lines of known
delay, one for the rising and one for the falling edge of each code, with x2
and y from sources and a known supply current. By hand, rising delays of 250
to 390 ps and falling delays of 150 ps plus 25 ps a code give 70.875 deg
(mean edge) and 63 deg (rising edge), which the deck reads within 0.02 deg,
and a read of the wrong edge would be 78.75 deg. The FFT read agrees with the
crossing read within 0.02 deg at code 111. The current and the duty cycle are
checked with their largest value at code 111 and, in a second stand-in, at
code 000. y swinging 0.15 V over VDDA and 0.25 V under VSS reads so, and y
inside both rails reads 0. The FFT error, the y excursion and the x2 drift
are checked with their largest value at code 001 and, in another run, at
code 110. At that code alone y swings 0.2 V further past both rails, x2 ramps
by 2.4 mV between the two windows, and a quarter of the rising edge arrives
100 ps late. A phasor sum of that edge puts the FFT read 3.45 deg from the
crossing read at code 001 and 3.61 deg at code 110, and the deck reads both
within 0.01 deg. An output too slow to follow,
an output that never moves, and an x2 mean drifting 3.1 mV each give the
failed measure, and 2.9 mV passes.

``tests/benches.test`` runs the other decks on stand-ins. On the phase
stand-in, mc reads 70.875 deg (mean edge) and 63.0 deg (rising edge), where
a read of the falling edge would give 78.75 deg, and a stand-in whose edges
move the other way round reads 78.75 deg on the rising edge. The supply deck
runs on the same stand-in with each line's delay moved by a slope per volt of
vdd. It finds a worst change of 0.45 ps/mV at code 3 on the falling edge,
picks the larger of 0.40 ps/mV (code 2, rising) and 0.45 ps/mV (code 5,
falling) in both orders, and names the lower code of an exact tie. The
operating points in its log show eight runs at 1.85 V and eight at 1.75 V.
The bias deck reads an x2 of 0.47 of VDDA at both codes, and an x2 that
differs by code in the order 000, 111, and an x2 mean drifting 3.1 mV fails
``x2_settled`` while 2.9 mV passes. The gain deck runs on a stand-in with one
gain inverter and an ideal 1 MOhm Rf. A second read from the operating
point, (gm_n + gm_p)/(gds_n + gds_p) = 11.65, agrees with the deck's 11.30
within 20% (Rf's loading takes 3%), and ``x2_ohm`` is Rf/(1 + Av) within
2%. Cells without ``phase_shifter``, a missing bench parameter and an output
edge missing at one code each fail the run or the measure.

``tests/mc.test`` checks the statistics of ``make mc`` against values worked
out by hand, its refusal of bad arguments, a single sample or a garbled
value, and a run of two seeds on the phase stand-in.
