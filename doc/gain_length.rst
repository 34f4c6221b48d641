Gain inverter channel length
============================

The gain_inverter leaf is one NMOS finger of W = 1.0 um and one PMOS finger of
W = 2.0 um. Rf biases it at its own trip point, and its small-signal gain there
(Av = -gm ro) is the Miller factor. The first cut is gain-limited, so the phase
step is the gain inverter's Req times the bank seen from y, Cw(1 + 1/\|Av\|).
That makes Req more important than Av. The stage's matching also feeds the
Monte Carlo sigma of the code-111 shift. We swept the channel length over 0.15,
0.18, 0.25 and 0.35 um with the widths fixed, at the three corners of the
specification, to see whether a longer channel is worth what it costs.

Choice
------

We keep L = 0.15 um, because in the gain-limited cut the step follows Req.
Every longer channel raises Req (at tt, the unit delay grows 20% at 0.18 um and
2.3 times at 0.35 um), while the bank factor 1 + 1/\|Av\| falls by less than
9%, so the extra gain buys almost nothing. A longer channel also spreads the
corners further apart, as the ss_hot to ff_cold delay ratio grows from 1.65 to
between 1.75 and 1.82, so for the same range at ff_cold the stall at ss_hot
(and the supply sensitivity it carries) grows by 9% to 15% to first order.
Matching does improve with length, but the unit delay sigma falls only from
1.42% to 1.32% at 0.18 um and to 1.03% at 0.35 um, which is not a strong reason
to give up speed and corner spread. If extraction makes the Monte Carlo row the
binding one, 0.25 um is the length to try again at block level.

Results
-------

Every figure on this page comes from ``benches/study/gain_length.sp``, run at
each corner and length by ``benches/study/gain_length.sh``. Unless another
folder is named, the run is the one in ``build/study/gainlen`` (see Rerunning
below). The columns are:

============  ==============================================================
column        how it is taken
============  ==============================================================
Vm            trip point, operating point with a 100 MOhm ideal resistor from
              output to input
Av            ``|v(y)/v(x2)|`` at 1 MHz in the same circuit, input driven
              through 1 uF
Av op         (gm_n + gm_p)/(gds_n + gds_p) from the operating point
tpd           mean of the 50% to 50% rise and fall delays into 20 fF, driven
              by an ideal step with 20 ps edges
Req           tpd/(ln 2 x 20 fF)
step          Req(1 + 1/\|Av\|), relative to 0.15 um at the same corner
Cg            gate capacitance at 1 MHz, with gate and drain held at Vm
Cgd           gate-drain capacitance, read from the drain current of the
              same run
Itrip         NMOS drain current at the trip point
============  ==============================================================

=======  =====  =====  ======  =====  =====  ======  ======  =====  =====  =====  ======
corner   L      Vm     Vm/VDD  Av     Av op  tpd     Req     step   Cg     Cgd    Itrip
         (um)   \(V)                         (ps)    (kOhm)         (fF)   (fF)   (uA)
=======  =====  =====  ======  =====  =====  ======  ======  =====  =====  =====  ======
tt       0.15   0.872  0.485   11.65  11.65  58.8    4.24    1.000  3.41   1.23   25.5
tt       0.18   0.831  0.462   21.20  21.21  70.7    5.10    1.160  3.87   1.37   14.6
tt       0.25   0.790  0.439   46.86  46.99  97.5    7.03    1.560  4.79   1.66   7.1
tt       0.35   0.746  0.414   70.71  71.17  136.1   9.82    2.163  6.26   2.13   4.6
ss_hot   0.15   0.838  0.517   14.40  14.39  78.2    5.64    1.000  3.28   1.16   17.1
ss_hot   0.18   0.792  0.489   24.53  24.55  94.5    6.82    1.176  3.71   1.29   11.4
ss_hot   0.25   0.761  0.470   46.33  46.51  128.8   9.29    1.574  4.54   1.54   5.8
ss_hot   0.35   0.719  0.444   66.03  66.56  182.3   13.15   2.214  5.93   1.98   3.9
ff_cold  0.15   0.920  0.464   9.28   9.27   47.5    3.43    1.000  3.52   1.32   51.5
ff_cold  0.18   0.880  0.445   17.36  17.36  53.9    3.89    1.084  4.03   1.47   27.6
ff_cold  0.25   0.838  0.423   43.99  44.06  73.8    5.32    1.434  5.09   1.81   12.6
ff_cold  0.35   0.794  0.401   70.60  70.87  100.1   7.22    1.929  6.68   2.33   8.1
=======  =====  =====  ======  =====  =====  ======  ======  =====  =====  =====  ======

The gain almost doubles from 0.15 to 0.18 um and the trip current falls by 43%
at tt, so the 0.15 um unit sits at the steep end of the short-channel curve.
The trip point also moves down with length (from 0.485 to 0.414 of VDD at tt),
because the PMOS weakens faster than the NMOS. The model bins change at 0.18 and
0.25 um. A run with ``LENGTHS="0.1799 0.1801 0.2499 0.2501"`` and
``RUN_DIR=build/study/gainlen/bins`` shows no jump across them (Av at tt is
21.15 and 21.24 at 0.1799 and 0.1801 um).

Mismatch
--------

The mismatch read uses the ``tt_mm`` section at 1.8 V and 27 C, with seeds 1 to
40 set by ``setseed`` before each ``mc_source``. The delay column comes from a
separate unit instance in the same sample, so it is a second draw of the same
statistics.

=====  =====  ============  ============  ===========  ============
L      seeds  Vm mean       Vm sigma      tpd mean     tpd sigma
(um)          \(V)          (mV)          (ps)         (%)
=====  =====  ============  ============  ===========  ============
0.15   40     0.8712        12.92         58.8         1.42
0.18   40     0.8303        10.80         70.7         1.32
0.25   40     0.7898        8.04          97.5         1.15
0.35   40     0.7458        6.17          136.2        1.03
=====  =====  ============  ============  ===========  ============

The Vm sigma roughly halves from 0.15 to 0.35 um, but the delay sigma improves
much less, most likely because the threshold mismatch that moves Vm is a
smaller share of the drive current at full swing. We expect a Vm offset to move rising and
falling edges in opposite directions, so it should show more in duty cycle than
in the mean-edge phase, and the delay sigma is the closer proxy for the
code-111 shift. The code-111 shift itself was not simulated in this study.

Gain cross-check
----------------

At 0.15 um and tt the operating point of ``xfb`` prints these values (probes
``@m.xfb.xmn.msky130_fd_pr__nfet_01v8[gm]`` and the like):

======  ==========  ==========
device  gm (uS)     gds (uS)
======  ==========  ==========
NMOS    240.73      13.713
PMOS    168.87      21.459
sum     409.60      35.172
======  ==========  ==========

As a hand calculation, ro = 1/35.172 uS = 28.43 kOhm and Av = gm ro = 409.60 x 28.43 k =
11.65. The AC run gives 11.654, which is 0.07% away. The 100 MOhm feedback
resistor adds 0.01 uS to the output conductance, which is too little to show.

Rerunning
---------

From the repository root, with ``PDK_ROOT`` set to the folder that holds
``sky130A``::

    bash benches/study/gain_length.sh

The script copies the deck into one folder per case under
``build/study/gainlen`` (``RUN_DIR`` moves it), sets the corner section, supply,
temperature and length there, and runs one single-threaded ngspice per case,
``JOBS`` at a time (``nproc`` by default). It prints both tables and its
elapsed time. The run in ``build/study/gainlen`` took 81 s on 8 cores, and a
second run with ``JOBS=2`` and ``RUN_DIR=build/study/gainlen/jobs2`` took 122 s
and printed the same figures.
The deck also runs alone at tt and 0.15 um, and ``ngspice -b -D seeds=40``
selects the mismatch loop, which needs the ``tt_mm`` section.
