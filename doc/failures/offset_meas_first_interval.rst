Offset measure missed balance below the middle point
====================================================

The offset testbench was cut from a 41-point sweep to three DC points, at 0.685, 0.7 and 0.715 V on inp, with the balance found by ``meas dc ... when imbalance=0``. In the first mismatch run (``signoff sim signoff/biltick.toml vi_offset --corner tt``, 2026-12-22) 24 of the 50 samples failed with "out of interval", and every sample that passed had a positive offset. ngspice's ``meas dc`` with ``when`` does not find a crossing that lies between the first and the second point of a sweep, which a three-point sweep of a plain resistor shows as well.

The testbench now takes one Newton step from the middle point on the slope of the chord through the outer points, written out with ``let``, so that no measure can fail or keep an old value. The same run then gave a sigma of 2.32 mV over 50 samples, against 2.31 mV from the 41-point sweep of the first landing, in 4.7 s of CPU time a sample.
