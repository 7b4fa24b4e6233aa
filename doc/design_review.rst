Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand. Each finding below was shown by a worked case, by hand calculation from the kit's model files. The plan was fixed before design work started, and each fix names the testbench or run that covers it.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and +FS the PMOS on inp carries less current. With ia on M1 and M4 the ring on ia slowed, so the five levels read about +229 down to -229 and every signed step was negative.
     - Serious
     - ia carries M2 (inn) and M3 (inp), so a positive input speeds ring A and gives a positive code.
     - Rows function_typical, function_corners and span, which count signed steps.
   * - R2
     - Holding n0 alone stops only one half of the ring. The full-strength forward inverter at p0 overrides the one-third latch, so the other half runs on while held and the ring starts from a random mix.
     - Serious
     - While ring_run is low an nfet_01v8 holds n0 at vss and a pfet_01v8 holds p0 at the ring top, so both halves stop in one differential state.
     - Row ring_start (wake.ring_start_faults) at every corner, which counts taps that toggle while held and rings that start latched or in common mode.
   * - R3
     - The vtail diode at 2 uA settles the 1.8 pF tail gate line with a time constant near 225 ns. A fixed boost of charge misses the needed voltage at ss_cold or overshoots at ff_hot.
     - Serious
     - While bias_fast is high (30 cycles), boost diode units and a boost leg join the vtail diode at the same current density (54 units and 27 uA in the present bias), a replica boost joins vcas and a boost of four times the sink leg joins vsink, so each line converges on its final voltage.
     - Rows wake_time and tail_error (wake.tail_error_pct, the tail current error when the first window opens).
   * - R4
     - Free-running rings make each count the floor of the phase advance plus an arbitrary residue, so single codes scatter by up to 2 and the 2 LSB rows fail on quantization alone.
     - Serious
     - Single conversions start from held rings released by the edge that takes the first sample, so the error stays within 1 LSB. Back-to-back windows keep free-running rings.
     - Row repeat_diff (conversion.repeat_diff_codes held at 0), and rows inl, wake_time and model_agreement.
   * - R5
     - The converter's swing of about 2.4 uA is 21 % of 11.5 uA. With the ring gain spreading about 2.1 times over corners, the span at ss_cold and the frequency at ff_hot could not both close.
     - Serious
     - Two matched 3 uA sinks lower the ring current to 8.5 uA while the swing stays 2.4 uA.
     - Rows span and ring_frequency at every corner, and the ring gain record (Ring gain).
   * - R6
     - Rings simulated without their tap buffers run 5 to 14 % fast, and a model fitted to them reads 11 to 32 codes high at tt full scale.
     - Serious
     - Every testbench with rings carries the 22 tap buffers and an estimated flip-flop and wire load on each tap output.
     - biltick_analog, which every ring testbench instantiates.
   * - R7
     - The reference diode was grounded in sleep while the host kept sourcing 2 uA, so the macro drew 2.2 uA asleep while the rails read about 200 nA.
     - Serious
     - A series switch opens the iref path in sleep. Every testbench feeds iref from a pfet_01v8 mirror on vdd, so the pin current counts in the vdd rail.
     - Row sleep_current, with the pin current printed as power_down.iref_na.
   * - R8
     - The tail budget of 0.4 V was below the saturation voltage of a tail with its cascode.
     - Minor
     - At least 0.75 V across tail and cascode, cascode overdrive at most 0.2 V with vcas from a replica.
     - Row tail_headroom (conversion.tail_headroom_v at +FS).
   * - R9
     - At ss_cold the header's threshold with body effect pushes vhdr to about 2.74 V, leaving the replica's current source in triode.
     - Minor
     - The vhdr replica is fed by a PMOS at no more than 0.15 V overdrive.
     - Row vhdr_headroom (ring_frequency.vhdr_headroom_v at +FS).
   * - R10
     - Tap buffers switch and fight for about 65 uW at tt, above their share, and 22 buffers of standard-threshold devices can leak more than their sleep share.
     - Minor
     - 100 uW budgeted for the tap buffers, and a footer switch in each buffer that is off in sleep.
     - Rows active_power and sleep_current.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_cold and -FS ring A runs near 11 MHz and needs up to 45 ns to settle into its held state. A new single window that opens 10 ns after the last one ended starts from a state that still carries extra edges, and its count reads tens of codes high.
     - Serious
     - The logic keeps ring_run low for at least 16 cycles (N_REST) before a new single window opens. The wake testbench showed the slower ring at +FS and ff_hot still settling 79 ns after the hold, with codes of 200, 198, 199 and 198, under a rest of 8 cycles.
     - The wake testbench, whose requests arrive during windows and so are served after exactly the shortest gap, and row repeat_diff.
   * - S2
     - No testbench reported a voltage across the 1.8 V devices. A vhdr that overshoots, or a header that does not clamp, overstresses the rings while codes, power and timing stay within limits.
     - Serious
     - The wake and power-down testbenches print the largest voltage across a ring or tap-buffer device.
     - Rows device_stress_wake and device_stress_sleep (at most 1.98 V).
   * - S3
     - A start pulse during a window or before ready was either kept or dropped depending on how the logic sampled start, and the host could wait for a code that never came.
     - Minor
     - start is sampled on every rising clock edge and one request is kept until it is served. accepted pulses when the window it asked for opens.
     - Row missed_requests (wake.missed_codes), with one request before ready and three during windows.
