Passive unit cells
==================

Two leaf cells carry no transistors. The feedback_resistor leaf is one
sky130_fd_pr__res_high_po_0p35 segment, 0.35 um wide with 4.84 um of drawn
body, which Magic extracts as l = 5 um. Rf is built from whole segments in
series, and the sizer picks the count. The mim_unit leaf is one
sky130_fd_pr__cap_mim_m3_1 of 2 x 2 um, and the Miller bank is built from it.

=================  =====  ==================================================
cell               port   connection
=================  =====  ==================================================
feedback_resistor  A      one end of the segment (metal1 on the poly contact)
feedback_resistor  B      the other end
feedback_resistor  VSS    body terminal, the p+ guard ring
mim_unit           TOP    top plate, metal4
mim_unit           BOT    bottom plate, metal3
mim_unit           VSS    p+ substrate tap
=================  =====  ==================================================

Every figure on this page comes from ``benches/study/passive_units.sh``, either
in its ``model`` mode (deck ``passive_units.sp``, kit devices only) or in its
``extracted`` mode (deck ``passive_extracted.sp``, the cells that signoff
extracted). Each table names its run. The three corners are those of the
specification: tt (27 C), ss_hot (ss, 125 C, res and cap high) and ff_cold
(ff, -40 C, res and cap low). The supply of a corner does not enter these
models.

Feedback resistor segment
-------------------------

We draw a segment of l = 5 um because it gives about 6 kOhm. Near 50 kOhm one
segment is then a step of about 12%. At tt, 7, 8 and 9 segments give 41.6,
47.5 and 53.4 kOhm, which covers the 40 to 52 kOhm that the first sizing cuts
used. The sizer wants the smallest Rf that still holds the bias, because the
bias settles in about 5 Rf (Cde + bank) after a restart, and finer steps let it
stop closer to that value. Shorter segments would give finer steps, but the
head resistance is a larger share of a short segment. It is 12% of a 5 um
segment and 24% of a 2 um segment (2.95 kOhm at tt). In this model the head has
its own corner term and no temperature coefficient, so a short segment follows
the sheet resistance less closely. A 10 um segment (10.9 kOhm at tt)
would make the step near 50 kOhm about 22%.

Run ``passive_units.sh model`` in its default folder ``build/study/passive``.
The 2 um and 10 um figures above come from the same script with ``SEGLEN=2``
and ``RUN_DIR=build/study/passive/len2``, and with ``SEGLEN=10`` and
``RUN_DIR=build/study/passive/len10``.

=======  ========  ========  ========  ========  ========  ==========  ========
corner   R 1 uA    R 0.4 V   2 seg.    4 seg.    8 seg.    8 seg./8R   C body
         (kOhm)    (kOhm)    (kOhm)    (kOhm)    (kOhm)                (fF)
=======  ========  ========  ========  ========  ========  ==========  ========
tt       5.9380    5.9380    11.876    23.752    47.504    1.00000     0.2448
ss_hot   6.8920    6.8920    13.784    27.568    55.136    1.00000     0.3011
ff_cold  5.1160    5.1160    10.232    20.464    40.928    1.00000     0.1916
=======  ========  ========  ========  ========  ========  ==========  ========

R 1 uA is read from the operating point with 1 uA forced into A and B at ground,
and R 0.4 V with 0.4 V across the segment. The gate of the gain inverter draws no
current, so in lock Rf carries almost none, and the other tables on this page
use the 1 uA figure. During a stall Rf sees a few hundred mV. The two figures
are equal because the kit's res_high_po model in the combined library has no
voltage coefficient (its voltage terms are commented out), so the stall figure
says nothing about the silicon's own voltage dependence.

The segment spreads from 5.12 kOhm at ff_cold to 6.89 kOhm at ss_hot, which is
-14% and +16% from tt. Whole segments add exactly, with the 2, 4 and 8 segment
strings at 2, 4 and 8 times one segment to the printed digits. This shows that
the model has no term that depends on the number of instances. These figures
leave out the cell's own leads, which the extracted cell adds (see Extracted
segment below), and the wiring between segments, which will show up only at
block level. C body is the segment's own capacitance to its body, read at
100 MHz with A and B driven together and VSS at AC ground.

MIM unit
--------

The model value is read from an AC run at 100 MHz with TOP driven by 1 V and BOT
at AC ground, as C = \|Im(I)\|/(2 pi f V). The extracted cell is read in the
same way with VSS at ground. Its TOP to BOT figure is the current into BOT, so
it does not include either plate's capacitance to VSS. Each plate's capacitance
to VSS is the current into VSS with that plate driven and the other at ground.

Run ``passive_units.sh model`` (model column) and ``passive_units.sh
extracted`` (the rest), both in the default folder ``build/study/passive``.

=======  =======  =========  =========  ========  ========
corner   model    extracted  extracted  TOP to    BOT to
         (fF)     TOP-BOT    / model    VSS       VSS
                  (fF)                  (fF)      (fF)
=======  =======  =========  =========  ========  ========
tt       9.2450   9.8246     1.063      0.3970    0.6220
ss_hot   11.2393  11.8189    1.052      0.3970    0.6220
ff_cold  7.5170   8.0966     1.077      0.3970    0.6220
=======  =======  =========  =========  ========  ========

The extracted unit is the model's device plus 0.58 fF of wiring capacitance
between BOT and TOP (Cw0 in the netlist), most likely where the metal4 lead
passes over the metal3 plate outside the capacitor area. That capacitance does
not move with the cap corner, so the extracted unit spreads a little less than
the model (-17.6% and +20.3% from tt, against -18.7% and +21.6%). The bottom
plate has 0.62 fF to VSS and the top plate 0.40 fF, which the bank sees on x2
or y depending on which plate goes where. The top plate also has one wiring
resistor of 0.28 Ohm (Rw0) between the TOP port and the device, which is far
too small to show in these figures.

Extracted segment
-----------------

Signoff extracts both cells with ``parasitics = "rc"``, like every other leaf.
The extracted segment is read in the same way as the model one, with VSS at
ground. Run ``passive_units.sh extracted`` in ``build/study/passive`` (the
model columns come from the same run).

=======  ========  =========  ==========  ==========  ========  =========
corner   model R   extracted  difference  extracted   model     extracted
         (kOhm)    R (kOhm)   (Ohm)       / model     C body    C body
                                                      (fF)      (fF)
=======  ========  =========  ==========  ==========  ========  =========
tt       5.9380    5.9711     33.07       1.0056      0.2448    1.4820
ss_hot   6.8920    6.9251     33.07       1.0048      0.3011    1.5383
ff_cold  5.1160    5.1490     33.07       1.0065      0.1916    1.4288
=======  ========  =========  ==========  ==========  ========  =========

The difference is the wiring resistance in series with the device. The
feedback_resistor netlist holds 22 wiring resistors (Rw0 to Rw21). Eleven
form a mesh from port A through four internal nodes to the device's A terminal,
and ten form the same kind of mesh at B. Reduced by nodal analysis of the
netlist, the A mesh is 16.63 Ohm and the B mesh 16.45 Ohm, which adds up to the
33.07 Ohm seen at every corner. The wiring resistors carry no corner, so the
difference is the same at tt, ss_hot and ff_cold and is 0.48% to 0.65% of a
segment. The last one, Rw21 (424 Ohm), sits between VSS and the device's body
terminal and carries no DC current. The stall figure at 0.4 V equals the
1 uA figure at every corner, as in the model.

The extraction adds 0.62 fF from each end of the segment to VSS, now spread
over four mesh nodes per end (0.155 fF each), which is why the extracted C body
is 5 to 7.5 times the model's own. The feedback_resistor netlist holds its one
device (``res_high_po_0p35 l=5``), 22 wiring resistors and 12 wiring
capacitors, and the mim_unit netlist holds its one device (``cap_mim_m3_1 l=2
w=2``), one wiring resistor and three wiring capacitors. These figures must be
run again whenever signoff writes new netlists.

Hand calculations
-----------------

The kit's combined library, which signoff and these decks load, takes
sky130_fd_pr__res_high_po_0p35 from a wrapper in
``rescap/sky130_fd_pr__model__res.model.spice`` around
sky130_fd_pr__res_high_po in ``continuous/models_resistors.spice``, and
sky130_fd_pr__cap_mim_m3_1 from ``continuous/models_capacitors.spice``. It does
not load the model files of these two devices under
``libs.ref/sky130_fd_pr/spice``, whose rcon, rsheet and var_mult (resistor) and
camimc, cpmimc, m3_dw and tol_m3 (MIM) belong to the ``libs.tech/ngspice``
library. The calculations below therefore use the parameters of the models
that were simulated. The libs.ref files give close nominal values,
rcon + 5 rsheet = 590.0 + 5 x 1112.4 = 6152 Ohm and, with m3_dw = -0.025 um,
2.00 x 1.975\ :sup:`2` + 0.19 x 2 x (1.975 + 1.975) = 9.30 fF, against
5938 Ohm and 9.245 fF simulated at tt.

For the segment, the model is a head resistor and a body resistor in series,

    R = rhead_ps h / (weff + 0.1558) + rs (l + 0.247) / weff x (1 + tc1 dT + tc2 dT\ :sup:`2`)

with rhead_ps = 345.83 Ohm, weff = w - 0.001 + 2 polycd - 0.0672 (0.69 - w) in
um, tc1 = 0.514e-3 /K, tc2 = 0.122e-5 /K\ :sup:`2` and dT = T - 30 C, because
the body model has tnom = 30. The head has no temperature coefficient. The
corner enters through three terms. The sheet resistance rs
(sw_sky130_fd_pr__res_high_po_rs) is 325 Ohm, 370 Ohm for res high and 277 Ohm
for res low. The head factor h (sw_poly_head_res) is 1, 1.125 and 0.875. The
width shift polycd is sw_polycd in um, +0.0055 at ss and -0.0055 at ff, and it
comes from the FET section, so the process corner also moves the resistor
width. The kit's weff adds 2 sw_polycd a second time in metres, which is
negligible in a width given in um. The Monte Carlo and mismatch terms are zero
in these sections. The sim. column is the ``model`` run in
``build/study/passive``.

=======  =====  =====  ========  ======  =======  =======  ======  =====
corner   rs     h      weff      head    body     calc.    sim.    sim./
         (Ohm)         (um)      (Ohm)   (Ohm)    (Ohm)    (Ohm)   calc.
=======  =====  =====  ========  ======  =======  =======  ======  =====
tt       325    1      0.32615   717.6   5220.5   5938.0   5938.0  1.000
ss_hot   370    1.125  0.33715   789.2   6102.8   6892.0   6892.0  1.000
ff_cold  277    0.875  0.31515   642.5   4473.4   5116.0   5116.0  1.000
=======  =====  =====  ========  ======  =======  =======  ======  =====

The temperature factor on the body is 0.99847 at 27 C, 1.05984 at 125 C and
0.97000 at -40 C. The segment's own capacitance to its body is
(l + 2.08) weff x 1.06e-4 F/m\ :sup:`2` x fox, with fox (sw_fox_poly_cap)
equal to 1, 1.19 and 0.81 for cap typical, high and low. That gives 0.2448,
0.3011 and 0.1916 fF, equal to the ``model`` run's figures to four digits.

For the MIM unit the model is one capacitor with no perimeter term,

    C = ca (w + dw)(l + dw)

with ca = sw_cap_mim_ca and dw = sw_cap_mim_dw from the corner's
``parameters_cap_*.spice``. The sim. column is again the ``model`` run.

=======  ===========  ======  ===========  ===========  =====
corner   ca           dw      calc.        sim.         sim./
         (fF/um2)     (um)    (fF)         (fF)         calc.
=======  ===========  ======  ===========  ===========  =====
tt       2.00         0.150   9.2450       9.2450       1.000
ss_hot   2.23         0.245   11.2393      11.2393      1.000
ff_cold  1.78         0.055   7.5170       7.5170       1.000
=======  ===========  ======  ===========  ===========  =====

Rerunning
---------

From the repository root, with ``PDK_ROOT`` set to the folder that holds
``sky130A``::

    bash benches/study/passive_units.sh
    bash benches/study/passive_units.sh extracted

The first command is the ``model`` mode. Each mode copies its deck into one
folder per corner under ``build/study/passive/model`` or
``build/study/passive/extracted`` (``RUN_DIR`` moves the top folder), and runs
the three corners as three single-threaded ngspice jobs at once. The decks hold
the tt section of the combined ``sky130.lib.spice`` written out line by line.
The script moves it to the corner's process section, replaces res_nom, cap_nom
and res_typical__cap_typical as signoff does, and stops if the result differs
from the kit's own section. ``SEGLEN``, ``CAPW`` and ``CAPL`` change the
segment length and the MIM size. The ``extracted`` mode reads
``build/signoff/phase_shifter/netlists/feedback_resistor.spice`` and
``mim_unit.spice`` (``NETLISTS`` moves the folder). It stops with a message
naming them if either is missing, and it checks their port order (A B VSS and
TOP BOT VSS). On this machine the ``model`` mode took 0.33 s of wall time and
the ``extracted`` mode 0.26 s.
