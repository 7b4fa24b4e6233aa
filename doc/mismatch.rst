Mismatch records
================

The mismatch records are run outside CI by ``make mismatch``, from the configuration sweeps/mismatch.toml.
It includes the sign-off configuration and adds rows with fixed-seed mismatch samples at tt.
The samples draw device mismatch only (the kit's mismatch models), at the typical process, 1.8 V, 3.3 V and 27 C.

Each record below names the design and testbench that it was run with. Except for the ring pair, the small-input record and the offset at zero input, none has been rerun since the tap buffers' output pull-up was narrowed (commit e9c4b40), nor since the testbenches moved to trapezoidal integration at 0.05 ns (Integration settings), the linearity measure to its ramped fit over three periods, the wake testbench to two codes, and the logic to clearing code and valid on sleep.
The wake-up and linearity records are older still, made before the converged step, and they are stale for the present testbenches.

Ring pair
---------

The testbench benches/ring_pair_mismatch.sp contains two ring_channel instances, each ring with its 11 tap buffers, and 5 fF on every tap for the flip-flop input and its route, as in the top netlist.
Both ring tops are fed 8.5 uA, near the ring current at zero input, from two ideal current sources, so the difference is the rings' and buffers' own.
The rings are held for 100 ns and released together, and each frequency is taken from 12 periods of tap0 that start 500 ns after release.
The code difference is 17.6 codes per MHz, the gain of one 0.8 us window.

The figures come from ``make mismatch_rings SWEEP_JOBS=4`` (``signoff sim sweeps/mismatch.toml ring_pair_mismatch --corner tt -j 4``), run on 2026-12-23 on the design of commit 9be83c9, with both channels as their extraction and the tap loads added to the testbench, over 20 samples, gear at a maximum step of 0.05 ns.
The same 20 samples were run with ``--schematic``, where each channel is its schematic without wire loads and the rings run near 48.5 MHz, to tell the stage from its wiring.

.. list-table:: Ring pair at 8.5 uA, 20 mismatch samples, tt, present ring stage
   :header-rows: 1

   * - Figure
     - Extracted channels: range
     - Sigma
     - Schematic channels: sigma
   * - Frequency of ring A (MHz)
     - 24.28 to 25.49
     - 0.305
     - 0.448
   * - Frequency of ring B (MHz)
     - 23.96 to 25.28
     - 0.346
     - 0.596
   * - Difference A - B (MHz)
     - -0.511 to +0.941
     - 0.441
     - 0.854
   * - Difference A - B (codes)
     - -8.99 to +16.55
     - 7.77
     - 15.03

The row ring_pair_difference holds the sigma to 2.3 codes, and it is missed at 7.77 codes.
The difference is 1.77 % of the frequency as extracted and 1.76 % on the schematic, so the wiring does not cause it: the ring stage does.
The earlier record, made on 2026-12-22 with the testbench of commit c8b1b78 on the former stage (forward nfets 0.42/0.75 and latch nfets 0.42/2.25, schematic channels with estimated wire loads), read a difference sigma of 0.101 MHz at 20.7 MHz, 0.49 %, or 1.78 codes.
The present stage has no latch nfets and forward nfets of 0.42/0.5, adopted to win back the ring gain that the drawn wiring took (failure note on the ring gain lost to the drawn wiring), and its frequency spread between two rings is 3.6 times that of the former stage.
At the present gain of 1.04 codes/mV at tt, 7.77 codes stand for about 7.5 mV at the input, against the V/I converter's own 2.41 mV (row vi_offset, whole run of commit e08b02f); the specification's offset row states the converter alone, so no row of the sign-off fails, and the miss is listed in signoff/pending.
Which of the stage's devices carries the spread has not been separated.

V/I linearity
-------------

The configuration holds vi_linearity over 10 samples (row vi_hd3_mismatch, every sample at most -54 dBc).
All ten were run on 2026-12-22 as ``signoff sim sweeps/mismatch.toml vi_linearity --corner tt -j 3`` with the testbench and configuration of commit 75a0a74 (extracted core, five periods of the tone), 206 minutes of CPU time for the nominal run and the ten samples.

.. list-table:: V/I third harmonic at tt, 400 mVpp at 1 MHz, extracted core
   :header-rows: 1

   * - Run
     - HD3 (dBc)
     - Floor margin (dB)
   * - no mismatch
     - -65.11
     - 13.34
   * - sample 1
     - -66.08
     - 8.11
   * - sample 2
     - -72.14
     - 6.99
   * - sample 3
     - -67.83
     - 7.80
   * - sample 4
     - -64.66
     - 6.80
   * - sample 5
     - -62.96
     - 14.19
   * - sample 6
     - -62.92
     - 15.23
   * - sample 7
     - -68.34
     - 5.65
   * - sample 8
     - -66.36
     - 13.15
   * - sample 9
     - -62.73
     - 15.13
   * - sample 10
     - -67.12
     - 12.61

The worst sample reads -62.73 dBc, 8.7 dB under the specification's -54 dBc, and the sigma over the ten is 2.96 dB.
The floor margin stands under the 10 dB of the project row floor_margin in five samples (1, 2, 3, 4 and 7, with harmonics of -64.66 to -72.14 dBc). The floor itself, the harmonic less the margin, lies between -71.5 and -79.7 dBc in the ten samples, so in those five the harmonic stands within 10 dB of it and their HD3 figures are uncertain by a few dB.
The row floor_margin is held at the corners without mismatch, and no row judges the floor of a mismatch sample; the finding stands in the pending list.

An earlier run of five samples on the schematic core with a four-period record (testbench of 04:39 UTC, 1681 s of CPU time) read -67.36, -67.12, -65.56, -64.59 and -67.72 dBc.

Wake-up
-------

The configuration holds the wake testbench over 5 samples (rows wake_time_mismatch and ring_start_mismatch), run as ``signoff sim sweeps/mismatch.toml wake --corner tt -j 1`` on 2026-12-22 with the wake testbench of 04:00 and its measure of 04:37 UTC.
The nominal run and the five samples took 2297 s of CPU time.

.. list-table:: Wake-up at tt
   :header-rows: 1

   * - Run
     - Wake-up (us)
     - Rings starting wrongly
     - Tail current error at window open (%)
   * - no mismatch
     - 1.2
     - 0
     - 0.11
   * - sample 1
     - 1.2
     - 0
     - 2.96
   * - sample 2
     - 1.2
     - 0
     - 1.66
   * - sample 3
     - 1.2
     - 0
     - 0.94
   * - sample 4
     - 1.2
     - 0
     - 1.73
   * - sample 5
     - 1.2
     - 0
     - 4.54

Every sample wakes in 1.2 us with both rings starting differentially.
The tail current error at window open, however, grows from 0.11 % to between 0.9 and 4.5 % under mismatch, against the 0.5 % that the project row tail_error asks at the corners without mismatch.
The boost units converge on their own mismatched level, not on that of the 2 uA diode, and the diode alone cannot remove the difference in the 60 ns before the window opens.
The failure note on the wake boost under mismatch gives the cause.

Small inputs
------------

The configuration holds the small-input testbench over 5 samples (row small_input_mismatch, every sample at most 0.25 LSB).
The nominal run and the five samples were run as ``signoff sim sweeps/mismatch.toml small_input --corner tt -j 5`` (the command of ``make mismatch_small_input`` with more jobs) on 2026-12-23 with the design of commit e9c4b40, whose tap buffers have the minimum output pull-up, and the testbench of commit a93c647, whose windows open after the bias has settled.
The six runs took 4898 s of ngspice time.
The levels are +0.3, -16, -0.3, +1.2, -3.2, +3.2, -1.2 and +16 mV, in that order, and the departure is the window phase less the line through -16 and +16 mV.

.. list-table:: Small inputs, tt
   :header-rows: 1

   * - Run
     - Codes
     - Window phases (LSB)
     - Gain through +/-16 mV (LSB/mV)
     - Largest departure (LSB)
   * - Nominal
     - 0 -13 0 1 -2 2 -1 13
     - +0.302 -12.761 -0.283 +1.051 -2.485 +2.498 -1.036 +12.776
     - 0.798
     - 0.086
   * - Sample 1
     - 0 -12 0 1 -3 3 -1 12
     - +0.211 -12.294 -0.234 +0.903 -2.380 +2.444 -0.888 +12.122
     - 0.763
     - 0.148
   * - Sample 2
     - 1 -12 0 2 -2 4 0 13
     - +0.932 -12.043 +0.518 +1.628 -1.656 +3.237 -0.112 +13.098
     - 0.786
     - 0.330
   * - Sample 3
     - -1 -14 -1 -1 -4 1 -3 11
     - -1.448 -14.114 -1.878 -0.793 -3.989 +0.616 -2.558 +10.675
     - 0.775
     - 0.210
   * - Sample 4
     - 1 -12 1 3 -2 4 0 14
     - +1.352 -11.614 +0.839 +2.230 -1.549 +3.809 +0.113 +13.705
     - 0.791
     - 0.235
   * - Sample 5
     - -1 -15 -2 -1 -5 1 -3 11
     - -1.618 -14.679 -2.043 -0.757 -4.559 +0.777 -2.885 +10.957
     - 0.801
     - 0.143

Samples 1 and 5 hold the row, and samples 2, 3 and 4 miss it, the worst at 0.330 LSB.
In samples 1 and 2 every inner level departs to the same side, so most of their departure is a shift of the inner levels against the outer two and not a bend near zero.
Each sample's offset moves the share of a step at which both rings end their windows, and the tap buffers' uneven steps (failure note on uneven tap steps at small inputs) read a different error at each share.
The miss is listed with the row small_input in signoff/pending.

Offset at zero input
--------------------

The testbench benches/offset_chain.sp holds both inputs at the 0.7 V common mode through the column model, wakes the macro at 50 ns and requests one single conversion at 1 us, after the bias has settled, as the conversion testbench's first request does.
The logic runs through d_cosim, and the code is out at 1.84 us.
The testbench prints the code and the window phase, ring A's phase less ring B's over the window, read from the tap crossings as the conversion and small-input testbenches read it.
The phase is the offset of the whole chain (V/I converter, bias, headers, rings, tap buffers and logic) in LSB, without the quantization of the code.
The configuration holds it over 10 samples (row offset_chain, sigma at most 3.3 LSB, which is the V/I offset limit of 3 mV at 0.79 codes/mV and the ring pair's 2.3 codes added in quadrature).

The figures come from ``signoff sim sweeps/mismatch.toml offset_chain --corner tt -j 2``, the command of ``make mismatch_offset``, run on 2026-12-23 in an export of commit c8cee52 with this testbench and its row added.
The V/I core is its extraction, and every other block is its transistor schematic with estimated wire loads.
The ring channels were still schematics in that design, so the record does not include their extraction and is to be run again on the drawn channels.
The run without mismatch was made the same way with ``--samples 0``.
The ten samples took 508 to 608 s of ngspice time each, 5464 s in all, and the run without mismatch 627 s, two at a time beside other simulations.
The offset in mV divides the phase by the code gain at tt, 0.79 codes/mV (a span of 316 codes over 400 mV in the whole run of commit 464b82c), and not by a gain that the testbench measures.

.. list-table:: Whole-chain offset at zero input, single conversions, tt
   :header-rows: 1

   * - Run
     - Code
     - Window phase (LSB)
     - Offset (mV)
   * - no mismatch
     - 0
     - +0.010
     - +0.01
   * - sample 1
     - 0
     - -0.013
     - -0.02
   * - sample 2
     - 0
     - +0.720
     - +0.91
   * - sample 3
     - -1
     - -1.664
     - -2.11
   * - sample 4
     - 1
     - +1.081
     - +1.37
   * - sample 5
     - -2
     - -1.844
     - -2.33
   * - sample 6
     - -4
     - -4.084
     - -5.17
   * - sample 7
     - 3
     - +2.874
     - +3.64
   * - sample 8
     - -1
     - -1.261
     - -1.60
   * - sample 9
     - 1
     - +0.892
     - +1.13
   * - sample 10
     - 2
     - +2.691
     - +3.41

The sigma of the window phase over the ten samples is 2.17 LSB, or 2.75 mV at 0.79 codes/mV, and the row is met.
The sigma of the codes is 2.02 LSB, and the mean phase is -0.06 LSB.
The V/I converter's own offset (2.377 mV over 50 samples in the whole run of commit 464b82c, 1.88 LSB) and the ring pair's 1.78 codes would add to 2.59 LSB in quadrature.
Ten samples estimate a sigma to within about 24 % (one standard error), so the two agree.
The gain near zero differs from sample to sample by a few per cent (0.763 to 0.801 LSB/mV through +/-16 mV in the small-input record), which moves the mV figures by as much.

A sample draws the same seed in every testbench.
In samples 1 to 5 of the small-input record, on the same circuit, the mean of the phases at +0.3 and -0.3 mV agrees with the phase at zero input here within 0.015 LSB, so the two testbenches read the same offsets.
