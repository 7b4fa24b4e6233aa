Repeated -FS conversion differs by one code at ff_hot
======================================================

In the whole run of the sign-off configuration (``bash .ci/run`` in a clean clone), the conversion testbench at ff_hot read -200, -100, 0, 100, 199 and then -199 for the repeated -FS level, so repeat_diff_codes was 1 where the project row asks for 0. tt and ss_cold repeated exactly (-180 and -173).

The conversion testbench now prints the phase behind each code. Each ring's phase at the window's last sample edge is its count of tap crossings since the first sample edge, plus the share of the step under way, timed by the same step one lap earlier. The rerun at ff_hot (``signoff sim signoff/biltick.toml conversion --corner ff_hot``, 2026-12-22, cells of the whole run but for the small pair's finger count) gave these phases in half-stage steps:

============== ========== ==========
Conversion     Ring A     Ring B
============== ========== ==========
-FS, first     312.9950   512.3940
-FS, repeat    313.0049   512.4093
============== ========== ==========

Ring A lies 0.005 of a step below a whole step in the first conversion and 0.005 above it in the repeat, so its count moves from 312 to 313 and the code from -200 to -199. The phase difference of the two rings, which the code stands for, moved by only 0.0054 LSB (repeat_diff_lsb). Both rings ran about 1e-5 of their phase further in the repeat.

The labelled nets of the core and the bias lines were compared at the opening of both windows in a shorter copy of the testbench (-FS, +FS, -FS, ff_hot, scratch deck not kept). The inputs, the pair sources and the tail lines matched to within 1 uV. ra, rb, ia and ib differed by 26 to 44 uV, and vsink was 0.23 mV lower before the repeat, because the end of the +FS window moves the sink drains and the sink gate line recovers over several hundred nanoseconds. A common shift of the sink current moves both rings alike, as seen. In a copy with the repeat held 1.2 us instead of 200 ns, every one of these nets matched to 1 uV at the window's opening, yet the rings still ran 0.003 and 0.009 steps further than in the first conversion. The same deck solved with KLU instead of the sparse solver moved ring B's first phase by 0.016 steps. A carried-over state of more than about 0.01 step cannot be told from the simulator's own repeatability.

The one-code difference is therefore a ring count on its own boundary, not memory of the previous level. Every ring's count is a floor, so any level at which a ring's phase lies within about 0.01 step of a whole step can read either count from run to run, whatever the circuit does. The row on repeat_diff_codes cannot be held at every level by a change of the circuit. The sink gate line's slow recovery is the only state found to carry over, and its effect is within the simulator's repeatability.

With the wire loads of the ring nodes added to the ring channel, the same testbench at ff_hot (2026-12-22) reads -175 for both -FS conversions, with ring A at 271.1613 and 271.1655 steps and a repeat_diff_lsb of 0.0102. The row holds there because ring A's phase moved away from a whole step, not because anything in the circuit changed.
