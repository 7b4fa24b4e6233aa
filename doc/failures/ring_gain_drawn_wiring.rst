Ring gain lost to the drawn wiring
==================================

The first extraction of the drawn ring channel ran the ring at 15.4 MHz at the mid-scale current at tt, against 24.3 MHz for the schematic without wire loads and about 20.9 MHz with the former estimate of 2.6 fF a node.
The drawn nodes carried about 7.6 fF each, and stage 3 drawn alone with its tap buffer already gave 5.2 fF, mostly from its own contacts, gate lines and the poly heads of the 2.25 um latch gates.
With both channels extracted, ring_frequency at tt read the faster and slower ring at +FS as 18.6 and 11.8 MHz, a difference of 6.8 MHz against 9.0 MHz before, so the span would have fallen from 316 to about 239 codes, under the specification's 256.
No placement of these devices could reach the estimate, so the stage was changed.

Each ring node also carried the gate of a latch nfet at minimum width and 2.25 um length (0.95 um2, more than half of the node's gate area).
A study on the ring alone, with 7.5 fF on every node and the ring current stepped from 6.2 to 11 uA through a header, compared the ring gain of five stages at tt (plain ngspice runs of a scratch deck with the kit's models, 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Stage
     - Ring gain (MHz/uA)
     - Against the stage as drawn
   * - As drawn (latch nfets 0.42/2.25, forward nfets 0.42/0.75)
     - 1.49
     - 1.00
   * - Latch nfets 0.42/1.0
     - 1.86
     - 1.25
   * - No latch nfets
     - 2.17
     - 1.46
   * - No latch nfets, latch pfets 0.42 um
     - 2.31
     - 1.55
   * - No latch nfets, forward nfets 0.42/0.5
     - 2.50
     - 1.68

The last was adopted: the two halves are coupled by the latch pfets alone, and the shorter forward nfets pull down against them.
At ss_cold the same stage gave 2.26 MHz/uA against 2.00 without the shorter nfets.
The drawn node capacitance fell to about 6.2 fF with the latch nfets gone (Drawn ring channel).
With both channels extracted, ring_frequency read 31.3, 28.9 and 33.3 MHz for the faster ring at full scale at tt, ss_cold and ff_hot (signoff sim at each corner, 2026-12-23), and the channel alone runs at 25.5, 23.9 and 26.7 MHz at the mid-scale current (signoff run of signoff/ring_channel.toml, 2026-12-23).

Costs found after the change
----------------------------

The stage was chosen on ring gain alone, and two figures that the study did not read moved against it.

- The frequency spread between two rings at one current is 1.77 % (sigma of the difference over 20 mismatch samples at tt), against 0.49 % with the former stage, so the ring pair reads 7.77 codes against the 2.3 codes that the project holds it to (Mismatch records, Ring pair, 2026-12-23).
- The small-input testbench reads 0.6495 LSB at tt, against 0.086 LSB with the former stage on the schematic channels. The ring nodes' crossings stay even; the tap buffers' rising and falling delays differ by more than a step with the new ring edges (failure note on uneven tap steps at small inputs).

A stage for the drawn channel has to be chosen on its gain, its pair spread and the tap buffer's edges together. The latch nfets at 0.42/1.0, with 1.25 times the former gain, were not run against the last two.
