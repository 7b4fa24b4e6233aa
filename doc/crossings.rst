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

The figures come from the schematic, with the ring node loads, the ring replica of the header bias and the 12/5 um kick capacitor in place.
They were run on 2026-12-22 on one thread a simulation, as ``signoff sim sweeps/crossings.toml BENCH --corner ff_hot_low,ff_cold_rc_high,ss_cold_rc_low --samples 0 -j 1`` with wake in one command (started 04:18 UTC) and ring_frequency, power_down, vi_offset and vi_linearity in another (started 04:25 UTC).
The wake, vi_linearity and vi_offset testbenches and their measures were being rewritten at the time, and the runs used the versions in the work tree then (wake.sp of 04:00, vi_offset.sp of 03:40, measure/wake.py of 03:31, measure/linearity.py and measure/spectrum.py of 03:41 UTC, and vi_linearity.sp as it stood at 04:25 UTC, which was changed again at 04:39).

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_low
     - ff_cold_rc_high
     - ss_cold_rc_low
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
     - 1.38
     - 0.44
   * - Power-down current, both rails and the iref pin (nA)
     - at most 300
     - 7.1
     - 2.9
     - 3.6
   * - Largest ring-top or replica-top voltage, entering sleep and asleep (V)
     - at most 1.98
     - 0.96
     - 1.21
     - 1.40
   * - Largest voltage on a 1.8 V device, entering sleep and asleep (V)
     - at most 1.98
     - 1.71
     - 1.89
     - 1.71
   * - V/I offset without mismatch (mV)
     - within 3
     - 0.000
     - 0.000
     - 0.000
   * - V/I third harmonic, 400 mVpp at 1 MHz (dBc)
     - at most -57 (3 dB under -54)
     - -58.3
     - -70.4
     - -62.5
   * - Spectral floor under the third harmonic (dB)
     - at least 10
     - 19.9
     - 10.2
     - 20.2
   * - Wake-up to a code within 2 LSB of settled (us)
     - at most 1.5
     - 1.2
     - 1.2
     - 1.2
   * - Tail current error before the first window (%)
     - at most 0.5
     - 0.06
     - 0.11
     - 0.18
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
     - 1.43

The wake measure of 03:31 counted one or two start faults at every crossing, because it took the end of the record (3450 ns, 65 ns after the last hold) for a release.
That measure fault is described in its own failure note.
The start faults above come from the corrected measure (measure/wake.py of 04:37 UTC) run again on the same records, which reads no start fault and the same other figures.

The third harmonic at ff_hot_low keeps 4.3 dB under the specification's limit, the smallest margin of the three crossings.
The offset without mismatch is zero within 1e-8 mV, as the converter and both rings are symmetric.

.. list-table:: Wall time of each single-thread run
   :header-rows: 1

   * - Testbench
     - ff_hot_low
     - ff_cold_rc_high
     - ss_cold_rc_low
   * - ring_frequency (min)
     - 3.9
     - 4.1
     - 2.9
   * - power_down (min)
     - 0.6
     - 0.6
     - 0.5
   * - vi_offset (min)
     - 0.1
     - 0.1
     - 0.1
   * - vi_linearity (min)
     - 4.6
     - 5.3
     - 3.6
   * - wake (min)
     - 5.7
     - 6.0
     - 5.4

The two commands took 1534 s (ring_frequency, power_down, vi_offset and vi_linearity) and 1029 s (wake) of CPU time.
