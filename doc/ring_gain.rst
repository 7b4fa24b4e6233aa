Ring oscillator and tap buffers
===============================

Each ring is 11 pseudo-differential stages of 1.8 V devices, stacked under one V/I converter output and running on its current alone.
The stage follows Section II-D and Fig. 2(d) of "A 1.2 mW 67.5 dB SQDR VCO-Based Sigma-Delta ADC with Non-linearity Cancellation Technique" (Yadav and Sun): two forward inverters and a cross-coupled latch pair at one third of their strength.
Eleven tap buffers restore each ring's swing to 1.8 V logic for the tap flip-flops.

Ring stage
----------

The ring top sits near the pfet threshold, so both devices of an inverter run close to threshold.
At a 0.8 V gate drive pfet_01v8 carries about six times more current at 0.15 um than at 0.22 um, and nfet_01v8 is several times stronger than either.
The forward pmos is therefore 1.9/0.15 um and the forward nmos 0.42/0.75 um, which gives roughly equal pull-up and pull-down.
The latch devices are the forward devices at one third of the width (pmos) or three times the length (nmos, already at minimum width).
The pmos bodies are on the ring top and the nmos bodies on vss.

.. list-table:: ring_stage ports
   :header-rows: 1

   * - Port
     - Description
   * - top
     - Ring top, fed by the ring current
   * - vss
     - Ground
   * - in_p, in_n
     - Outputs of the previous stage
   * - out_p, out_n
     - Outputs, inverted from in_p and in_n

Ring
----

Stage k drives stage k+1 and stage 10 drives stage 0, so each half is an odd loop and the latches keep the halves complementary.
While run is low and hold is high, an nfet_01v8 (0.84/0.15 um) holds n0 at vss and a pfet_01v8 (10/0.15 um, gate on run) holds p0 at the ring top.
The hold pfet has only the ring top as gate drive, so it is wide.
Both halves then stop in one differential state and start together when run rises.

.. list-table:: ring ports
   :header-rows: 1

   * - Port
     - Description
   * - top
     - Ring top, fed only by a current
   * - vss
     - Ground
   * - run, hold
     - Complementary 1.8 V levels, run high to oscillate
   * - p0 to p10, n0 to n10
     - Stage outputs, swinging between vss and top

Tap buffer
----------

The buffer is an nfet_01v8 input pair (1.5/0.15 um) on a footer switch (gate en), with a cross-coupled pfet load and an output inverter on drain_p, so out follows p.
Each load pfet has its own limiter pfet (0.42/4 um, gate on vss), which keeps the load below what a near-threshold input sinks.
There is no static path while awake.
In sleep the footer is off and a pfet pulls drain_p to vdd, so out is low and no gate floats.
Every pfet in the buffer is at least 0.22 um long to keep its leakage low at ff_hot.
The output inverter's pfet is at minimum width (0.42/0.22 um against a 0.42/0.15 um nfet), so its threshold sits low.
drain_p falls with the input pair's current and rises only through the limiter, so out would rise soon after an input crossing and fall late, and the steps that a conversion counts would come alternately long and short.
The low threshold evens them to within 25 % of a step at tt, 67 % at ss_cold and 4 % at ff_hot, from 53, 103 and 18 % with a 0.84 um pfet (failure note on uneven tap steps at small inputs).

.. list-table:: tap_buffer ports
   :header-rows: 1

   * - Port
     - Description
   * - vdd, vss
     - 1.8 V logic supply and ground
   * - en
     - High when awake, low in sleep
   * - p, n
     - Differential input from one ring stage
   * - out
     - 1.8 V logic level, high when p is high

Ring gain
---------

The testbench benches/ring_gain.sp contains one ring_channel, which is the ring with its 11 tap buffers, the estimated route of every ring node (2.6 fF) and 5 fF on each tap output for a flip-flop input and its wire, and one sleeping tap buffer.
The ring top is fed by an ideal current source (.param iring) from avdd.
The testbench is a design aid: the ideal source stands in for the V/I converter and header, so no model parameter may be taken from it.
The ring is held for 200 ns and released.
The frequency is taken from 10 periods of tap0 that start 1 us after release, and the top voltage and the tap buffer current are averaged over the 2 us after that point.

The figures below, which are stale for the present tap buffer's output pfet (commit e9c4b40) and were not rerun, come from one run on 2026-12-22 of ``signoff sim signoff/biltick.toml ring_gain --corner tt,ss_cold,ff_hot --at iring=4u,6u,6.1u,8.5u,10.9u,11u,14u -j 1``, on the schematic with the ring node loads in place.
The 21 runs took 922 s of CPU time together, about 44 s each.

.. list-table:: Ring frequency and top voltage, benches/ring_gain.sp
   :header-rows: 1

   * - Corner
     - Ring current (uA)
     - Frequency (MHz)
     - Top voltage (V)
   * - tt
     - 4
     - 11.4
     - 0.809
   * - tt
     - 6
     - 15.8
     - 0.850
   * - tt
     - 8.5
     - 20.7
     - 0.893
   * - tt
     - 11
     - 25.2
     - 0.929
   * - tt
     - 14
     - 30.0
     - 0.967
   * - ss_cold
     - 4
     - 10.4
     - 0.896
   * - ss_cold
     - 6
     - 15.0
     - 0.936
   * - ss_cold
     - 8.5
     - 20.1
     - 0.976
   * - ss_cold
     - 11
     - 24.6
     - 1.009
   * - ss_cold
     - 14
     - 29.4
     - 1.045
   * - ff_hot
     - 4
     - 10.7
     - 0.700
   * - ff_hot
     - 6
     - 15.2
     - 0.746
   * - ff_hot
     - 8.5
     - 20.3
     - 0.791
   * - ff_hot
     - 11
     - 24.9
     - 0.830
   * - ff_hot
     - 14
     - 29.9
     - 0.871

The ring node loads slow the ring by about 14 % (20.7 MHz at 8.5 uA and tt, against 24.1 MHz without them) and leave the top voltage within 1 mV.
To first order a ring's current at a given top voltage does not depend on its load, because the load lowers the frequency in proportion to the charge it adds to each edge.

The gain is taken between 6.1 and 10.9 uA, which are the ring currents at negative and positive full scale.
The code at positive full scale is 17.6 x (f(10.9 uA) - f(6.1 uA)) with f in MHz, and the span from negative to positive full scale is twice that.

.. list-table:: Ring gain between 6.1 and 10.9 uA, benches/ring_gain.sp
   :header-rows: 1

   * - Corner
     - f(6.1 uA) (MHz)
     - f(10.9 uA) (MHz)
     - Gain (MHz/uA)
     - Code at +FS
     - Span (codes)
   * - tt
     - 16.0
     - 25.0
     - 1.87
     - 158
     - 315
   * - ss_cold
     - 15.2
     - 24.4
     - 1.91
     - 162
     - 323
   * - ff_hot
     - 15.4
     - 24.7
     - 1.93
     - 163
     - 326

The highest frequency at full scale is 25.2 MHz at tt and 11 uA, below the specification's 50 MHz.
The gain varies by only 3 % over the three corners, because a lower ring top at ff_hot offsets the faster devices.
The frequency rises less than in proportion to the current (f/I is 2.44 MHz/uA at 8.5 uA and tt, the slope 1.87 MHz/uA), so the span stays well below what a proportional ring would give.

Tap buffer current
------------------

.. list-table:: Tap buffer supply, benches/ring_gain.sp
   :header-rows: 1

   * - Figure
     - Corner, ring current
     - Value
   * - Average vdd current of one awake buffer, ring at 20.7 MHz
     - tt, 8.5 uA
     - 0.67 uA (1.21 uW)
   * - Sleep leakage of 22 buffers
     - ff_hot
     - 0.96 nA
   * - Sleep leakage of 22 buffers
     - tt
     - 0.11 nA

The sleep figure is 22 times the current of the one sleeping buffer in the testbench, with its inputs at vss as in sleep.
The 22 buffers are identical at that bias and no mismatch is simulated.

Hold and release
----------------

A separate hold-and-release transient, which is not kept in the repository, was run on the ring with its 11 tap buffers, before the ring node loads were added.
The ring current ramps from 0 over 200 ns while the ring is held, and run rises at 1.2 us.
In every case each tap made at most one transition while the top ramped up, to its held level, and no tap or ring node toggled after 0.6 us of hold.
After release the halves ran complementary, and p0 and n0 were on the same side of half the top for at most the times listed at stage 0 and stage 5.

.. list-table:: Hold and release transient
   :header-rows: 1

   * - Corner, ring current
     - Top held (V)
     - p0 held (V)
     - n0 rises after release (ns)
     - p0 falls after release (ns)
     - Longest same-side time, stage 0 and 5 (ns)
   * - tt, 8.5 uA
     - 0.783
     - 0.764
     - 0.74
     - 2.24
     - 1.5, 0.6
   * - ss_cold, 8.5 uA
     - 0.881
     - 0.835
     - 1.04
     - 1.74
     - 0.7, 0.3
   * - ss_cold, 4 uA
     - 0.820
     - 0.682
     - 1.75
     - 1.95
     - 0.8, 0.3
   * - ff_hot, 8.5 uA
     - 0.620
     - 0.616
     - 0.54
     - 3.34
     - 2.8, 1.1
   * - ff_hot, 4 uA
     - 0.554
     - 0.551
     - 0.84
     - 6.04
     - 5.2, 2.1

Note that p0 falls up to 5.2 ns after n0 rises at ff_hot and 4 uA, more than one stage delay, because p0 carries the drain of the hold pfet and falls through the long nmos.
The latches pull the halves together within five stages.
The start delay that the model uses must come from the wake testbench, not from this table.

Not yet covered
---------------

This testbench runs no mismatch, and it has no V/I converter or header in place of the ideal current source. The ring pair under mismatch is recorded in the mismatch records, and the whole-circuit figures at the crossings of the specification's ranges in the crossings record.
The tap buffer works down to a 0.6 V input at ff_hot with 6.4 ns edges, and a held ring top at ff_hot and 4 uA is 0.554 V, so the held tap levels there rest on a small margin.
