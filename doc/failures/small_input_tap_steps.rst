Uneven tap steps at small inputs
================================

Single conversions at small inputs departed from the line through the outer levels of +/-16 mV by up to 0.23 LSB at tt and 0.42 LSB at ss_cold, always away from zero near +/-1 LSB, and by 0.07 LSB toward zero at ff_hot. The departure was first taken for the two rings repelling each other through the converter. It is not. Each tap buffer's output falls later than it rises, so the steps that the logic counts come alternately long and short, and the window phase read at the taps carries an error that repeats every two steps. Near zero both rings end their windows at nearly the same share of a step, so the error of ring A less that of ring B changes sign and size with the input over a few LSB, and the line through the outer levels cannot take it out.

The figures below are single runs of 2026-12-23, one thread each, of the small-input testbench with its windows opened after the bias has settled (``signoff sim signoff/biltick.toml small_input``) and of scratch copies of the circuit, at a maximum step of 0.05 ns with trapezoidal integration.

Paths between the rings
-----------------------

Ring B was replaced by a 0.89 V source at its top, ring A ran at zero input, and the current into that source was read over 400 ns at tt (schematic core). It measures everything that ring A's edges push into ring B's supply.

.. list-table:: Ring A's edges in ring B's supply, tt
   :header-rows: 1

   * - Copy
     - Current ripple into ring B's top (nA rms)
   * - As designed
     - 67.6
   * - Pmos cascode between each output of the pair and its header, gate on vss
     - 58.6
   * - Cascodes, and each header gate fed from vhdr through 1 Mohm of its own
     - 0.62
   * - Cascodes, and one converter for each ring (the other output into a 1 V source)
     - 32.9

The header gates' shared line carries nearly all of it, because the headers sit in triode, where their gate-to-channel capacitance joins each ring top to vhdr. Cutting it lowers the ripple a hundredfold and leaves the departure where it was.

.. list-table:: Largest departure against each cut, small-input testbench
   :header-rows: 1

   * - Copy
     - tt (LSB)
     - ss_cold (LSB)
     - ff_hot (LSB)
   * - Extracted core, as designed
     - 0.230
     - 0.421
     - 0.068
   * - Schematic core, as designed
     - 0.216
     - 0.217
     -
   * - Schematic core, own header gate feeds
     - 0.218
     - 0.233
     -
   * - Schematic core, output cascodes
     - 0.226
     - 0.376
     - 0.095
   * - Schematic core, output cascodes and own header gate feeds
     - 0.226
     - 0.401
     -

With ring B replaced by its source, ring A alone read departures at tt whose odd part (+0.051, +0.115 and -0.075 LSB at 0.3, 1.2 and 3.2 mV) is half of what the two rings read together (+0.101, +0.216 and -0.144 LSB, schematic core). A single ring cannot be pushed by a ring that is not there, so the departure belongs to each ring's own reading.

Halving reltol to 5e-4 moved the largest departure from 0.2302 to 0.2298 LSB at tt and from 0.0684 to 0.0692 LSB at ff_hot, so the lean toward zero at the fast corner is not the solver's either.

Cause
-----

A copy that ran both rings at zero input recorded every tap and every ring node from 600 to 790 ns. The ring nodes' differential crossings come evenly, within 1.3 % between rising and falling crossings and a 4 % spread over the stages. At the tap outputs a step that begins with a rising tap lasts longer than one that begins with a falling tap by 53 % of the mean step at tt, 103 % at ss_cold and 18 % at ff_hot.

In the tap buffer, the input pair pulls drain_p down with its full current, while drain_p rises only through the limiter that keeps the cross-coupled load from fighting the input pair at a low ring top. The output inverter therefore rises soon after an input crossing and falls about 0.6 ns later at tt, and more at ss_cold, where the limiter is weakest.

The same small-input runs, with the ring nodes saved and the phases read from their differential crossings in place of the taps, read departures of at most 0.032 LSB at tt and 0.095 LSB at ss_cold, against 0.230 and 0.421 LSB at the taps. At ss_cold the ring nodes lean toward zero, and that lean is the real pull between the rings.

Attempts
--------

Each row gives the long step less the short step at the taps, as a share of the mean step, at tt, ss_cold and ff_hot.

.. list-table:: Tap buffer variants, both rings at zero input
   :header-rows: 1

   * - Tap buffer
     - tt
     - ss_cold
     - ff_hot
   * - As designed (output pfet 0.84/0.22, nfet 0.42/0.15)
     - 0.53
     - 1.03
     - 0.18
   * - Output pfet 0.42/0.22, nfet 1.0/0.15
     - 0.28
     - 0.68
     - 0.01
   * - Output pfet 0.42/0.5, nfet 1.5/0.15
     - 0.40
     -
     -
   * - Limiters 0.42/2
     - 0.47
     -
     -
   * - Output pfet 0.42/0.22 (adopted)
     - 0.25
     - 0.67
     - 0.04
   * - Output pfet 0.42/0.35
     - 0.29
     - 0.73
     - 0.01
   * - Adopted, and limiters 0.42/2
     - 0.31
     - 0.56
     - 0.11
   * - Adopted, and input pair 1.2 um
     - 0.21
     - 0.60
     - 0.01
   * - Adopted, and input pair 1.0 um
     - 0.18
     - 0.55
     - -0.01

A minimum output pull-up lowers the inverter's threshold, which the slow rise of drain_p then reaches earlier and its fast fall later, and it adds no gate load on drain_p. A wider output nfet lowers the threshold too, but its gate load slows the rise. A narrower input pair also helps, but it was sized to flip the load at a 0.6 V ring top at ff_hot, so it was left alone.

The three attempts counted against the row small_input:

.. list-table:: Attempts against small_input, extracted core
   :header-rows: 1

   * - Attempt
     - tt (LSB)
     - ss_cold (LSB)
     - ff_hot (LSB)
   * - 1. Pmos cascodes on the pair's outputs (schematic core)
     - 0.226
     - 0.376
     - 0.095
   * - 2. Cascodes and own header gate feeds (schematic core)
     - 0.226
     - 0.401
     -
   * - 3. Tap buffer output pfet at minimum width (adopted)
     - 0.086
     - 0.318
     - 0.042

The cascodes (pfet_g5v0d10v5 4/0.5 um, n-well on the source) kept 0.19 V across themselves at ff_hot and 0.25 V at ss_cold at full scale, left at least 0.4 V across the pair, and moved the highest ring frequency by under 0.1 MHz, at the cost of two devices and their wells in the drawn core. The own header gate feeds cost two resistors of 1 Mohm and about 50 ns of settling at wake-up. The narrower output pfet costs nothing: with both rings running at zero input, the vdd current fell from 15.0 to 14.2 uA at tt, 13.1 to 12.6 uA at ss_cold and 17.7 to 15.6 uA at ff_hot.

The first two cut real paths between the rings and were not adopted, because they move no departure and the cascodes would cost a redrawn core. The third is adopted. The row stays open at ss_cold (pending).

Sizing alone cannot even the two edges at every corner, because an nfet sets one and a limiting pfet the other, and their ratio moves with the process corner and temperature. The fix at the cause is a tap buffer whose output takes both edges from a falling drain, for example by deriving the output from both drains with the slow edge out of the timing path. That tap buffer belongs with the drawn ring channel.

With the drawn channels
-----------------------

With both channels drawn and the ring stage without latch nfets, the whole run of commit 9be83c9 read departures of 0.65 LSB at tt, where the former stage read 0.086 LSB, with the gain through +/-0.3 mV 3.05 times the gain through +/-16 mV.

A study of 2026-12-23 ran the extracted channel alone, fed as in the ring_channel_frequency testbench at each corner's mid-scale ring current (8.61, 8.47 and 8.77 uA), with trapezoidal integration at a maximum step of 0.05 ns, and read every ring node and tap from 1.2 to 1.6 us. Variants were made by editing the tap buffers' devices in a copy of the extracted netlist. The figures are single runs, one thread each.

The ring nodes' differential crossings stay even: a step that begins with a rising crossing differs from one that begins with a falling crossing by -0.095, -0.060 and -0.091 of the mean step (1.78, 1.90 and 1.71 ns) at tt, ss_cold and ff_hot. The tap buffers undo that.

At tt the input pair does not switch where p and n cross, at about 0.43 V, because there both input nfets are below their threshold with the tail on vss through the footer. drain_p starts to fall only when p reaches about 0.77 V, so each tap is a threshold detector on its rising ring node. Its output rises about 1.3 ns after the crossing, when drain_p falls. It falls about 3.6 ns after the opposite crossing, when drain_p has risen through its limiter to the output inverter's threshold. The difference of 2.2 ns is more than a step, so the tap edges leave the ring's order.

Each row gives the tap output's falling delay less its rising delay, from the ring node crossings, averaged over the 11 taps. The last column is ff_hot at a ring current of 5.5 uA, chosen below the slower ring's current at full scale, where the ring top is lowest (about 0.73 V).

.. list-table:: Tap buffer variants on the extracted channel, falling delay less rising delay (ns)
   :header-rows: 1

   * - Tap buffer
     - tt
     - ss_cold
     - ff_hot
     - ff_hot, 5.5 uA
   * - As drawn (limiters 0.42/4)
     - 2.21
     - 3.59
     - 1.38
     - 1.21
   * - Limiters 0.42/1
     - 0.68
     - 1.15
     - 0.36
     -
   * - Limiters 0.42/0.5
     - 0.32
     - 0.62
     - 0.07
     -
   * - Limiters 0.42/0.35
     - 0.21
     - 0.44
     - -0.05
     -
   * - Limiters 0.84/0.5
     - 0.09
     - 0.28
     - -0.18
     - taps miss edges (mean delays near 19 ns)
   * - Input pair nfet_01v8_lvt, limiters 0.42/4
     - 2.24
     - 3.59
     - 1.41
     - 1.33
   * - Input pair nfet_01v8_lvt, limiters 0.42/1
     - 0.75
     - 1.19
     - 0.47
     - 0.41
   * - Input pair nfet_01v8_lvt, limiters 0.84/0.5
     - 0.19
     - 0.33
     - 0.15, with 0.68 ns spread over the taps
     - taps miss edges
   * - Output from a NAND set-reset latch, set by drain_p and reset by drain_n
     - 2.35
     - 3.73
     - 1.55
     -

The NAND latch is no cure, because its reset also waits for drain_p to rise: a set-reset latch releases only when its other input has returned. Stronger limiters even the edges at tt and ss_cold, but the same limiters hold the load against an input pair whose gate reaches only about 0.73 V at ff_hot and the lowest ring current, and there the taps miss edges. The low-threshold input pair moves both limits together. No size of this tap buffer clears both ends, so none of these variants was adopted or drawn.

A tap buffer whose output takes both edges from one kind of drain edge is even by the comparator's own symmetry. Since each transition is a fast fall of one drain followed by a slow rise of the other, a set-reset latch set by drain_n high and reset by drain_p high never sees both inputs high, and both output edges follow a drain's rise through its limiter. The study's last variant replaces the output inverter by two cross-coupled NOR gates, out = NOR(drain_p, outb) and outb = NOR(drain_n, out), and adds a pull-up on drain_n in sleep, so that no gate floats when the footer is off. The NOR pfets are 0.84/0.22 in series, and the nfets 0.42/0.15 except the one that drain_p drives on out, 1.26/0.15, which makes up for the extra gate on the rising output.

.. list-table:: NOR latch output on the extracted channel, falling delay less rising delay (ns)
   :header-rows: 1

   * - Tap buffer
     - tt
     - ss_cold
     - ff_hot
     - ff_hot, 5.5 uA
     - ss_cold, 12 uA
   * - NOR latch, every nfet 0.42/0.15
     - 0.30
     - 0.44
     - 0.24
     - 0.16
     - 0.55
   * - NOR latch, drain_p's nfet on out 1.26/0.15
     - 0.16
     - 0.13
     - 0.16
     -
     -

Both edges now come about 3.7 ns after the crossings at tt (5.3 ns at ss_cold, 2.8 ns at ff_hot), later than before, and nearly the same for both: the falling delay exceeds the rising one by 0.13 to 0.16 ns, against 1.4 to 3.6 ns as drawn, so a step that begins with a rising tap is 0.08 of a mean step longer than one that begins with a falling tap at every corner, and the taps still switch at the lowest ring top at ff_hot. A common delay only moves each ring's window end by the same few ns. The variant costs seven devices a tap. It is a study on an edited copy of the extracted netlist, with estimated loads of 1 fF on outb and 0.5 fF on drain_n. It is not drawn. A copy of the small-input testbench of the whole run of commit e08b02f at ss_cold, with the same edit to its extracted channels, read a largest departure of 0.1087 LSB (0.2926 as drawn) and a gain through +/-0.3 mV of 0.955 times the outer gain (single run of 2026-12-24, 3212 s of ngspice time); the copies at tt and ff_hot had not finished when this was written. The row small_input stays open (pending) until the tap slots of the channel are redrawn with it.
