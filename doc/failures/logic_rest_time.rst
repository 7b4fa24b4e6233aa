Rest of 8 cycles too short for the slower ring at ff_hot
=========================================================

With ring_run held low for 8 cycles between single windows, the wake testbench at ff_hot (``signoff sim signoff/biltick.toml wake --corner ff_hot``, four conversions at +FS) gave codes of 200, 198, 199 and 198 and counted one ring start fault. Ring B, the slower ring at +FS, was still settling into its held state 79 ns after the hold closed, so its taps moved within 20 ns of the next release and each window started from a slightly different state. At tt and ss_cold the rings settled within 54 ns and 39 ns.

The rest before a new single window is now 16 cycles (N_REST in biltick_ctrl). The same run at ff_hot then gave 200, 199, 199 and 199 with no ring start fault. The first code follows the wake-up and is within the 2 LSB that the wake-up row allows.
