Transmission gate unit
======================

Every MIM unit of the Miller bank (2 x 2 um sky130_fd_pr__cap_mim_m3_1, about
9.2 fF) has its own transmission gate between x2 and the unit's bottom plate,
and the top plate is y. The code is static on VDDA, so a gate is either fully
on or fully off. An on gate must pass the Miller current while x2 sits near the
gain inverter's trip point (about VDDA/2) and y slews, and mid-rail is where a
transmission gate conducts worst. The unit is sized for its on-resistance at
mid-rail at the slowest corner the specification allows, ss at 1.62 V, at both
125 C and -40 C.

Unit
----

================  =======  ==============  ===================================
device            fingers  W/L per finger  connections
                           (um)
================  =======  ==============  ===================================
pass NMOS         2        0.84/0.15       gate EN, body VSS
pass PMOS         2        1.68/0.15       gate ENB, body VDDA
EN inverter NMOS  1        0.42/0.15       input EN, output ENB
EN inverter PMOS  1        0.84/0.15       input EN, output ENB
================  =======  ==============  ===================================

In each pass pair, port A (x2) is the shared middle diffusion and port B (the
bottom plate) is the two outer diffusions, so x2 sees the smaller junction. The
6.12 um tile allows at most 1.58 um per NMOS finger and 2.26 um per PMOS
finger. Finger width matters because of sky130's narrow-width effect. At ss
-40 C two 0.84 um NMOS fingers give 207 kOhm at mid-rail and one 1.68 um finger
gives 143 kOhm, so the deck models every finger as its own instance.

Choice
------

At ss, 1.62 V and 125 C, the on-resistance of the chosen unit at mid-rail is
8.75 kOhm (NMOS 21.9 kOhm in parallel with PMOS 14.6 kOhm). That is 4% above
the 8.44 kOhm of the single 1.68/3.36 um devices that met the binding rows at
tt, ss_hot and ff_cold in the plan's schematic runs, and those devices do not
fit the tile as single fingers. With the ss_hot MIM value of 11.24 fF the unit's
time constant is 98 ps, an eighth of the 800 ps period.

At ss, 1.62 V and -40 C, the on-resistance of the chosen unit at mid-rail is
195 kOhm, almost all of it through the NMOS (the PMOS alone is 3.4 MOhm). Both
devices are below threshold there, with VTn = 0.96 V and \|VTp\| = 1.08 V
against 0.81 V of gate drive, so no width brings the switch into strong
inversion. When y rises, node B runs up to 0.44 V above x2 during the ramp, and
only 73% of Cmim VDD reaches x2 within half a period. On that edge the NMOS
keeps its source on x2 and its gate drive fixed, so B has to climb until the
PMOS turns on. Every option from the minimum gate to two 1.58 um NMOS fingers
delivers 68% to 73% on that edge, so the dead band is set by threshold and not
by width. Width helps only when y falls, because the NMOS then has its source
on B and its gate drive grows as B falls (88% for the chosen unit, 90% for 2 x
1.58 um). The resistance is also steep around mid-rail at this corner. It peaks
at 565 kOhm at 0.87 V, 60 mV above mid-rail, so the actual bias of x2 at -40 C
matters as much as the width.

A wider unit costs load on x2 in every code, because all seven gates hang on
x2 whether they are on or off. An off unit puts 2.17 fF on x2 at ss 125 C, or
15.2 fF for the bank. Two 1.58 um NMOS fingers or the plan's single devices
raise that to about 3.0 fF per unit (21 fF for the bank), and the plan's runs
found that gates twice as wide widen the step spread. One 1.58 um NMOS finger
gives 6% less on-resistance at ss 125 C and 23% less at -40 C for 11% more load
(2.40 fF), so it is the option to try if the block runs ask for a little less
resistance. How much of the bank's charge reaches x2 at ss -40 C in the block
itself is left to the corner-crossing study of the block.

Results
-------

Every figure on this page comes from ``benches/study/switch_resistance.sp``, run
for every corner and unit option by ``benches/study/switch_resistance.sh`` in
``build/study/swres_junctions`` (see Rerunning below). The two sizing
points use the ss section with res and cap typical. ss_hot uses ss with
res_high and cap_high, ff_cold uses ff with res_low and cap_low, built as
signoff builds them, and tt uses tt. At ss_hot only the MIM value differs from
ss 125 C, so its resistances are the same. The junctions take the diffusion
lengths of the drawn leaf as its extraction reports them (0.31 um shared
middle, 0.28 um outer), and the other options use the same lengths. These are
also the lengths that ``cells/transmission_gate.spice`` now carries.

The pass devices had their junctions from the start, but the EN inverter had
none in the first run. That run was made again in ``build/study/swres`` with
the deck of commit d463357. The deck now gives the inverter 0.28 um of
diffusion on both sides, as drawn. Both runs print every figure on this page
to the same digits. The largest change is below 0.01%, in the charge
delivered on the rising edge, most likely because the inverter only holds ENB
at a rail.

=============  ==============================================================
column         how it is taken
=============  ==============================================================
NMOS, PMOS,    1/gds of each device and of both together, from the operating
both           point with both ports at VDD/2 and EN at VDD
VTn, \|VTp\|   threshold of one finger at the same operating point
largest, at    largest 1/gds of both over a DC sweep of the two ports
               together from 0 to VDD in 5 mV steps, and where it occurs
C off          capacitance into port A at 100 MHz with EN low, A at VDD/2 and
               B through a MIM unit to y, which is held at VDD/2
rise, fall     charge into x2 (held at VDD/2 by a source) within 400 ps of
               the start of a 300 ps rail-to-rail ramp of y, which drives B
               through a sky130_fd_pr__cap_mim_m3_1 w=2 l=2, over Cmim VDD
B up, B down   largest excursion of B away from x2 in the same window
=============  ==============================================================

At ss, 1.62 V and 125 C:

=============  ======  ======  ======  =====  =======  =======  =====  =====
unit N/P       NMOS    PMOS    both    VTn    \|VTp\|  largest  at     C off
(um)           (kOhm)  (kOhm)  (kOhm)  \(V)   \(V)     (kOhm)   \(V)   (fF)
=============  ======  ======  ======  =====  =======  =======  =====  =====
2x0.84/2x1.68  21.9    14.6    8.75    0.848  0.769    8.8      0.820  2.17
1x1.68/1x3.36  17.3    16.5    8.44    0.828  0.793    8.7      0.835  3.02
1x1.58/2x1.68  18.7    14.6    8.20    0.831  0.769    8.3      0.825  2.40
2x1.58/2x1.68  9.4     14.6    5.70    0.831  0.769    6.7      0.865  3.03
1x0.42/1x0.84  220.8   49.8    40.6    0.908  0.735    42.9     0.775  0.81
=============  ======  ======  ======  =====  =======  =======  =====  =====

At ss, 1.62 V and -40 C:

=============  ======  ======  ======  =====  =======  =======  =====  =====
unit N/P       NMOS    PMOS    both    VTn    \|VTp\|  largest  at     C off
(um)           (kOhm)  (kOhm)  (kOhm)  \(V)   \(V)     (kOhm)   \(V)   (fF)
=============  ======  ======  ======  =====  =======  =======  =====  =====
2x0.84/2x1.68  206.9   3377    194.9   0.963  1.078    565.5    0.870  2.12
1x1.68/1x3.36  142.5   4484    138.1   0.947  1.095    591.6    0.880  2.93
1x1.58/2x1.68  156.8   3377    149.9   0.949  1.078    516.2    0.875  2.34
2x1.58/2x1.68  78.4    3377    76.6    0.949  1.078    400.1    0.885  2.97
1x0.42/1x0.84  5651    7625    3246    1.018  1.046    3531     0.825  0.79
=============  ======  ======  ======  =====  =======  =======  =====  =====

At the other corners the on-resistance at mid-rail (both devices) and the off
load on x2 are:

=============  ======  ========  =======  =============
unit N/P       tt      tt C off  ff_cold  ff_cold C off
(um)           (kOhm)  (fF)      (kOhm)   (fF)
=============  ======  ========  =======  =============
2x0.84/2x1.68  5.79    2.00      2.05     1.82
1x1.68/1x3.36  4.93    2.74      1.74     2.46
1x1.58/2x1.68  5.07    2.18      1.83     1.97
2x1.58/2x1.68  2.87    2.78      0.96     2.54
1x0.42/1x0.84  26.3    0.73      8.94     0.66
=============  ======  ========  =======  =============

Charge delivered to x2 and the excursion of B at the two sizing points, with
Cmim = 9.245 fF:

=============  =====  =====  =====  ======  =====  =====  =====  ======
unit N/P       125 C  125 C  125 C  125 C   -40 C  -40 C  -40 C  -40 C
(um)           rise   fall   B up   B down  rise   fall   B up   B down
                             \(V)   \(V)                  \(V)   \(V)
=============  =====  =====  =====  ======  =====  =====  =====  ======
2x0.84/2x1.68  0.925  0.933  0.247  0.222   0.728  0.875  0.443  0.272
1x1.68/1x3.36  0.924  0.943  0.250  0.205   0.724  0.892  0.448  0.251
1x1.58/2x1.68  0.928  0.941  0.245  0.211   0.731  0.888  0.442  0.258
2x1.58/2x1.68  0.924  0.966  0.234  0.146   0.702  0.903  0.441  0.205
1x0.42/1x0.84  0.796  0.800  0.557  0.551   0.681  0.788  0.702  0.540
=============  =====  =====  =====  ======  =====  =====  =====  ======

For the chosen unit at the corners of the specification:

=======  ======  =====  =====  =====  ======
corner   Cmim    rise   fall   B up   B down
         (fF)                  \(V)   \(V)
=======  ======  =====  =====  =====  ======
tt       9.245   0.944  0.975  0.243  0.164
ss_hot   11.239  0.915  0.925  0.278  0.248
ff_cold  7.517   0.997  0.999  0.137  0.081
=======  ======  =====  =====  =====  ======

At 125 C the rising edge is carried mostly by the PMOS for the same reason.
The PMOS is the same 2 x 1.68 um in three of the options, so the charge on that
edge hardly moves with NMOS width. A wider NMOS also adds junction capacitance
on B, which most likely explains why 2 x 1.58 um does slightly worse than the
chosen unit on the rising edge at -40 C.

Hand calculation
----------------

At ss -40 C both pass devices are in weak inversion at mid-rail. In the EKV
model the drain current is a forward current less a reverse current, each
exponential in its own terminal voltage. At Vds = 0 the two are equal and
dI_R/dV_D = I_R/U_T, so the channel conductance is the forward (saturation)
current over the thermal voltage, g = I_sat/U_T, and

    R_on = U_T / (I_sat,n + I_sat,p)

The deck gives the saturation current of each pass device of the chosen unit
with its source at VDD/2 = 0.81 V, its gate at its on level and 0.15 V across,
which is beyond the 4 U_T (80 mV) that saturation in weak inversion needs.

======  ===========  ===========
device  I at 0.15 V  I at 0.30 V
        (nA)         (nA)
======  ===========  ===========
NMOS    176.6        251.4
PMOS    9.65         13.58
======  ===========  ===========

With U_T = kT/q = 20.09 mV at 233.15 K, R_on = 20.09 mV / 186.3 nA = 107.8 kOhm,
against 194.9 kOhm from the operating point, a ratio of 0.55. This does not
agree within 30%. The estimate is low by a factor of 1.8 for every unit option
(ratios 0.54 to 0.55), so as it stands it would not catch a factor of 2.

The cause is drain-induced barrier lowering at L = 0.15 um. The weak-inversion
current is not flat beyond a few U_T, and the NMOS current still rises 42% from
0.15 V to 0.30 V. The current at 0.15 V therefore carries a barrier lowering
that the channel at Vds = 0 does not have. If ln I is taken as linear in Vds
and extrapolated from 0.30 V and 0.15 V back to zero, the forward current is
I(0.15)^2/I(0.30), which is 124.1 nA for the NMOS and 6.9 nA for the PMOS. That
gives R_on = 20.09 mV / 131.0 nA = 153.4 kOhm, a ratio of 0.79, which is within
30%. The remaining gap most likely comes from the current falling faster below
0.15 V than the straight line assumes. The script prints both estimates for
every case. At the other corners at least one pass device is near or above
threshold, so the formula does not apply there (ratios 0.29 to 0.65).

Rerunning
---------

From the repository root, with ``PDK_ROOT`` set to the folder that holds
``sky130A``::

    bash benches/study/switch_resistance.sh

The script writes each corner's model lines from the process section of
``sky130.lib.spice`` with the passive corner swapped in, copies the deck into
one folder per case under ``build/study/swres`` (``RUN_DIR`` moves it), sets the
temperature, supply and unit there, drops the second finger line of a
one-finger unit and runs one single-threaded ngspice per case, ``JOBS`` at a
time (4 by default). A failed run, an ngspice error or a missing figure stops
it with the folder's path. It prints three tables and its elapsed time. The
figures above come from the run with ``RUN_DIR=build/study/swres_junctions``,
25 cases in 5 s with 4 jobs on an 8-core machine. The deck also runs alone at
tt with the chosen unit.
