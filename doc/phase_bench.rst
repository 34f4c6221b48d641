Phase bench
===========

``benches/phase.sp`` measures the block's delay at all eight codes. It is a
plain ngspice deck that instantiates ``phase_shifter`` by name, feeds VDD and
VDDA from ``{vdd}`` and loads clk_out with 10 fF, so ``signoff`` can run it
as it stands. The sizer runs the same deck to confirm its candidates
(``doc/sizing.rst``). It takes the clock period and the settling count from
``build/netlist/phase_bench.spice``, which ``skew size`` writes beside the
netlist: the settling count is five Rf (Cde + bank) at ss_hot, with the whole
bank switched in, rounded up to whole periods and never below 8.

Each code is its own transient. The clock starts at 100 ps with 30 ps edges.
After the settling count the deck measures 8 cycles (the window) and
simulates one spare period past them. Only the 8 periods before the window,
the window and the spare period are kept.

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

The deck's largest time step is 5 ps, chosen from the run below on the
sizer's choice at ss_hot (``benches/study/phase_step.tcl``, run folders in
``build/study/phase_step``). The times are wall seconds of one ngspice thread
each, with four runs at once on an otherwise quiet 8-core machine, and they
matched the CPU time to within a second.

::

    tclsh benches/study/phase_step.tcl build/netlist/phase_shifter-trial.spice ss_hot 1p 2p 5p 10p

=====  ======  ===============  ===============  ================  ================  =============
tmax   time    range, mean      range, rise      steps, mean       steps, rise       FFT agreement
=====  ======  ===============  ===============  ================  ================  =============
1 ps   404 s   104.991 deg      103.824 deg      0.5967 to 1.4418  0.5989 to 1.4867  2.882 deg
2 ps   214 s   104.985 deg      103.818 deg      0.5968 to 1.4418  0.5989 to 1.4866  2.880 deg
5 ps   96 s    104.945 deg      103.769 deg      0.5967 to 1.4422  0.5989 to 1.4870  2.861 deg
10 ps  60 s    104.777 deg      103.593 deg      0.5959 to 1.4422  0.5984 to 1.4869  2.764 deg
=====  ======  ===============  ===============  ================  ================  =============

Against 1 ps, 5 ps moves the rising-edge range by 0.055 deg and no step by
more than 0.0004 LSB, for a quarter of the time. The netlist of that run is
the earlier choice written with ``-counts "sizing=7 gain=6 cde=64 gates=1
input=3 output=4 rf_segments=2 neutral=0 bit0=2 bit1=4 bit2=8" -tag trial``,
with its settling count of 76 periods. It was made before the leaf schematics
carried their drain and source junctions, and it has not been run again with
them.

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
