Repeated -FS conversion differs by one code at ff_hot
======================================================

This failure is open. In the whole run of the sign-off configuration (``bash .ci/run`` in a clean clone), the conversion testbench at ff_hot read -200, -100, 0, 100, 199 and then -199 for the repeated -FS level, so repeat_diff_codes was 1 where the project row asks for 0. tt and ss_cold repeated exactly (-180 and -173).

A copy of the testbench with every request 1 us later (``signoff sim`` at ff_hot, scratch deck not kept) read -200 for both -FS conversions. The state of the rings and the bias at each release matched to within 0.01 % of the tail current in the wake testbench, and the tail current wanders by a few hundredths of a percent between windows. A code is the floor of the phase advance, so a level whose phase lies within a small fraction of a code from a boundary can read either side of it for such a change. The -FS level at ff_hot lies on such a boundary. Whether the row can hold at a boundary, or needs the wander of the bias removed, has not been analysed yet.
