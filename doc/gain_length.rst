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
2.4 times at 0.35 um), while the bank factor 1 + 1/\|Av\| falls by less than
9%, so the extra gain buys almost nothing. A longer channel also spreads the
corners further apart, as the ss_hot to ff_cold delay ratio grows from 1.66 to
between 1.77 and 1.85, so for the same range at ff_cold the stall at ss_hot
(and the supply sensitivity it carries) grows by 8% to 16% to first order.
Matching does improve with length, but the unit delay sigma falls only from
1.42% to 1.32% at 0.18 um and to 1.03% at 0.35 um, which is not a strong reason
to give up speed and corner spread. If extraction makes the Monte Carlo row the
binding one, 0.25 um is the length to try again at block level.

Results
-------

Every figure on this page comes from ``benches/study/gain_length.sp``, run at
each corner and length by ``benches/study/gain_length.sh``. Unless another
folder is named, the run is the one in ``build/study/gainlen_junctions`` (see
Rerunning below).

Each device carries the drain and source junctions of the gain_inverter leaf
as ``layout/leaf/leaf.tcl`` would draw it at that length, read from the same
geometry that ``layout/leaf/junctions.tcl`` uses for ``cells/``. Area is the
diffusion length times the width, and perimeter is twice their sum, so the
2 um PMOS has twice the NMOS area. The source length is the same at every
length, but the drain contact sits on the next 0.46 um column after the gate.
The drain diffusion therefore jumps with the length instead of growing
steadily:

=====  ==========  ==========
L      drain       source
(um)   (um)        (um)
=====  ==========  ==========
0.15   0.295       0.265
0.18   0.265       0.265
0.25   0.655       0.265
0.35   0.555       0.265
=====  ==========  ==========

The columns are:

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
tt       0.15   0.872  0.485   11.65  11.65  60.9    4.39    1.000  3.41   1.25   25.5
tt       0.18   0.831  0.462   21.20  21.21  73.0    5.27    1.157  3.87   1.38   14.6
tt       0.25   0.790  0.439   46.86  46.99  104.2   7.52    1.610  4.79   1.67   7.1
tt       0.35   0.746  0.414   70.71  71.17  144.1   10.39   2.210  6.26   2.14   4.6
ss_hot   0.15   0.838  0.517   14.40  14.39  81.5    5.88    1.000  3.28   1.17   17.1
ss_hot   0.18   0.792  0.489   24.53  24.55  98.1    7.08    1.172  3.71   1.29   11.4
ss_hot   0.25   0.761  0.470   46.33  46.51  139.3   10.05   1.633  4.54   1.55   5.8
ss_hot   0.35   0.719  0.444   66.03  66.56  194.7   14.05   2.269  5.93   1.98   3.9
ff_cold  0.15   0.920  0.464   9.28   9.27   49.0    3.53    1.000  3.52   1.34   51.5
ff_cold  0.18   0.880  0.445   17.36  17.36  55.4    4.00    1.081  4.03   1.49   27.6
ff_cold  0.25   0.838  0.423   43.99  44.06  78.0    5.63    1.471  5.09   1.83   12.6
ff_cold  0.35   0.794  0.401   70.60  70.87  105.0   7.58    1.963  6.68   2.35   8.1
=======  =====  =====  ======  =====  =====  ======  ======  =====  =====  =====  ======

The gain almost doubles from 0.15 to 0.18 um and the trip current falls by 43%
at tt, so the 0.15 um unit sits at the steep end of the short-channel curve.
The trip point also moves down with length (from 0.485 to 0.414 of VDD at tt),
because the PMOS weakens faster than the NMOS. The model bins change at 0.18 and
0.25 um. A run with ``LENGTHS="0.1799 0.1801 0.2499 0.2501"`` and
``RUN_DIR=build/study/gainlen_junctions/bins`` shows no jump across them (Av at
tt is 21.15 and 21.24, and tpd 73.0 and 73.1 ps, at 0.1799 and 0.1801 um). The
script snaps each length to the 0.005 um drawing grid before it reads the
diffusions, so both sides of a bin edge have the same junctions.

The first run of this study (``build/study/gainlen``) gave the devices no
junctions. We made it again with the deck and script of commit d463357, and it
prints the figures that this page held before. The junctions leave Vm, Av,
Av op, Cg and Itrip as they were, because these are read at DC, at 1 MHz or
with the drain held. They slow the unit by 2.8% to 4.2% at 0.15 um and
0.18 um, and by 4.9% to 8.1% at 0.25 um and 0.35 um, where the drain
diffusion is about twice as long:

=======  =====  =========  ==========  ======
corner   L      tpd        tpd         change
         (um)   without    with
                (ps)       (ps)
=======  =====  =========  ==========  ======
tt       0.15   58.8       60.9        +3.6%
tt       0.18   70.7       73.0        +3.3%
tt       0.25   97.5       104.2       +6.9%
tt       0.35   136.1      144.1       +5.9%
ss_hot   0.15   78.2       81.5        +4.2%
ss_hot   0.18   94.5       98.1        +3.9%
ss_hot   0.25   128.8      139.3       +8.1%
ss_hot   0.35   182.3      194.7       +6.8%
ff_cold  0.15   47.5       49.0        +3.1%
ff_cold  0.18   53.9       55.4        +2.8%
ff_cold  0.25   73.8       78.0        +5.8%
ff_cold  0.35   100.1      105.0       +4.9%
=======  =====  =========  ==========  ======

The Cgd column moves by up to 0.02 fF as well, so the drain current it is
read from is not entirely free of the junction. The run without junctions
gave the Choice above a delay growth of 2.3 times at 0.35 um, an ss_hot to
ff_cold ratio of 1.65 rising to between 1.75 and 1.82, and a stall growth of
9% to 15%. The junctions move each of these only a little, and a longer
channel still costs more than it gives, so the choice of 0.15 um stands.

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
0.15   40     0.8712        12.92         60.9         1.42
0.18   40     0.8303        10.80         73.1         1.32
0.25   40     0.7898        8.04          104.3        1.16
0.35   40     0.7458        6.17          144.1        1.03
=====  =====  ============  ============  ===========  ============

Without junctions (``build/study/gainlen``) the tpd mean was 58.8, 70.7, 97.5
and 136.2 ps and the tpd sigma at 0.25 um was 1.15%. The other columns are the
same in both runs.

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

The script reads the drawn diffusion lengths with ``tclsh``, copies the deck
into one folder per case under ``build/study/gainlen`` (``RUN_DIR`` moves it),
sets the corner section, supply, temperature, length and diffusion lengths
there, and runs one single-threaded ngspice per case, ``JOBS`` at a time (4 by
default). It prints the diffusion lengths, both tables and its elapsed time.
The run with ``RUN_DIR=build/study/gainlen_junctions`` took 291 s with 4 jobs
on an 8-core machine, 280 s of it in the 0.15 um mismatch run, and the bins
run took 59 s. The run without junctions took 83 s with 4 jobs, and before
the junctions a run with ``JOBS=2`` printed the same figures as one with 8.
The deck also runs alone at tt and 0.15 um, and ``ngspice -b -D seeds=40``
selects the mismatch loop, which needs the ``tt_mm`` section.
