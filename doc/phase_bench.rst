Benches
=======

The block's benches are plain ngspice decks in ``benches/`` that instantiate
``phase_shifter`` by name, feed VDD and VDDA from ``{vdd}`` and load clk_out
with 10 fF, so ``signoff`` runs them as they stand. The sizer runs the phase
and supply decks to confirm its candidates (``doc/sizing.rst``). They take the
clock period and the settling count from ``build/netlist/phase_bench.spice``,
which ``skew size`` writes beside the netlist: the settling count is five
Rf (Cde + bank) at ss_hot, with the whole bank switched in, rounded up to
whole periods and never below 8.

Four of the decks run the block under a clock, and they share that part,
``benches/clocked.inc``. It holds the sources, the block and its load, and one
control loop that runs a transient for each entry of two vectors, the code
and the supply, which the including deck sets first. Each run is its own
transient. The clock starts at 100 ps with 30 ps edges. After the settling
count the loop measures 8 cycles (the window) and simulates one spare period
past them. Only the 8 periods before the window, the window and the spare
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
``out_rise`` or ``out_fall``, and an x2 mean that moves by more than 3 mV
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
