Device characterisation
=======================

The sizer works from the square-law parameters of Section 2.2 of the
Miller-capacitance phase shifter paper (eqs. 5 to 7): the process
transconductance k', the threshold VT and the channel-length modulation lambda
of each device, together with the gate capacitances that eq. 9 needs.
``skew characterise`` fits them for one device, one length and one corner of
the specification, from ngspice runs of the kit's models, and writes them to
``build/char/CORNER/DEVICE_L.json``. ``make char`` runs it for nfet_01v8 and
pfet_01v8 at L = 0.15 um at tt, ss_hot and ff_cold.

::

    bin/skew characterise -corner tt -dev nfet_01v8 -L 0.15
    bin/skew show -corner tt -dev nfet_01v8 -L 0.15

The corners are read from ``signoff/phase_shifter.limits.toml``: process,
supply, temperature and the resistor and capacitor level. The model section is
the kit's own ``.lib`` section for the process, with the resistor and capacitor
files moved to the corner's level in the same way as signoff sets up a corner.
Every run folder also gets the kit's ``spinit`` as ``.spiceinit``, as the kit
asks.

Method
------

Each device is characterised at the unit width of the inverter leaves (1.0 um
for the NMOS, 2.0 um for the PMOS), with its body on its source. All voltages
below are magnitudes, so the same description holds for the PMOS.

=================  ===========================  ================================
figure             bias                         how
=================  ===========================  ================================
lambda             Vgs = VDD, Vds from VDD/2    line through Id against Vds,
                   to VDD (11 points)           lambda = slope / intercept
k', VT             Vds = VDD, Vgs from 0.7 VDD  line through sqrt(Id / (1 +
                   to VDD (17 points)           lambda VDD)) against Vgs
Cgd, Cgs           Vgs = Vds = VDD/2            gate charge moved by a 20 mV
                                                drain (or source) ramp, divided
                                                by the step and by W
=================  ===========================  ================================

The square law is fitted with the output slope taken out, so k' is the factor
of eq. 6 without (1 + lambda Vds), which is how eq. 5 uses it. A fit fails, and
nothing is written, when it misses any sample by more than 3% (output slope) or
6% (square law). The JSON states both windows and both residuals.

The Vgs window starts at 0.7 VDD because a 0.15 um device is far from the square
law. Its current rises almost linearly with Vgs at high drive, so a wider window
trades accuracy at full drive, which eq. 7 uses, for accuracy near threshold,
which it does not. At L = 0.15 um, with the window from VDD/2, the square-law
fit missed the nfet's current by up to 34% at the low end. From 0.6 VDD it
missed by up to 12%, and from 0.7 VDD it misses by 3.9% at most. Over L = 0.15
to 1 um the 0.7 VDD window stays within 4.6% at every corner. These figures
come from ``benches/study/char_window.tcl`` (``RUN_DIR=/tmp/charwindow``),
which runs the product's fit with its limits lifted.

The capacitances are read at the inverter's switching point, where both
devices of an inverter are in saturation. We read the gate charge of a
transient ramp rather than ngspice's operating-point capacitances (cgdo minus
cgd), because the PMOS models have a bias-dependent overlap (cgdl) that the
operating-point figures do not follow. In the same study run the
operating-point Cgd of the PMOS was 14% below the charge read at tt and
negative at ff_cold (-0.018 fF/um against 0.014 fF/um). For the NMOS the two
reads agree within 0.7%. The charge read and an AC read agree for both devices
(see below).

Results
-------

Run ``make char`` (``build/run/characterise-CORNER-DEVICE-0.15``).

=======  =========  ========  =======  ========  =========  =========  ========
corner   device     k'        VT       lambda    Cgd        Cgs        residual
                    (uA/V2)   (V)      (1/V)     (fF/um)    (fF/um)    sq. law
=======  =========  ========  =======  ========  =========  =========  ========
tt       nfet_01v8  45.29     0.205    0.146     0.2465     0.792      3.4%
tt       pfet_01v8  15.25     0.347    0.421     0.0117     0.746      2.7%
ss_hot   nfet_01v8  43.43     0.365    0.158     0.2373     0.740      3.9%
ss_hot   pfet_01v8  14.92     0.324    0.392     0.0286     0.747      1.9%
ff_cold  nfet_01v8  40.47     -0.086   0.137     0.2568     0.825      2.6%
ff_cold  pfet_01v8  11.97     0.171    0.448     0.0143     0.769      2.9%
=======  =========  ========  =======  ========  =========  =========  ========

The output-slope residuals are 1.5% or less.

Second read at tt
-----------------

The tests ``skew-check-*`` in ``tests/skew.test`` compare the tt fits with a
deck of our own (``tests/cases/second_read.sp``). That deck loads the kit's
``.lib`` section directly, refers every source to ground and gives the body its
own source. The currents are calculated from the fitted parameters with eq. 6
and (1 + lambda Vds), and set against ngspice's operating point. Cgd and Cgs
are set against the gate current of a 1 MHz AC run, with the drain and then the
source driven. Each must agree within 10%. Run ``make test``, which prints these
lines (run folder ``second-read-DEVICE`` under the test's scratch folder).

=========  ============================  =========  ============  =====
device     figure                        fit        second read   ratio
=========  ============================  =========  ============  =====
nfet_01v8  Id at Vgs = Vds = VDD         484.6 uA   475.6 uA      1.019
nfet_01v8  Id at Vgs = VDD, Vds = VDD/2  434.3 uA   425.6 uA      1.020
nfet_01v8  Cgd (W = 1 um)                0.2465 fF  0.2465 fF     1.000
nfet_01v8  Cgs (W = 1 um)                0.792 fF   0.792 fF      1.000
pfet_01v8  Id at Vgs = Vds = VDD         377.5 uA   371.0 uA      1.017
pfet_01v8  Id at Vgs = VDD, Vds = VDD/2  296.1 uA   289.5 uA      1.023
pfet_01v8  Cgd (W = 2 um)                0.0234 fF  0.0234 fF     1.000
pfet_01v8  Cgs (W = 2 um)                1.492 fF   1.492 fF      1.000
=========  ============================  =========  ============  =====

The currents are 2% high because the fit spreads its error over the window, and
the capacitances agree to the fourth digit because the charge and the AC read
see the same charge model.

What this means for the sizer
-----------------------------

Treat k' and VT as a pair that reproduces the current near full drive, not as
the device's threshold. Because the current is nearly linear in Vgs, the
intercept of the fit sits well below the threshold, and at ff_cold the nfet's
intercept is below zero. Most of the change from corner to corner also lands in
VT rather than k'. At ss_hot the nfet's k' is within 5% of its tt value, while
its current at full drive, calculated with eq. 6 from the table, is 41% lower
(286 uA against 485 uA).

The PMOS has a large lambda at L = 0.15 um, so eq. 5's first-order form
(1 - 7/9 lambda VDD) is a poor stand-in for its own integral. Calculated from
the table above, the integral of eq. 5 gives a Req larger than the first-order
form by these factors:

=======  =========  ==========  ==================
corner   device     lambda VDD  integral / eq. 5
=======  =========  ==========  ==================
tt       nfet_01v8  0.262       1.044
tt       pfet_01v8  0.758       1.540
ss_hot   nfet_01v8  0.256       1.042
ss_hot   pfet_01v8  0.635       1.328
ff_cold  nfet_01v8  0.271       1.048
ff_cold  pfet_01v8  0.887       1.919
=======  =========  ==========  ==================

The pull-up of every inverter is therefore up to twice as resistive as eq. 7
says. This matters for the rising edge of clk_out, which the specification
rows follow, and the predictor should use the integral.

The PMOS Cgd is small at the switching point, 0.01 to 0.03 fF/um against the
NMOS's 0.24 to 0.26 fF/um, because the intrinsic gate-drain charge of the PMOS
in saturation runs against its overlap. The Miller term Cgd34 of eq. 9 is then
nearly all NMOS.

The ff pfet model bin that holds W = 2 um, L = 0.15 um has A2 above 1, which
BSIM4 clips. Without the kit's ``spinit`` the first analysis in a deck gives
a full-drive current 1.2% lower than every later analysis, so a figure could
depend on the order of the analyses. With the kit's ``spinit``, which every run
folder gets, the analyses agree.

Bad input
---------

Arguments are checked before any run. An unknown option, device or corner, a
length outside the kit's model bins at the unit width, a kit that is not in
``$PDK_ROOT`` (the tests use ``nokit``) or an unset ``PDK_ROOT`` ends with one
line on stderr and exit code 2. A missing ngspice, an ngspice that exits
non-zero, an error line, a figure that is missing, unparsed or printed twice,
a log that ends before its figures do, or a fit outside its residual limit ends
with one line naming the run folder and exit code 1. In every one of these
cases nothing is written to ``build/char``. A later command that asks for a
characterisation that is not there, or that does not parse, ends with exit
code 1 and names ``make char``.
