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
coefficients or the drain junction figures (see Junctions below), however new
it is.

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

Junctions
---------

The leaf schematics give every device its drawn drain area and perimeter (AD,
PD), so the predictor adds the drain-body capacitance Cdb to eq. 9. Every run
of ``skew characterise``, with or without ``-mismatch``, measures what it needs
at two reverse biases of the drain junction, zero and half the corner's supply.
The kit's FETs are BSIM4 with permod = 1, so PD includes the gate edge, the
sidewall term is charged on PD - W, and the gate-edge sidewall is charged per
um of W whatever AD and PD are. Near a drawn geometry we therefore write

::

    Cdb = c_edge W + cj AD + cjsw (PD - W)

and the file gives the three coefficients at each bias:

=========================  ====================================================
member                     contents
=========================  ====================================================
``junction_bias_v``        the reverse biases, ``[0, VDD/2]`` (V)
``cj_f_per_um2``           cj, per um2 of drain area (F/um2)
``cjsw_f_per_um``          cjsw, per um of drain perimeter beyond the gate
                           edge (F/um)
``cj_gate_edge_f_per_um``  c_edge, per um of width (F/um), the gate-edge
                           junction and the off device's own drain-body charge
=========================  ====================================================

Each member is an array of two numbers, the first at zero bias and the second
at VDD/2. For the inverter NMOS drain (W = 1 um, AD = 0.295 um2, PD = 2.59 um)
the tt figures below give Cdb = 0.705 fF at zero bias and 0.478 fF at 0.9 V.
For the PMOS drain (W = 2 um, AD = 0.59 um2, PD = 4.59 um) they give 1.209 fF
at zero bias.

The characterisation deck holds three more copies of the device for each bias,
at the unit width and the requested length. Each copy is off, with its gate on
its source, and its body has a source of its own. The reference copy has a
drain 0.3 um long beside the gate (AD = 0.3 W um2, PD = 2 (W + 0.3) um), the
second has 0.3 W um2 more area and the third 2 W um more perimeter. The
geometry, the steps and the biases are set in the ``junction`` plan of
``lib/skew/junction.tcl``. We keep the reference away from AD = 0, where
the model behaves differently, and from PD <= W, where PD - W leaves no
sidewall to measure.

The drain is ramped by 2 mV over 1 ns, in the sense that raises the reverse
bias (down for the PMOS, whose body is at VDD), and the body source's current
is integrated from 0.5 ns to 2.5 ns. The body's DC current before the ramp,
times the 2 ns window, is taken off the charge, because at 0.9 V at tt the
body already carries 0.9 pA of DC current, about as much as the 2 mV ramp
draws. The charge divided by
the step is the copy's Cdb. cj and cjsw are the differences from the reference
divided by the area and perimeter steps, and c_edge is what remains of the
reference copy once its area and sidewall terms are taken off, per um of W.

At VDD/2 the ramp is centred on the bias. At zero bias it starts at zero and
goes only the reverse way. Below zero the drain sits under its source, BSIM4
swaps the two, and the off device's body charge follows another curve. In a tt
AC run of the reference NMOS, Cdb just below zero was 0.692 fF against
0.714 fF just above it. Near zero that charge also bends sharply, which is why
the step is small. A 20 mV ramp up from zero read c_edge 3.7% below its
small-signal value at tt, and the 2 mV ramp reads it 0.6% below.

These are the figures of the ``make char`` run (run folders
``build/run/characterise-CORNER-DEVICE-0.15``), in fF/um2 and fF/um, at zero
bias and at VDD/2 (0.9 V at tt, 0.81 V at ss_hot, 0.99 V at ff_cold):

=======  =========  ===============  ================  ===============
corner   device     cj               cjsw              c_edge
=======  =========  ===============  ================  ===============
tt       nfet_01v8  1.346, 0.9466    0.03673, 0.03668  0.2500, 0.1401
tt       pfet_01v8  0.7377, 0.5487   0.09911, 0.07832  0.2586, 0.1519
ss_hot   nfet_01v8  1.666, 1.150     0.04232, 0.04216  0.3136, 0.1673
ss_hot   pfet_01v8  0.8792, 0.6205   0.1093, 0.08523   0.3881, 0.1660
ff_cold  nfet_01v8  1.067, 0.7523    0.03073, 0.03068  0.2030, 0.1129
ff_cold  pfet_01v8  0.6288, 0.4761   0.08986, 0.07114  0.2249, 0.1368
=======  =========  ===============  ================  ===============

The NMOS sidewall barely moves with bias, because its grading coefficient in
the kit is close to zero. A run fails, and nothing is written, when any of the
six figures is zero or negative, as it is when the copy with more area reads
no more charge than the reference.

Second read of the junctions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tests ``skew-junction-tt-*`` in ``tests/skew.test`` set the tt figures of
both devices against a deck of our own (``tests/cases/drain_junction_read.sp``).
It loads the kit's ``.lib`` section for the process, drives the drain of three
off copies with a 100 MHz AC source and reads Cdb from the imaginary part of
each body source's current. Its copies are drawn apart from the
characterisation's. They have drains of 0.5 W and 1.0 W um2 (PD = 2 (W + 0.5)
and 2 (W + 1.0) um), and the first again with 3 W um more perimeter, and the
three figures are solved from them. At zero bias its drain sits 10 uV on the
reverse side, for the reason given above. Every figure must agree within 5%,
which catches a factor of 2 either way. ``make test`` prints the ratios of our
figure to the AC read, and all twelve pass.

=========  ============  ======  ======  ======
device     bias          cj      cjsw    c_edge
=========  ============  ======  ======  ======
nfet_01v8  0             0.9994  1.0000  0.9940
nfet_01v8  0.9 V         1.0000  1.0000  1.0000
pfet_01v8  0             0.9995  0.9996  0.9915
pfet_01v8  0.9 V         1.0000  1.0000  1.0000
=========  ============  ======  ======  ======

The small shortfall at zero bias is the 2 mV ramp, which reads the charge
between 0 and 2 mV rather than at zero.

Hand calculation
~~~~~~~~~~~~~~~~

The kit gives the NMOS area junction capacitance as cjs = sw_nsd_pw_cj, and
at tt sw_nsd_pw_cj = 1.35e-3 F/m2 (0.00135 plus a corner offset of zero, so
the corner's multiplier sw_func_nsd_pw_cj = sw_nsd_pw_cj / 1.35e-3 is 1). The
model's tnom is 30 C and its tcj is 7.92e-4 per K, and tt runs at 27 C, so at
zero bias

::

    cj = 1.35e-3 F/m2 * (1 + 7.92e-4 * (27 - 30)) = 1.3468e-3 F/m2 = 1.3468 fF/um2

against the 1.3460 fF/um2 measured (0.9994). At 0.9 V the same parameters,
with mjs = 0.44 and pbs = 0.729 V raised by tpb = 1.2287e-3 V/K to 0.7327 V,
give 1.3468 / (1 + 0.9 / 0.7327)^0.44 = 0.9465 fF/um2, and the run measured
0.9466. The NMOS sidewall, cjsws = 3.6735e-11 F/m times the same multiplier,
is 0.03673 fF/um at 27 C, as measured. The gate-edge sidewall cjswgs is
0.2382 fF/um. It accounts for all of c_edge at 0.9 V, where
(1 + 0.9 / 0.95578)^0.8 takes it to 0.1401 fF/um. At zero bias it leaves
0.012 fF/um, which is the off device's own drain-body charge.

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
either sign. The four junction members must each be an array of exactly two
bare numbers, every junction capacitance must be positive, and
``junction_bias_v`` must be zero and half the file's supply (each within one
part in a million of the supply). ``skew-read-*`` in ``tests/skew.test`` edits
one member of a good file per case.

``SKEW_BUILD`` may be a relative path. It is taken from the folder in which
``skew`` starts.
