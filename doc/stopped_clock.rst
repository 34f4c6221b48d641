Stopped clock and supply ripple
===============================

When clk_in stops, the coupling capacitor Cde blocks the DC level of x1, and
the feedback resistor Rf pulls x2 and y to the trip point of the gain inverter.
The first stage of the output buffer has the same NMOS to PMOS ratio
(1.0/0.15 um and 2.0/0.15 um per finger) as the gain inverter. When VDD equals
VDDA, its trip point is therefore at the same voltage, and y sits right on it.
This page shows what clk_out does in that state, first with quiet supplies and
then with ripple on VDDA.

Testbench
---------

The deck ``benches/study/stopped_ripple.sp`` holds the block as planned for the
first cut. It contains the input buffer (1 unit, then 3), the sizing inverter
(8 units), Cde, the gain inverter (2 units), Rf, the output buffer (1 unit,
then 2) and 10 fF on clk_out. Every leaf comes from ``cells/``, so its
devices carry the drain and source junctions of the drawn leaf. The deck runs
one case, and ``benches/study/stopped_ripple.sh`` rewrites its corner and case
lines to run all twelve. The plan has since cut each buffer to one inverter,
and this study has not been run again with that chain.

=============== ==========================================================
Item            Setting
=============== ==========================================================
clk_in          held at 0 V (low) or at VDD (high)
Cde             ideal, 24 x 9.2 fF = 220.8 fF
Miller bank     code 000 switched out, code 111 as an ideal 7 x 9.2 fF
                capacitor from x2 to y
Rf              ideal 43.6 kOhm, scaled by 1.2 at ss_hot and 0.85 at ff_cold
Capacitors      scaled by 1.115 at ss_hot and 0.89 at ff_cold, from the MIM
                area capacitance of the kit's high and low parameter sets
Ripple          50 mVpp sine at 20 MHz on VDDA, VDD quiet
Analyses        ``op`` without ripple, then 150 ns transient from that point
                with a 0.1 ns step limit
Figures         peak-to-peak and crossings of VDD/2 taken over 50 ns to 150 ns
                (two ripple periods after one period of settling)
=============== ==========================================================

The devices use the kit's ``tt``, ``ss`` and ``ff`` sections at the
specification corners (1.8 V and 27 C, 1.62 V and 125 C, 1.98 V and -40 C).
The DC columns come from the ``op`` point, and the VDD current is drawn by the
output buffer, because the input buffer sits at the rails.

Results
-------

The table was made from the repository root with::

    RUN_DIR=build/study/stopripple_junctions bash benches/study/stopped_ripple.sh

It runs the twelve cases as single-threaded ngspice jobs, ``JOBS`` at a time
(4 by default), in ``build/study/stopripple`` unless ``RUN_DIR`` names another
folder, and took 11 s of wall time on an 8-core machine. ``CELLS`` points the
deck at another folder of leaf schematics.

The first run of this study was made before the leaf schematics had their
junctions. It was made again in ``build/study/stopripple`` with
``CELLS=cells/src``, the hand-written schematics without them, and it prints
the same table to the digits shown. With the junctions the y peak-to-peak
moves by at most 0.07% and the clk_out peak-to-peak by less than 0.01%.
That is most likely because a 20 MHz ripple is slow enough that the few
femtofarads the junctions add to each node change little.

======= ===== ==== ======== ========== =========== ======= =========== =========
corner  clock code y DC     clk_out DC VDD current y p-p   clk_out p-p crossings
                   (V)      (V)        (uA)        (mV)    (V)
======= ===== ==== ======== ========== =========== ======= =========== =========
tt      low   000  0.872    0.872      76.4        35.2    1.764       4
tt      low   111  0.872    0.872      76.4        26.7    1.724       4
tt      high  000  0.872    0.872      76.4        33.1    1.757       4
tt      high  111  0.872    0.872      76.4        35.8    1.766       4
ss_hot  low   000  0.838    0.838      51.3        43.2    1.613       4
ss_hot  low   111  0.838    0.838      51.3        29.5    1.591       4
ss_hot  high  000  0.838    0.838      51.3        40.5    1.611       4
ss_hot  high  111  0.838    0.838      51.3        42.9    1.613       4
ff_cold low   000  0.920    0.920      154.6       29.8    1.800       4
ff_cold low   111  0.920    0.920      154.6       24.5    1.713       4
ff_cold high  000  0.920    0.920      154.6       27.0    1.761       4
ff_cold high  111  0.920    0.920      154.6       29.1    1.792       4
======= ===== ==== ======== ========== =========== ======= =========== =========

Four crossings in the 100 ns window are one false rising and one false falling
edge on clk_out for every ripple period. Note that with quiet supplies the
whole chain from x2 to clk_out settles at one common trip voltage, because
every inverter has the same ratio and VDD equals VDDA in this testbench. In
silicon a small offset will move clk_out toward one rail, since the ripple runs
show that about 20 mV at y already swings it nearly rail to rail.

With the deck values, the bias time constant Rf(Cde + bank) is 7 ns to 17 ns
over the corners and codes. A restart of clk_in was not simulated here.

What it means for a user
------------------------

While clk_in is stopped, clk_out is not held at a logic level. With quiet
supplies it rests near mid-rail and the output buffer draws 51 uA to 155 uA of
crowbar current from VDD, and 50 mVpp of VDDA ripple at 20 MHz turns it into a
full-swing 20 MHz false clock at every corner, clock level and code. So either
clk_out must be treated as invalid while clk_in is stopped and until the bias
has settled after it restarts, or the block needs an output hold.
