Drawn V/I core
==============

The V/I core (cells/vi_core.spice) is drawn in Magic by the script layout/vi_core.tcl.
Every device comes from the kit's device generators, and the script places them and draws every route as straight metal at fixed coordinates.
Metal1 stays inside the devices, metal2 runs horizontally and metal3 vertically.
The core is 132.5 um wide and 78.7 um tall.

.. figure:: vi_core_layout.png
   :width: 100%

   The drawn core, plotted by layout/plot.py from build/layout/vi_core.gds (``make layout_png``).

Floorplan
---------

The blocks are stacked in five bands, from vss at the bottom to avdd at the top.
The sinks and headers form the lowest band, with the two sink rows in one substrate ring and a header on either side of the upper row.
The resistor array lies above them, turned so that its units run horizontally.
The pair row holds eight n-wells, above it the four cascodes share one avdd well, and the five tail rows share another at the top.
A channel on each side carries one metal3 line a net between the bands.
The left channel carries vtail, t1p, t2p, s2p, s2n and ia, and the right one t1n, t2n, s1p, s1n, ib, vss and avdd, because the resistor array's contacts for R2 face west and those for R1 face east.

Every substrate tie is on vss, which is the only net that touches the substrate.
The pair wells are tied to their own sources through their guard rings, and the tail and cascode wells to avdd.

Pair wells
----------

Each pair device is split into two halves, each in a well of its own, and the eight wells are placed so that both pairs share one centroid on the vertical axis.
Positions are counted from the west.

.. list-table::
   :header-rows: 1

   * - Position
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Half
     - M3a
     - M1a
     - M2a
     - M4a
     - M4b
     - M2b
     - M1b
     - M3b
   * - Well
     - s2p
     - s1p
     - s1n
     - s2n
     - s2n
     - s1n
     - s1p
     - s2p

A half of M1 or M2 is 6 fingers of 10/2 um, and a half of M3 or M4 is 2 fingers of 7.5/2 um.
The wells are 3 um apart.
M1 and M3 take their gates from the top contacts (inp), M2 and M4 from the bottom ones (inn), so that the two gate lines never cross.

Tail and sink arrays
--------------------

The tail units are fingers of 1.5/8.5 um in five rows of twelve, each with its own diffusion.
In the table, A is t1p, B is t1n, C is t2p, D is t2n and X a dummy, and rows are counted from the bottom.

.. list-table::
   :header-rows: 1

   * - Row
     - Units, west to east
   * - 4
     - X B A B A B A B A B A X
   * - 3
     - X A B A B A B A B A B X
   * - 2
     - X X X C D D C C D X X X
   * - 1
     - X B A B A B A B A B A X
   * - 0
     - X A B A B A B A B A B X

The main tails share one centroid in both axes.
The small tails mirror each other about the middle of their row, and their centroids lie a third of a unit pitch (3.1 um) apart, because three units a side cannot share a centroid in one row.
The cascodes lie in one row in the order MC2p, MC1p, MC1n, MC2n.

The sink units are fingers of 1.5/15 um in two rows of four, where A is a unit of MSa (ia) and B one of MSb (ib).

.. list-table::
   :header-rows: 1

   * - Row
     - Units, west to east
   * - 1
     - A B B A
   * - 0
     - X B A X

Resistor array
--------------

R1 and R2 are twelve res_high_po units of 1.41/108 um in one array.
Counted from the bottom, the units are X R2 R2 R1 R2 R2 R2 R2 R1 R2 R2 X, so both resistors share the array's centroid.
Units next to each other are joined on metal1 and units further apart by metal3 lines beside the contacts.

Dummies
-------

Every dummy has all of its terminals on one supply, so LVS drops it.
The 14 tail dummies have their drain, source and gate on avdd, the two sink dummies on vss, and the two dummy resistor units are shorted to the array's vss ring at both ends.
A dummy whose gate was left on the bias line (vtail or vsink) was counted as a device, because its drain and source alone on one net do not make it a shorted dummy.

Labelled nets
-------------

Every port is labelled in the top cell, and so is every inner net that a testbench reads.
The extracted netlist keeps these names (v(xvi.s1p) and so on).

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Port
   * - avdd, vss, vtail
     - metal3
     - 1, 2, 5
   * - inp, inn
     - metal2
     - 3, 4
   * - vcas
     - metal1
     - 6
   * - vsink, vhdr, ra, rb
     - metal2
     - 7, 8, 9, 10
   * - ia, ib, s1p, s1n, t1p, t1n, s2p
     - metal3
     -

Parameters
----------

The counts that set the ratios p, q and x are variables at the top of the script.
A retune changes one line there and the matching lines of cells/vi_core.spice.

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Sets
   * - small_finger_width, small_fingers
     - 7.5 um, 2
     - the halves of M3 and M4 (q)
   * - small_tail_units
     - 3
     - the small tail units a side (p)
   * - r2_units
     - 8
     - the units of R2 (x)

The small-pair finger count and the R2 unit count must be even, and a small finger must be at least 3.55 um wide to hold the six lines that cross the pair wells.
A copy with small fingers of 5 um, four small tail units a side and six R2 units matched its edited schematic and passed DRC.

Building and checking
---------------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - Runs the script in Magic and writes build/layout/vi_core.gds, which is never committed
   * - ``make layout_png``
     - Plots doc/vi_core_layout.png from that file
   * - ``signoff extract signoff/vi_core.toml``
     - Extracts the core and matches it against the schematic, in seconds
   * - ``signoff run signoff/vi_core.toml``
     - DRC in the kit's KLayout deck and in Magic's rules, LVS, extraction, the offset testbench and the planted layout fault

The offset testbench (benches/vi_core_offset.sp) loads the extracted core with the schematic bias and both ring channels with their tap buffers, the rings held so that a DC analysis has an operating point.
The inputs come through the column model (10 kohm, 200 fF).
Three DC points 5 mV apart around 0.7 V give the input at which the two ring currents are equal.

Results
-------

Figures from ``signoff run signoff/vi_core.toml -j 2`` on the working tree of 2026-12-22, verdict SIGNOFF PASS, at tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C) and ff_hot (3.6 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Area (um2)
     -
     - 10435
     -
     -
   * - Wiring capacitance, all nets (fF)
     -
     - 1057
     -
     -
   * - DRC errors, KLayout and Magic
     - 0
     - 0
     -
     -
   * - LVS
     - match
     - 72 devices and 10 ports match
     -
     -
   * - Systematic input offset (mV)
     - -0.5 to 0.5
     - 2.3e-8
     - 1.6e-7
     - 6.7e-9
   * - Ring current at balance (uA)
     -
     - 8.61
     - 8.47
     - 8.77
   * - Transconductance of the ring current difference (uA/V)
     -
     - 24.2
     - 22.2
     - 26.1

The drawn devices are the same on both sides, so the core has no systematic offset at DC beyond rounding, as in the schematic (3.2e-9 mV at tt).
The routes are not symmetric, and their capacitance differs between the two sides.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - vtail
     - 211
   * - s1p, s1n
     - 123, 117
   * - t1p, t1n
     - 81, 76
   * - ia, ib
     - 77, 80
   * - s2p, s2n
     - 59, 56
   * - inp, inn
     - 56, 52
