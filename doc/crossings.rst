Crossings of the specification's ranges
=======================================

The sign-off corners tt, ss_cold and ff_hot move process, supply, temperature and passives together.
Each block's shortest testbench is also run where they cross, outside CI, by ``make crossings``.
Slow and cold is ss_cold itself, which CI runs.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors and capacitors
     - Temperature (C)
     - vdd (V)
     - avdd (V)
   * - ff_hot_low
     - ff
     - low
     - 85
     - 1.71
     - 3.0
   * - ff_cold_rc_high
     - ff
     - high
     - 0
     - 1.89
     - 3.6
   * - ss_cold_rc_low
     - ss
     - low
     - 0
     - 1.71
     - 3.0

The configuration sweeps/crossings.toml includes the sign-off configuration whole and adds these corners, so every row of a testbench is judged at them.
It adds two rows of its own: vi_offset_systematic, which runs the offset testbench once without mismatch (the specification's offset row has mismatch samples, which ``--samples 0`` leaves out), and vi_hd3_margin, which asks for 3 dB under the specification's -54 dBc.

Results
-------

The figures below come from the design of commit c8b1b78: the extracted V/I core, every other block as its transistor schematic with estimated wire loads, the logic with its reset and sleep synchronisers, and every phase-reading testbench at a maximum step of 0.05 ns.
They were run on 2026-12-22 and 2026-12-23, one thread a simulation, as ``signoff sim sweeps/crossings.toml BENCH --corner ff_hot_low,ff_cold_rc_high,ss_cold_rc_low --samples 0`` in two commands: conversion first (started 23:16 UTC with ``make crossings``, whose other testbenches were stopped and rerun), then ring_frequency, power_down, vi_offset, vi_linearity, wake and small_input (started 00:34 UTC, ``-j 3``).
Both commands ran while other simulations shared the eight cores, so the times below are wall times of single-thread runs and bound their CPU times from above.
These figures are stale for the present design and testbenches: they were not rerun after the tap buffers' output pull-up was narrowed (commit e9c4b40), nor after the move to trapezoidal integration at 0.05 ns (Integration settings), to the linearity measure's ramped fit over three periods and to the wake testbench's two codes.

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_low
     - ff_cold_rc_high
     - ss_cold_rc_low
   * - Smallest step between adjacent codes of five levels (codes)
     - at least 60
     - 88
     - 78
     - 94
   * - Span from -FS to +FS (codes)
     - at least 256
     - 352
     - 316
     - 380
   * - Endpoint INL (LSB)
     - at most 2
     - 0
     - 1
     - 1
   * - Repeated single conversion, phase (LSB)
     - at most 0.05
     - 0.0040
     - 0.0002
     - 0.0025
   * - Tail and cascode headroom at +FS (V)
     - at least 0.75
     - 1.29
     - 1.74
     - 1.06
   * - Largest departure at small inputs (LSB)
     - at most 0.25
     - 0.176
     - 0.075
     - 0.349
   * - Highest ring frequency at full scale (MHz)
     - below 50
     - 25.4
     - 26.5
     - 24.9
   * - Header replica top above the ring tops at full scale (V)
     - at least 0.08
     - 0.123
     - 0.316
     - 0.389
   * - Header replica feed headroom at full scale (V)
     - at least 0.2
     - 1.18
     - 1.39
     - 0.44
   * - Power-down current, both rails and the iref pin (nA)
     - at most 300
     - 8.9
     - 4.3
     - 5.1
   * - Largest ring-top or replica-top voltage, entering sleep and asleep (V)
     - at most 1.98
     - 0.96
     - 1.22
     - 1.40
   * - V/I offset without mismatch (mV)
     - within 3
     - 0.000
     - 0.000
     - 0.000
   * - V/I third harmonic, 400 mVpp at 1 MHz (dBc)
     - at most -57 (3 dB under -54)
     - -59.6
     - -69.1
     - -61.1
   * - Spectral floor under the third harmonic (dB)
     - at least 10
     - 41.1
     - 19.2
     - 17.3
   * - Wake-up to a code within 2 LSB of settled (us)
     - at most 1.5
     - 1.22
     - 1.22
     - 1.22
   * - Tail current error when the first window opens (%)
     - at most 0.5
     - 0.23
     - 0.14
     - 0.20
   * - Rings starting latched or in common mode
     - 0
     - 0
     - 0
     - 0
   * - Requests of the wake sequence without a code
     - 0
     - 0
     - 0
     - 0
   * - Largest ring-top or replica-top voltage, waking and converting (V)
     - at most 1.98
     - 1.00
     - 1.24
     - 1.42

Every row holds at the three crossings but small_input, which reads 0.35 LSB at ss_cold_rc_low against 0.25 LSB.
At ff_hot_low and ff_cold_rc_high the departures lean the other way, toward zero, and stay within 0.18 LSB.
The small-input figures of this table are superseded by the next section.
The spectral floor at ff_cold_rc_high, which stood 9.16 dB under the harmonic at the earlier step of 0.5 ns, stands 19.2 dB under it at 0.05 ns.
The third harmonic at ff_hot_low keeps 5.6 dB under the specification's limit, the smallest margin of the three crossings, and the stretch target of -66 dBc is not met there.
The offset without mismatch is zero within 1e-7 mV, as the converter and both rings are symmetric.

The conversion runs took 1353 to 1425 s of wall time each.
The command with the other six testbenches took 8860 s of CPU time (user and system) for its 18 runs, of which small_input took 1955 to 2295 s of wall time a run, wake 1122 to 1311 s, vi_linearity 628 to 741 s, ring_frequency 343 to 437 s, power_down about 40 s and vi_offset about 10 s.

Small inputs on the present design
----------------------------------

The small-input testbench was rerun at the three crossings with the design of commit e9c4b40, whose tap buffers have the minimum output pull-up, and with its windows opened after the bias has settled at +0.3, -16, -0.3, +1.2, -3.2, +3.2, -1.2 and +16 mV.
It ran as ``signoff sim sweeps/crossings.toml small_input --corner ff_hot_low,ff_cold_rc_high,ss_cold_rc_low --samples 0 -j 3`` on 2026-12-23, and took 791 to 842 s of ngspice time a run.

.. list-table:: Small inputs at the crossings, design of commit e9c4b40
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_cold_rc_high
     - ss_cold_rc_low
   * - Codes
     - 0 -14 0 1 -3 3 -1 14
     - 1 -13 -1 1 -3 3 -1 13
     - 0 -14 0 2 -2 2 -2 14
   * - Window phases (LSB)
     - +0.280 -14.018 -0.252 +1.053 -2.866 +2.893 -1.025 +14.045
     - +0.247 -12.517 -0.234 +0.966 -2.544 +2.557 -0.954 +12.530
     - +0.450 -14.787 -0.432 +1.373 -2.745 +2.754 -1.364 +14.796
   * - Gain through +/-16 mV (LSB/mV)
     - 0.877
     - 0.783
     - 0.924
   * - Gain through +/-0.3 mV against it
     - 1.010
     - 1.023
     - 1.590
   * - Largest departure (LSB), at most 0.25
     - 0.073
     - 0.046
     - 0.259

ss_cold_rc_low misses the row by 0.009 LSB, away from zero, as ss_cold does.
Both are slow and cold, where the tap buffers' falling output lags their rising output the most (failure note on uneven tap steps at small inputs), and the miss is listed with the row's pending line.

Conversion on the drawn channels
--------------------------------

The conversion testbench ran in the same command as the small-input testbench below, on the design of commit 9be83c9 with the V/I core and both ring channels extracted, and took 3345 to 3468 s of ngspice time a run. Every row of the testbench is met at every crossing.

.. list-table:: Conversion at the crossings, drawn channels
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_cold_rc_high
     - ss_cold_rc_low
   * - Codes at -FS, -FS/2, 0, +FS/2, +FS, then -FS
     - -240 -120 0 120 240 -240
     - -204 -102 0 102 204 -204
     - -234 -117 0 117 234 -234
   * - Codes of the model at the five levels
     - -240 -120 0 120 241
     - -204 -102 0 102 204
     - -235 -117 0 117 235
   * - Span (codes), at least 256
     - 480
     - 408
     - 468
   * - Active power (uW), at most 280
     - 156.6
     - 186.5
     - 141.2
   * - Tail and cascode headroom at +FS (V), at least 0.75
     - 1.295
     - 1.743
     - 1.065
   * - Repeated conversion, phase (LSB), at most 0.05
     - 0.0021
     - 0.0001
     - 0.0034
   * - Model against transistors (LSB), at most 2
     - 1
     - 0
     - 1
   * - Model span over a ramp (codes)
     - 481
     - 408
     - 470
   * - Model INL over a ramp (LSB), at most 2
     - 1.11
     - 0.91
     - 0.61
   * - Model SNDR (dB), at least 49.9
     - 51.82
     - 50.69
     - 52.16

ff_cold_rc_high, fast and cold with high passives, has the smallest span (408 codes) and SNDR (50.69 dB), 0.79 dB above the row.

Small inputs on the drawn channels
----------------------------------

The small-input testbench was rerun at the three crossings on the design of commit 9be83c9 (run from commit e08b02f, the same circuit), with the V/I core and both ring channels as their extractions.
It ran as ``signoff sim sweeps/crossings.toml conversion small_input --corner ff_hot_low,ff_cold_rc_high,ss_cold_rc_low --samples 0 -j 6`` on 2026-12-24, six runs at a time, and took 3110 to 3202 s of ngspice time a run.

.. list-table:: Small inputs at the crossings, drawn channels
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_cold_rc_high
     - ss_cold_rc_low
   * - Codes
     - 2 -18 -2 2 -4 4 -2 18
     - 0 -16 0 0 -4 4 0 16
     - 0 -18 0 2 -4 4 -2 18
   * - Window phases (LSB)
     - +1.063 -18.625 -1.042 +1.705 -3.744 +3.892 -1.683 +18.646
     - +0.162 -16.315 -0.152 +0.664 -3.504 +3.516 -0.653 +16.326
     - +0.331 -18.663 -0.318 +1.271 -3.317 +3.339 -1.257 +18.679
   * - Gain through +/-16 mV (LSB/mV)
     - 1.165
     - 1.020
     - 1.167
   * - Gain through +/-0.3 mV against it
     - 3.012
     - 0.512
     - 0.926
   * - Largest departure (LSB), at most 0.25
     - 0.703
     - 0.566
     - 0.409

The row is missed at every crossing, as at the three sign-off corners (0.6495, 0.2926 and 0.3594 LSB in the whole run of commit e08b02f).
At ff_hot_low the gain through +/-0.3 mV is three times the outer gain, as at tt. At ff_cold_rc_high the +/-0.3 and +/-1.2 mV levels read half of it.
The cause is the tap buffers' uneven rising and falling delays with the present ring edges (failure note on uneven tap steps at small inputs, section With the drawn channels), and the miss is listed with the row's pending line.

Supply grid
-----------

The small-input testbench was also run at tt with the macro's avdd, vdd and vss pins fed through 10 ohm each from the ideal sources (sweeps/rails_harness.inc), so that both rings, the bias and the 22 tap buffers share the drops, by ``make rails`` on 2026-12-23 with the design of commit c8b1b78 (1499 s of wall time).
It read phases of +0.3401, -12.9622, -0.3191, +1.2067, -2.4310 and +12.9768 LSB at +0.3, -16, -0.3, +1.2, -3.2 and +16 mV, and a largest departure of 0.2268 LSB, against 0.2263 LSB with ideal sources (nominal run of the small-input mismatch record).
No level moved by more than 0.002 LSB, so shared rails of that size add no pull between the rings.
This record is stale for the present design and testbench (tap buffers and settled windows of commits e9c4b40 and a93c647), and it was not rerun.
