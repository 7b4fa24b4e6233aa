Ring lock at the testbenches' time step
=======================================

Every testbench that read ring phases bounded the simulator's time step at 0.5 ns, or 0.2 ns in the ring release of the model testbench. Two rings that run at nearly one frequency then lock numerically. Their edges fall close together and share time points, and the integration errors of the two rings pull them into step. At ff_hot the single conversions at +0.3, +0.8 and +3.2 mV read window phases of +0.018, +0.043 and +2.21 LSB, where the gain of the outer levels (0.88 LSB/mV) predicts +0.26, +0.70 and +2.82. Inputs up to about 1.5 mV read code 0, and no testbench looked between 0 and +/-FS/2. Copies of the circuit that cut each physical path between the rings changed nothing at 0.5 ns (Design review of the plan, Review of the second and third landings, N1).

Study
-----

The small-input testbench was run at ff_hot with the extracted core at five maximum steps, each as its own ngspice run of one thread with eight runs sharing eight cores. It made single conversions from the held state at -16, +0.3, -0.3, +0.8, -0.8, +3.2, -3.2 and +16 mV, in that order, and the departure is the window phase less the line through the two outer levels. The step was halved until a further halving moved no phase by 0.05 LSB.

.. list-table:: Small inputs at ff_hot against the maximum step
   :header-rows: 1

   * - Step (ns)
     - Phase at +0.3 mV (LSB)
     - Phase at +0.8 mV (LSB)
     - Phase at +3.2 mV (LSB)
     - Codes at the six inner levels
     - Largest departure (LSB)
     - CPU time (s)
   * - 0.5
     - 0.018
     - 0.043
     - 2.214
     - 0 0 0 0 2 -2
     - 0.697
     - 1417
   * - 0.2
     - 0.025
     - 0.068
     - 2.348
     - 0 0 0 0 2 -2
     - 0.667
     - 1440
   * - 0.1
     - 0.125
     - 0.449
     - 2.770
     - 0 0 1 -1 3 -3
     - 0.273
     - 1517
   * - 0.05
     - 0.250
     - 0.671
     - 2.797
     - 0 0 1 -1 3 -3
     - 0.052
     - 1673
   * - 0.025
     - 0.267
     - 0.675
     - 2.802
     - 0 0 1 -1 3 -3
     - 0.048
     - 2654

From 0.05 to 0.025 ns no phase of the eight levels moved by more than 0.017 LSB, so 0.05 ns is the converged step. From 0.1 to 0.05 ns the phase at +0.8 mV still moved by 0.22 LSB.

The conversion testbench at ff_hot read full-scale phases of -175.46, -87.57, +0.012, +87.60 and +175.48 LSB at 0.05 ns, and -175.44, -87.55, +0.014, +87.58 and +175.45 LSB at 0.025 ns, at most 0.028 LSB apart, in 1327 and 2042 s of CPU time. The design review's runs read -175.17, -87.22, +87.32 and +175.19 LSB at 0.5 ns and -175.35, -87.49, +87.53 and +175.37 LSB at 0.1 ns, so the full-scale phases were not converged at 0.1 ns either, although every code stayed the same.

The linearity testbench integrates the ring-edge currents at the same step. At ff_hot and 0.05 ns it read -60.35 dBc with the floor 34.3 dB under the harmonic over five periods, and -60.40 dBc with 29.9 dB over four periods (864 s of CPU time for the five-period record). At 0.025 ns it read -59.84 dBc with 22.7 dB over five periods and -59.84 dBc with 23.4 dB over four (1593 s), so the third harmonic is converged within 0.6 dB at 0.05 ns, 6 dB inside the specification's -54 dBc at ff_hot. The design review's run at 0.5 ns read -58.12 dBc with 23.0 dB.

Tighter tolerances were not tried in this study. The design review's run with reltol = 1e-4 at 0.5 ns still read +0.064 LSB at +0.3 mV and took more than three times as long.

Fix
---

The maximum step is 0.05 ns in every testbench that reads ring phases or ring-edge currents: conversion, wake, small_input, vi_linearity, the model testbench's ring release and transistor reference, and the ring pair mismatch record. Each deck gives the reason beside its tran line. The linearity record was shortened from five to four periods of the tone, because the floor no longer needs the fifth. ring_gain times a single ring. ring_frequency runs both rings, but at full scale they run about 9 MHz apart, where neither pulls the other, so both kept their steps.

At the converged step a departure of 0.04 to 0.05 LSB remains at ff_hot at +/-0.8 and +/-3.2 mV, toward zero at both signs, and it moved by less than 0.01 LSB from 0.05 to 0.025 ns. At tt and ss_cold the converged step leaves a larger departure of the opposite sense, which is physical. It comes from the tap buffers' uneven output edges and not from the rings (failure note on uneven tap steps at small inputs).

The converged step moved some locked figures by one code between the whole runs of commits c31dc55 and c8b1b78. inl read 1 LSB in place of 0 at tt and ss_cold, function_typical read 78 codes in place of 79 (the -FS/2 and +FS/2 codes at tt became -78 and 78), and model_agreement read 1 LSB in place of 0 at tt. Every one of them stays inside its limit.

The study of integration settings later replaced gear at 0.05 ns by trapezoidal integration at the same step, because gear at 0.05 ns still lay 0.04 LSB from the converged phases at full scale and 0.1 LSB a ring at the model's ring release (Integration settings, Ring phases).
