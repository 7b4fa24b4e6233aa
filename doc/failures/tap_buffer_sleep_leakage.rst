Tap buffer sleep leakage
========================

The ring gain testbench at ff_hot first read 692 nA for the 22 sleeping tap buffers, against a 90 nA share of the sleep budget.
In sleep the output inverter's pfet is off with the full supply across it, and pfet_01v8 at 0.15 um leaks about 44 nA/um at ff_hot (18 pA/um at 0.22 um).

Every pfet of the tap buffer is now at least 0.22 um long.
The same testbench at ff_hot reads 0.96 nA for the 22 buffers.
