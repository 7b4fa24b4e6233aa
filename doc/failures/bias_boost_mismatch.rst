Tail bias boost under mismatch
==============================

The wake testbench at tt with mismatch samples (``signoff sim sweeps/mismatch.toml wake --corner tt``, 2026-12-22) read a tail current error of 0.94 to 4.54 % over five samples when the first window opens, against 0.11 % without mismatch and the project's 0.5 %.
Wake-up time (1.2 us) and the ring start held in every sample.

While bias_fast is high, the tail line is set by 58 PMOS diode units and 29 NMOS mirror units, and afterwards by 4 and 2 of them.
The two sets differ by their own mismatch, so the boosted line settles a few millivolts away from the level that the 2 uA diode holds.
That diode alone moves the line with a time constant near 225 ns, and the window opens 60 ns after the boost ends.

This is not mended yet.
The row tail_error runs without mismatch and does not see it.
Ways that were not tried are to draw the boost and the final diode from one common-centroid array, so that their unit mismatch averages, or to end the boost earlier with a stage at an intermediate size.
