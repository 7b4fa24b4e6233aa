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
     - DRC in the kit's KLayout deck and in Magic's rules, LVS, extraction, the settling testbench and the planted layout fault

The settling testbench (benches/vi_core_settling.sp) holds the core's one row, because a capacitance-only extraction cannot move a DC figure and the settling after an input step depends on the capacitance of every node in the signal path.
The core is biased by ideal sources at the voltages that the bias block gives it at each corner, and the inputs step from -FS to +FS (1 ns edges) through the column model (10 kohm, 200 fF).
Each ring top is loaded by a linearised running ring (benches/ring_loads.inc): the ring's slope resistance at the ring current of zero input (14.3 kohm at tt, from the drawn channel fed through a header at the ring current and 1 uA either side) to the voltage that puts the top at its level there, beside the held ring's top capacitance and the 15 fF wire estimate.
The figure is the time from the step until the difference of the two header currents last leaves a band of 0.1 % of its step around its final value.

The row holds it to 160 ns.
Single windows open at most every 96 cycles, so an input that changes as one window closes has 16 cycles (160 ns) to settle before the next opens, and 0.1 % of a full-scale step is about a third of an LSB.
A resistor of the ring's top voltage over its current (103 kohm at tt) in place of the linearised ring makes the ring-top node about seven times slower, and with the loads of the former ring stage it read 265 ns at tt.
With both rings of that stage running as transistors instead, the charge that the current difference lacks after the step, over the step of the current, came to 8.41 ns at tt against 8.33 ns with the linearised loads (extracted core, ring channels without their route estimates, trapezoidal at 0.05 ns, 2026-12-23).

Results
-------

Figures from ``signoff run signoff/vi_core.toml`` in the whole run of commit 9be83c9, verdict SIGNOFF PASS, at tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C) and ff_hot (3.6 V, 85 C).
The schematic's figures come from ``signoff sim signoff/vi_core.toml vi_core_settling --schematic`` on 2026-12-23, with the ring loads of the former ring stage, and those loads gave 41.9, 40.5 and 47.6 ns on the extracted core.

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
   * - Settling to 0.1 % after a full-scale step, extracted (ns)
     - at most 160
     - 42.4
     - 41.4
     - 45.9
   * - Settling to 0.1 % after a full-scale step, schematic (ns)
     -
     - 35.7
     - 33.3
     - 39.7
   * - Step of the header current difference (uA)
     -
     - 9.64
     - 8.87
     - 10.40

The extraction lengthens the settling by 6 to 8 ns (17 to 22 %).
Halving the maximum step of 0.1 ns twice, and a reltol of 1e-4, moved the figure by less than 0.01 ns at tt.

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

Drawn ring channel
==================

The ring channel (cells/ring_channel.spice) is one 11-stage differential ring of cells/ring.spice with its hold switches and the 11 tap buffers that read it.
Both rings of the macro are copies of this cell.
It is drawn in Magic by the script layout/ring_channel.tcl.
Every device is a single finger of its schematic size from the kit's generators, drawn without a guard ring of its own, and the script draws the wells, the ties and every route as straight metal at fixed coordinates.
Metal1 stays near the devices, metal2 runs horizontally and metal3 vertically.
The channel is 73.1 um wide and 40.6 um tall (2966 um2).

.. figure:: ring_channel_layout.png
   :width: 100%

   The drawn channel, plotted by layout/plot.py from build/layout/ring_channel.gds (``make layout_png``).

Floorplan
---------

The stages lie in two rows that face each other across the middle of the cell.
Stages 0 to 5 run east in the lower row, and stages 6 to 10 run west in the upper row, which is the lower row turned by 180 degrees and set in by half a slot.
Each stage takes a slot 10 um wide, with its tap buffer in the same slot on the outer side of its row.
From the middle outwards, a row holds these bands.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - Middle rail
     - vss on metal1 over a p-tap strip, shared by both rows
   * - Stage nfets
     - two nfets a stage, drains towards the middle onto one metal2 track
   * - Node tracks
     - four metal2 tracks that carry the ring nodes, crossed by the gate lines of the stages
   * - Stage pfets
     - four pfets a stage in the ring well, drains outwards onto one metal2 track
   * - Top rail
     - top on metal1 over the n-tap strip of the ring well
   * - Tap rail
     - vss on metal1 over a p-tap strip, which takes the sources of the tap buffers' nfets
   * - Tap buffers
     - the nfets of each buffer, three channels of metal2 tracks and its pfets in the vdd well
   * - Outer ring
     - vss on metal1 over the p-tap ring around the whole cell

Within a slot the stage pfets lie in the order latch_p, forward_p, forward_n, latch_n from the slot's start, and the two forward nfets under the forward pfets.
The forward gates of a stage are straight metal1 lines from the nfet's gate contact to the pfet's, and the latch gates run from the pfet's gate contact to the node track, each with a via onto its node's track.
Each node has one metal3 riser in its own slot, 3.32 um (p) or 6.68 um (n) from the slot's start, which joins the pfet drain track, the node track, the nfet drain track and the gate of its tap buffer's input device.

Stage placement
---------------

A node joins the drains and the other side's latch gates of its own stage to the forward gates of the next stage and to its tap buffer.
In the folded rows the next stage is one slot along, so every node track is about one slot long (10.8 um for p, 13.4 um for n).
The two nodes at each end of the rows (p5 and n5 at the east end, p10 and n10 at the west end) turn on their risers through the middle to a short track in the other row, and come to the same capacitance as the others.
The half-slot offset of the upper row makes the two turns alike.
A first drawing with the stages interleaved in one row (0, 10, 1, 9, and so on) had every node cross two slots and gave about 10.6 fF a node, with the stage's former latch nfets.

The node tracks are ordered n_even, p_odd, p_even, n_odd from the pfets, counting by the stage's index.
A node therefore runs beside nodes of nearly its own phase, and p_k never runs beside n_k.
In the lower row p10 and n10 take the tracks of the odd stages, because p0 and n0 hold the even ones there.

The hold nfet lies in the lower row west of stage 0.
The hold pfet (10/0.15 um) is turned so that its width runs east in the empty half slot of the upper row, inside that row's ring well.
Its source is strapped to the upper top rail, and p0's riser runs on through the middle to its drain.

Wells and ties
--------------

The stage pfets of each row, and in the upper row the hold pfet, sit in one n-well tied to top by the n-tap strip under the top rail and by n-tap strips at both ends of the well.
The tap buffers of each row have an n-well of their own tied to vdd, ringed by n-taps.
The ring of the tap well has metal1 at both ends and li along its long sides, with metal1 drops onto vdd between the slots, where the vdd pads of neighbouring limiters are joined.
A p-tap rail on vss lies between each tap well and the ring well.
The cell is enclosed by a p-tap ring on vss, and vss is the only net that touches the substrate.

Labelled nets
-------------

Every port is labelled in the top cell in the schematic's order.
The node nets p0 to p10 and n0 to n10 are labelled on their risers, so that the extracted netlist keeps their names (v(xdut.xchan_a.p3) and so on).

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Port
     - Place
   * - top, vdd, en
     - metal3
     - 1, 3, 4
     - lines at the west end that join the two rows
   * - vss
     - metal1
     - 2
     - outer ring
   * - run, hold
     - metal2
     - 5, 6
     - west edge
   * - t0 to t5
     - metal3
     - 7 to 12
     - bottom edge
   * - t6 to t10
     - metal3
     - 13 to 17
     - top edge

Building and checking
---------------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make layout``
     - Writes build/layout/ring_channel.gds beside build/layout/vi_core.gds
   * - ``make layout_png``
     - Plots doc/ring_channel_layout.png as well
   * - ``signoff extract signoff/ring_channel.toml``
     - Extracts the channel and matches it against the schematic, in seconds
   * - ``signoff run signoff/ring_channel.toml``
     - DRC, LVS, extraction, the ring frequency testbench and the planted layout fault

The schematic of the channel is read from cells/ring_channel.spice together with cells/ring.spice, cells/ring_stage.spice and cells/tap_buffer.spice, which the configuration lists as the channel's own files.
The extracted netlist is flat, so it holds no subcircuit that could be taken for the bias block's ring_stage replica.

The ring frequency testbench (benches/ring_channel_frequency.sp) feeds the channel as the converter does.
An ideal source at the ring current of zero input drives a copy of the converter's header (nfet_g5v0d10v5, 22/0.5 um in 11 fingers), whose source is the ring top and whose gate is held at the bias block's vhdr.
Both values are parameters of each corner, read from an operating point of the drawn core with its bias and held rings (2026-12-23, present ring stage).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring current (uA)
     - vhdr (V)
   * - tt
     - 8.61
     - 2.30
   * - ss_cold
     - 8.47
     - 2.595
   * - ff_hot
     - 8.77
     - 1.855

The ring is held for 200 ns and released, and the frequency is read over ten periods of tap 0 that start 1 us after the release.
Each tap output carries 5 fF for its flip-flop input and route, which lie outside the channel.
Gear integration with a 0.2 ns maximum step agreed within 0.15 % with gear at 0.1 ns and with trapezoidal integration at 0.1 ns (schematic, tt), and within 0.17 % with reltol at 1e-4 (extracted, tt).

Results
-------

Figures from ``signoff run signoff/ring_channel.toml -j 3`` on the working tree of 2026-12-23 (commit c8cee52, the drawn channel and the ring stage without latch nfets, vhdr 2.27, 2.56 and 1.83 V), verdict SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Area (um2)
     -
     - 2966
     -
     -
   * - Wiring capacitance, all nets (fF)
     -
     - 492
     -
     -
   * - DRC errors, KLayout and Magic
     - 0
     - 0
     -
     -
   * - LVS
     - match
     - 178 devices and 17 ports match
     -
     -
   * - Ring frequency at zero input, extracted (MHz)
     - 22 to 29
     - 25.51
     - 23.87
     - 26.66

The first extraction, with the stage's former latch nfets (0.42/2.25 um), ran the ring at 15.4 MHz at tt against 24.3 MHz for its schematic without wire loads, and the stage was changed (failure note on the ring gain lost to the drawn wiring).

The table gives each node's extracted capacitance, summed over every capacitor of the net in signoff's extracted netlist (build/signoff/ring_channel/netlists/ring_channel.spice) of the same run.
The total includes the parts to vss and to top that are listed, and the couplings to other nets, of which the one to the opposite node of the same stage is listed.

.. list-table::
   :header-rows: 1

   * - k
     - p_k total (fF)
     - p_k to vss
     - p_k to top
     - n_k total (fF)
     - n_k to vss
     - n_k to top
     - p_k to n_k
   * - 0
     - 9.77
     - 2.06
     - 3.94
     - 7.46
     - 1.89
     - 2.04
     - 0.86
   * - 1
     - 6.22
     - 1.26
     - 1.72
     - 6.34
     - 1.58
     - 1.60
     - 1.12
   * - 2
     - 6.30
     - 1.38
     - 1.60
     - 6.14
     - 1.29
     - 1.87
     - 1.16
   * - 3
     - 6.17
     - 1.31
     - 1.72
     - 6.32
     - 1.58
     - 1.60
     - 1.12
   * - 4
     - 6.30
     - 1.38
     - 1.60
     - 6.14
     - 1.29
     - 1.87
     - 1.16
   * - 5
     - 6.25
     - 1.48
     - 1.66
     - 6.43
     - 1.99
     - 1.66
     - 1.01
   * - 6
     - 6.38
     - 1.44
     - 1.62
     - 6.14
     - 1.30
     - 1.87
     - 1.16
   * - 7
     - 6.17
     - 1.31
     - 1.72
     - 6.32
     - 1.58
     - 1.60
     - 1.12
   * - 8
     - 6.30
     - 1.38
     - 1.60
     - 6.14
     - 1.29
     - 1.87
     - 1.16
   * - 9
     - 6.17
     - 1.31
     - 1.72
     - 6.32
     - 1.59
     - 1.60
     - 1.12
   * - 10
     - 7.55
     - 1.49
     - 1.63
     - 5.76
     - 1.46
     - 1.68
     - 0.86

The 18 nodes away from the hold switches and the west turn lie between 6.14 and 6.43 fF (max/min 1.05), p5 and n5 among them.
Over all 22 nodes the spread is 5.76 to 9.77 fF (max/min 1.70).
p0 is the highest because its riser runs on to the hold pfet's 10 um drain, n0 carries the route to the hold nfet, and p10 the longer track of the west turn.
Each tap output carries 2.3 fF of its own, the 5 fF of its flip-flop excluded.
