Leaf tile
=========

Every transistor leaf of the phase shifter has the same height, the same rails and the same pin row, so the tiler can place leaves side by side in a row, mirror them, and flip a neighbouring row to share a rail. The numbers below are the ones in ``layout/leaf/leaf.tcl`` (``leaf::tile``), and the tests in ``tests/leaf.test`` hold every leaf to them.

Pitch
-----

.. list-table::
   :header-rows: 1

   * - item
     - value
     - notes
   * - cell height
     - 6.12 um
     - 18 met1 tracks of 0.34 um
   * - cell width
     - a multiple of 0.46 um
     - 1.38 um for a one-finger inverter with L = 0.15 um
   * - VSS rail
     - met1, y = 0 to 0.48 um, full width
     - p+ tap below it, y = 0.18 to 0.47 um
   * - VDD rail
     - met1, y = 5.64 to 6.12 um, full width
     - n+ tap below it, y = 5.65 to 5.94 um
   * - n-well
     - y = 2.72 um to the top edge, full width
     - merges with the neighbour's n-well
   * - pin row
     - y = 2.72 um
     - met1 pins of 0.23 x 0.40 um, centred on the row
   * - pin columns
     - x = 0.46 um (A), next free 0.46 um column after the gate (Y)
     - Y is at x = 0.92 um for L up to 0.18 um
   * - NMOS finger
     - top edge at y = 2.32 um, at most 1.58 um wide
     - below the pin row
   * - PMOS finger
     - bottom edge at y = 3.12 um, at most 2.26 um wide
     - above the pin row

The rails are drawn inside the cell, so two rows share a rail only when one of them is flipped. The taps sit under the rails and run the width of the cell less 0.18 um at each end, which keeps the n+ tap inside the n-well when a leaf stands alone.

Ports
-----

.. list-table::
   :header-rows: 1

   * - leaf
     - ports, in the schematic's order
     - notes
   * - sizing_inverter, gain_inverter, buffer_inverter
     - A, Y, VDD, VSS
     - A on the gate contact, Y on the joined drains
   * - transmission_gate
     - A, B, EN, VDD, VSS
     - A is the x2 side, B the MIM unit side, EN the code bit

Every signal pin is a met1 pad of 0.23 x 0.40 um on the pin row and on a grid column, and VDD and VSS are the met1 rails. The Magic port indices follow the schematic's order.

Transmission gate
-----------------

The switch is 3.22 um wide (seven columns). The pass pair has two NMOS and two PMOS fingers on a 0.46 um pitch, with A on the shared middle diffusion at x = 0.92 um and B on the two outer diffusions at x = 0.46 and 1.38 um. We put A in the middle because A is x2, which every bank switch loads in every code, so it gets one diffusion instead of two. The two B columns are joined by met1 straps across the NMOS and across the PMOS. The inverter that makes ENB stands to the right, with its output at x = 2.30 um and its source and the EN pin at x = 2.76 um.

The NMOS and PMOS pass gates take opposite signals, so they cannot share poly as the inverters do. A poly bar under the NMOS diffusions joins the two NMOS gates to the inverter's gate (EN), and a poly bar over the PMOS diffusions joins the two PMOS gates to a contact on the inverter output (ENB). These bars set the widest fingers the tile holds: 1.31 um for the NMOS and 1.94 um for the PMOS, and the inverter PMOS must stay 0.24 um narrower than the pass PMOS so that its gate clears the upper bar. ``leaf::transmission_gate`` refuses sizes past these limits.

MIM unit and resistor segment
-----------------------------

These leaves hold no transistors, so they do not follow the row pitch.

.. list-table::
   :header-rows: 1

   * - leaf
     - size
     - ports
     - arrangement
   * - mim_unit
     - 3.00 x 3.60 um
     - TOP (met4 strap, full height), BOT (met3 plate, full width), VSS (met1, bottom edge)
     - units in a row share the bottom plate and units in a column share the top plate
   * - feedback_resistor
     - 10.46 x 1.65 um
     - A and B (met1 on the two heads), VSS (met1 on the ring)
     - segments lie along x, each in its own p+ ring, and are joined in series by the tiler

The MIM unit is a 2 x 2 um cap_mim_m3_1 with the surrounds of Magic's own generator (met3 0.2 um around the MIM, the top-plate contact 0.2 um inside it). The rows are 3.6 um apart because each row of bank units has a bottom plate of its own, and a MIM must stay 1.34 um from unrelated met3. Along a row the units are 1.0 um apart, and their plates merge. A p+ tap under a met1 strap runs along the bottom edge, as in the transistor rows.

The resistor segment is a res_high_po_0p35 body with the generator's heads (2.16 um each), in a ring of p+ diffusion that ties its body terminal to VSS. The body is drawn 0.16 um shorter than the model's length, because Magic's extraction adds that back. Its electrical figures are in ``doc/passive_units.rst``.

Wells
-----

The leaves draw no deep n-well. The tiler places each island of leaves in deep n-well with its own n-well ring, and the n-well of every leaf in the island touches that deep n-well, so each PMOS body takes the island's supply (VDDA in the core, VDD in the buffers). Each leaf's p+ tap then ties the isolated p-well under its NMOS to VSS. A leaf supply port is called VDD whichever island it sits in.

Checks
------

``make test`` holds the geometry of every leaf to the numbers above in plain Tcl (``tests/leaf.test``), including the option limits of each leaf procedure and the separation of the switch's two gate nets, and checks that ``layout/leaf/draw.tcl`` writes a ``.mag`` and a ``.gds`` for every leaf (``tests/magic.test``). DRC, LVS and extraction of each leaf are run by ``signoff run`` on those views.

The tiled block (``doc/phase_shifter.rst``, Layout) is the arrangement that ``signoff run`` checks. Its rows abut leaves side by side without mirroring, and the rows stand 0.46 um apart rather than sharing a rail, so a VDD rail never meets a VSS rail. The MIM units abut in rows and columns at their own pitch, and the resistor segments abut in one row, each mirrored so that its B head faces left. DRC and LVS of the whole block pass in ``signoff run``, so these arrangements are clean. Mirrored leaves in a row and rows that share a rail have not been drawn, so they have not been checked.
