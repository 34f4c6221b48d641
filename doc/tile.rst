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

   * - port
     - direction
     - layer
   * - A
     - input
     - met1, gate contact
   * - Y
     - output
     - met1, on the joined drains
   * - VDD
     - supply
     - met1 rail, n-well tap
   * - VSS
     - ground
     - met1 rail, p+ tap

The port order of each schematic in ``cells/`` is A, Y, VDD, VSS, and the Magic port indices follow it.

Wells
-----

The leaves draw no deep n-well. The tiler places each island of leaves in deep n-well with its own n-well ring, and the n-well of every leaf in the island touches that deep n-well, so each PMOS body takes the island's supply (VDDA in the core, VDD in the buffers). Each leaf's p+ tap then ties the isolated p-well under its NMOS to VSS. A leaf supply port is called VDD whichever island it sits in.

Checks
------

``make test`` holds the geometry of every leaf to the numbers above in plain Tcl (``tests/leaf.test``) and checks that ``layout/leaf/draw.tcl`` writes a ``.mag`` and a ``.gds`` for every leaf (``tests/magic.test``). DRC, LVS and extraction of each leaf are run by ``signoff run`` on those views.

The tile pitch has not yet been checked in an arrangement, because no tiled block exists yet and DRC is left to signoff, which judges the leaves one at a time until then. A leaf that is clean on its own can still break a spacing or well rule when it abuts a mirrored neighbour or shares a rail with a flipped row. Abutment in both mirrors and across shared rails is checked when the tiled block goes through ``signoff run``.
