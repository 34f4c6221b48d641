Device characterisation
=======================

The sizer works from the square-law parameters of Section 2.2 of the
Miller-capacitance phase shifter paper (eqs. 5 to 7): the process
transconductance k', the threshold VT and the channel-length modulation lambda
of each device, together with the gate capacitances that eq. 9 needs.
``skew characterise`` fits them for one device, one length and one corner of
the specification, from ngspice runs of the kit's models, and writes them to
``build/char/CORNER/DEVICE_L.json``. ``make char`` runs it for nfet_01v8 and
pfet_01v8 at L = 0.15 um at tt, ss_hot and ff_cold, with ``-mismatch``
(see Mismatch below), and makes a file again when it lacks the mismatch
coefficients, however new it is.

::

    bin/skew characterise -corner tt -dev nfet_01v8 -L 0.15 -mismatch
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
come from ``benches/study/char_window.tcl``, which runs the product's fit with
its limits lifted (run folder ``build/study/charwindow``, its default).

The capacitances are read at the inverter's switching point, where both
devices of an inverter are in saturation. Each is the charge that leaves the
gate while the drain (or the source) rises by 20 mV, divided by the step, and
it keeps its sign. A capacitance in the usual sense draws charge off the gate
as the drain rises and reads positive. The PMOS Cgd reads negative at ff_cold,
so there its gate gains charge as the drain rises. An AC read and the
operating-point figure give the same sign.

We read the charge of a transient ramp rather than ngspice's operating-point
capacitances (cgdo minus cgd). In the window study run the operating-point Cgd
of the PMOS was 14% below the charge read at tt (0.0101 against 0.0117 fF/um)
and 23% further below zero at ff_cold (-0.0176 against -0.0143 fF/um). Both
reads give the same sign at every corner. For the NMOS they agree within 0.7%.
The charge read and an AC read agree for both devices at every corner (see
below), so the charge read is the one we keep.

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
ff_cold  pfet_01v8  11.97     0.171    0.448     -0.0143    0.769      2.9%
=======  =========  ========  =======  ========  =========  =========  ========

The output-slope residuals are 1.5% or less.

Second read
-----------

The tests ``skew-check-*`` in ``tests/skew.test`` characterise both devices at
tt, ss_hot and ff_cold and compare every fit with a deck of our own
(``tests/cases/second_read.sp``). That deck loads the kit's ``.lib`` section
for the process at the corner's temperature, refers every source to ground and
gives the body its own source. Two currents are calculated from the fitted
parameters with eq. 6 and (1 + lambda Vds) and set against ngspice's operating
point, at bias points that are not among the fit's samples:

=====  ==========  ==========
point  Vgs         Vds
=====  ==========  ==========
A      0.85 VDD    0.75 VDD
B      0.95 VDD    0.55 VDD
=====  ==========  ==========

Cgd and Cgs are set against the gate current of a 1 MHz AC run at the
switching point, with the drain and then the source driven, and keep their
signs. Cgs is 3 times Cgd or more there (26 times or more for the PMOS), so a
deck that swapped drain and source would fail, and ``skew-check-swap-*`` shows
that it would. A current must agree within 6%, the square-law fit's own limit.
A capacitance must agree within 2%, because both reads see the same charge
model at the same bias.

``make test`` prints these ratios of our figure to the second read (run
folders ``second-read-CORNER-DEVICE`` under the tests' scratch folder).

=======  =========  ======  ======  ==========  ======
corner   device     Id A    Id B    Cgd (fF)    Cgs
=======  =========  ======  ======  ==========  ======
tt       nfet_01v8  0.9928  1.0070  0.2465      1.0000
tt       pfet_01v8  0.9902  1.0015  0.0234      0.9997
ss_hot   nfet_01v8  0.9890  1.0059  0.2373      1.0001
ss_hot   pfet_01v8  0.9842  0.9958  0.0572      0.9998
ff_cold  nfet_01v8  0.9971  1.0072  0.2568      1.0000
ff_cold  pfet_01v8  0.9928  1.0049  -0.0286     1.0000
=======  =========  ======  ======  ==========  ======

The Cgd column is the device's own (W = 1 um NMOS, 2 um PMOS), and the AC read
gives the same value to the fourth digit in every row, sign included.

The second read would catch a deck that lost its corner's temperature. The
tests ``skew-check-temperature-*`` apply
``tests/cases/characterise_without_temperature.patch`` (a deliberate test bug)
to a copy of the tool, so every corner runs at ngspice's 27 C, and check that
the second read then fails at ss_hot and ff_cold for both devices. The same
``make test`` run prints the ratios.

=======  =========  ======  ======  ======  ======
corner   device     Id A    Id B    Cgd     Cgs
=======  =========  ======  ======  ======  ======
ss_hot   nfet_01v8  1.0933  1.1409  1.0002  0.9861
ss_hot   pfet_01v8  0.7750  0.8471  1.1838  0.8556
ff_cold  nfet_01v8  0.9165  0.9229  0.9987  0.9889
ff_cold  pfet_01v8  1.0466  1.0415  1.0297  1.0288
=======  =========  ======  ======  ======  ======

At ff_cold the PMOS currents stay inside 6%, and only the capacitances, 3% off,
fail it there.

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

The PMOS Cgd at the switching point runs from -0.014 fF/um (ff_cold) to
0.029 fF/um (ss_hot), against the NMOS's 0.24 to 0.26 fF/um. In eq. 9 the
Miller term (1 - Av34)(Cgd34 + Cw) takes Cgd34 as the sum of the signed
figures of both devices of the gain inverter. A negative PMOS figure takes
charge off that term rather than adding to it. For one unit of the gain
inverter (1 um NMOS, 2 um PMOS), Cgd34 is 0.270 fF at tt, 0.294 fF at ss_hot
and 0.228 fF at ff_cold, where the PMOS takes 11% off the NMOS's 0.257 fF. The
sum stays positive at every corner, and it is small beside one MIM unit of the
bank (about 9 fF). The same holds for Cgd12 of the sizing inverter. These are
small-signal figures at the switching point, so they stand for the charge that
the large swing of y moves only as an estimate.

The ff pfet model bin that holds W = 2 um, L = 0.15 um has A2 above 1, which
BSIM4 clips. Without the kit's ``spinit`` the first analysis in a deck gives
a full-drive current 1.2% lower than every later analysis, so a figure could
depend on the order of the analyses. With the kit's ``spinit``, which every run
folder gets, the analyses agree.

Mismatch
--------

With ``-mismatch``, ``skew characterise`` adds the Pelgrom coefficients of VT
and k' to the same file, after the nominal fit. Without it the file is exactly
as described above.

::

    bin/skew characterise -corner tt -dev nfet_01v8 -L 0.15 -mismatch

The samples use the kit's mismatch section for the corner's process (``tt_mm``,
``ss_mm`` or ``ff_mm``) with ``.option seed=N`` and the resistor and capacitor
files at the corner's level, which is how signoff runs a mismatch sample. In
these models only VT varies. Every instance draws its own delvto with a sigma
of sw_mm_vth0 / sqrt(W L mult), where sw_mm_vth0 is 3.356e-3 for the NMOS and
5.856e-3 for the PMOS (``continuous/models_global.spice``). The NMOS multiplies
it by a geometry factor, and the PMOS does not. The kit draws no k' mismatch.

The run takes the fixed seeds 1 to 8, and each seed has its own deck
(``templates/mismatch.sp``) and run folder
(``build/run/mismatch-CORNER-DEVICE-L/seed-N``). A deck holds 32 samples at
each of two areas, built as a stage is laid out: one finger of the unit device
(1.0 um NMOS, 2.0 um PMOS, at L) and four such fingers in parallel. The four
fingers are four instances, because m= would give them one draw between them.
That makes 256 samples per area. All samples share the gate, and each has its
own drain source at VDD. The gate runs from 0.7 VDD to VDD in 5 points, inside
the nominal square-law window.

Each sample is fitted with the same square law as the nominal fit, with the
nominal lambda and W taken as the number of fingers times the unit width. At
each area we take the standard deviation of VT and of k' divided by its mean.
The Pelgrom coefficient A is then fitted by least squares of sigma against
1 / sqrt(W L) through the origin, where W L is the total area of a sample.
Every sigma and coefficient is that of one sample, sigma = A / sqrt(W L). The
difference between two samples spreads sqrt(2) times as far.

The run fails, and nothing is written, when a sample misses the square law by
more than 6%, when the Pelgrom fit misses either sigma by more than 20%, or
when sigma VT times sqrt(W L) at either area is below 1e-4 V um. The last
catches a section that draws no mismatch. Identical samples still leave a
spread of rounding noise, so the floor is set far below anything the kit gives
rather than at zero.

The file gains these members:

=========================  ====================================================
member                     contents
=========================  ====================================================
``mismatch_seeds``         the seeds, ``[1,2,3,4,5,6,7,8]``
``mismatch_samples``       samples per area over all seeds (256)
``mismatch_areas_um2``     W L of one finger and of four fingers
``mismatch_sigma_vt_v``    sigma VT of one sample at each area (V)
``mismatch_sigma_k_rel``   sigma of k' / mean k' at each area
``pelgrom_vt_v_um``        A_VT (V um)
``pelgrom_k_um``           A_k, relative (um)
``mismatch_correlation``   correlation of the fitted VT and k' at each area
``mismatch_id_gate_v``     the gate voltage of the current spread (0.85 VDD)
``mismatch_sigma_id_rel``  sigma of Id / mean Id at that gate, at each area
``pelgrom_id_um``          A_Id, relative (um)
``mismatch_run``           the run folder that holds the seeds' folders
=========================  ====================================================

These figures were made by ``make char``, which runs
``bin/skew characterise -corner CORNER -dev DEVICE -L 0.15 -mismatch`` (run
folders ``build/run/mismatch-CORNER-DEVICE-0.15``). The sigmas are given for
one finger and for four.

=======  =========  ==============  ========  ===============  ========
corner   device     sigma VT        A_VT      sigma k'/k'      A_k
                    (mV)            (mV um)   (%)              (% um)
=======  =========  ==============  ========  ===============  ========
tt       nfet_01v8  39.5, 19.5      15.26     2.45, 1.22       0.950
tt       pfet_01v8  10.0, 4.95      5.48      0.110, 0.054     0.060
ss_hot   nfet_01v8  35.2, 17.4      13.60     2.29, 1.14       0.888
ss_hot   pfet_01v8  10.0, 4.95      5.47      0.156, 0.076     0.085
ff_cold  nfet_01v8  42.7, 21.2      16.52     2.27, 1.13       0.879
ff_cold  pfet_01v8  9.44, 4.66      5.16      0.0145, 0.0064   0.0078
=======  =========  ==============  ========  ===============  ========

The same seeds give the same draws at every corner, so the PMOS sigmas at tt
and ss_hot nearly coincide.

The kit's own VT sigma of one finger can be worked out by hand from its model
files. For the NMOS (W = 1.0 um, L = 0.15 um) it is

::

    3.356e-3 / sqrt(0.15) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 1.0 + 0.965)
        * (0.001 * 56 / 0.15 + 0.999) = 8.665 mV * 1.419 * 1.210 * 1.372 = 20.4 mV

and for the PMOS (W = 2.0 um) it is 5.856e-3 / sqrt(0.30) = 10.7 mV. With 256
samples a sigma carries a sampling error of 4.4% (1 / sqrt(2 * 255)). The tests
``mismatch-kit-*`` in ``tests/mismatch.test`` run both devices at tt and hold
the one-finger sigma VT to the hand calculation within 15%, which still
catches a factor of sqrt(2) either way. ``make test`` prints the ratios. The
PMOS gives 10.02 mV against 10.69 mV (0.938) and passes. The NMOS gives
39.47 mV against 20.41 mV (1.934) and fails.

The NMOS figure is what the method gives, and its test is left failing. Our VT
is the intercept of a line through sqrt(Id), not the model's threshold, and
over the window the 0.15 um NMOS current rises almost linearly with Vgs (see
Method). For a current that is linear in Vgs, that intercept lies twice as far
below the middle of the window as the threshold does, so it moves twice as far
when the threshold moves, which accounts for a factor of about 2. We have not
worked out why the PMOS intercept follows its threshold instead. So
``pelgrom_vt_v_um`` is the spread of the square-law VT that eq. 6 uses, and for
the NMOS it is about twice the kit's threshold mismatch, which is 7.9 mV um for
this finger (20.4 mV * sqrt(0.15 um2)).

Because the kit varies VT only, all of the k' spread is made by the fit from
the same draws that move VT. Sigma VT and sigma k' of a device are therefore
not independent, and the sizer must not add them as if they were. The file
gives their correlation at each area, which ``make char`` finds between 0.946
and 0.9999 (the lowest for the PMOS at tt, one finger). The file also gives
the spread of the drain current at 0.85 VDD on the gate (the middle point of
the window, near where x2 drives the gain inverter in a stall) and its
Pelgrom coefficient A_Id, and that is what the sizer uses.

=======  =========  ===========
corner   device     A_Id (% um)
=======  =========  ===========
tt       nfet_01v8  1.327
tt       pfet_01v8  0.850
ss_hot   nfet_01v8  1.768
ss_hot   pfet_01v8  0.942
ff_cold  nfet_01v8  0.971
ff_cold  pfet_01v8  0.661
=======  =========  ===========

These come from the same ``make char`` run as the table above.

A later command reads the coefficients through
``skew::characterise::mismatch``, which first runs the characterisation reader
(see Bad input) and then returns ``pelgrom_vt_v_um``, ``pelgrom_k_um``, the
sample count, the correlation at one finger and A_Id. It ends with one line naming the file and ``Run make char.`` when
any member is missing, is written as a string, is not finite or is negative,
when A_VT is below the 1e-4 V um floor (A_k may be zero), when the seeds are
not distinct whole numbers in an array of bare numbers, when the sample count
is not a whole number shared evenly by the seeds, or when the areas are not
those of one and four unit fingers at the file's length, or when a correlation
lies outside -1 to 1. A_Id and the current spreads must be positive. ``-mismatch`` given
twice or with a value (``-mismatch 1``, ``-mismatch=0``) ends with exit code 2,
as other bad arguments do.

Bad input
---------

Arguments are checked before any run. An unknown option, device or corner, a
length outside the kit's model bins at the unit width, a kit that is not in
``$PDK_ROOT`` (the tests use ``nokit``) or an unset ``PDK_ROOT`` ends with one
line on stderr and exit code 2. A missing ngspice, an ngspice that exits
non-zero, an error line, a figure that is missing, unparsed or printed twice,
a log that ends before its figures do, or a fit outside its residual limit ends
with one line naming the run folder and exit code 1. In every one of these
cases nothing is written to ``build/char``.

A later command reads a characterisation through ``skew show``'s reader, which
ends with one line naming the file, exit code 1 and ``Run make char.`` when the
file is missing or is not the one asked for. The file must be one JSON object
with nothing after it and no member given twice, and an empty file, or one of
white space only, is refused as empty. Its device, polarity, corner and kit
must be the ones asked for (``skew show -kit`` defaults to sky130A and checks
the kit as ``skew characterise`` does), its process and resistor and capacitor
levels must be the corner's, its length must be the one asked for and
its width the unit width, and its supply and temperature must be the corner's
in the specification (each within one part in a million). Every figure must be
a finite number, not a string. k', lambda, Cgs, W, L and the supply must be
positive and the residuals must not be negative, while VT and Cgd may take
either sign. ``skew-read-*`` in ``tests/skew.test`` edits one member of a good
file per case.

``SKEW_BUILD`` may be a relative path. It is taken from the folder in which
``skew`` starts.
