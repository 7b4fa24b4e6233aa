Tail and sink bias not settled when the first window opens
==========================================================

This failure was open at ss_cold until the kick capacitor was enlarged (see the
end of this note). The scratch wake testbench of bias, vi_core,
both rings and their tap buffers reads the main tail current (XMC1p) and the
header currents when the rings are released, 360 ns after bias_en rises,
against their values 2 us after it, at 0 mV differential input.

.. list-table::
   :header-rows: 1

   * - Bias, bias_fast length
     - Corner
     - Tail error
     - Ring current error
   * - first boost, 250 ns
     - tt
     - -0.95 %
     - +13.6 %
   * - first boost, 250 ns
     - ss_cold
     - -3.39 %
     - +14.3 %
   * - first boost, 250 ns
     - ff_hot
     - -0.48 %
     - +11.0 %
   * - present bias, 250 ns
     - tt
     - -0.47 %
     - +0.00 %
   * - present bias, 300 ns
     - tt
     - -0.10 %
     - +0.06 %
   * - present bias, 300 ns
     - ss_cold
     - -1.25 %
     - -1.00 %
   * - present bias, 300 ns
     - ff_hot
     - -0.00 %
     - -0.14 %

The first boost lost about 70 ns while the 2 uA pin current charged the
mirror gates on nref, vcas came down from avdd on 1 uA, and vsink could not
rise before vtail had fallen. A kick capacitor on nref driven by en, four
cascode replicas joined to vcas, a tail boost of 27 uA on 54 diode units and
a sink boost of four times its leg were added. At tt vtail now starts to fall
about 30 ns earlier, vcas settles by 100 ns and vsink no longer lags the tail.

At ss_cold the boosted tail line still settles with a time constant near
40 ns and ends about 4 mV above its final level when bias_fast falls at 300 ns.
The 2 uA diode alone then removes little of that before the window opens, and
vcas stays about 2 mV high. Neither a longer boost nor a later window alone
closes ss_cold, because the tail is still 1.0 % low 390 ns after bias_en
rises in the same run. A faster tail convergence at ss_cold has not been run.

Closing attempts
----------------

A second scratch testbench (bias, vi_core and both ring channels with their
loads, in the harness of the other testbenches, +FS, bias_en at 100 ns,
bias_fast for 300 ns, rings released at 460 ns) reads the main tail current
(XMC1p) 1 ns before the release against its value at 2.45 us. It was run with
``signoff sim`` at one corner, on one thread, on 2026-12-22, after the ring node
loads and the ring replica were in place. At ss_cold the tail line does not
start to fall until about 40 ns after bias_en rises, because the kick leaves
nref at 0.75 V against its final 1.05 V and the boost leg sinks little until
the pin current has charged the rest. The boosted line then settles with a
time constant near 40 ns, set largely by the gates of the 54 boost diode units
themselves, and is still 4 mV high when bias_fast falls.

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - Tail error at release
     - CPU time (s)
   * - none (kick capacitor 4/5 um)
     - ss_cold
     - -1.25 %
     - 176
   * - kick capacitor 6/5 um
     - ss_cold
     - -0.83 %
     - 180
   * - boost doubled, 108 diode units and 54 uA
     - ss_cold
     - -2.69 %
     - 235
   * - kick capacitor 8/5 um
     - ss_cold
     - -0.55 %
     - 154
   * - kick capacitor 12/5 um
     - ss_cold
     - -0.20 %
     - 155
   * - kick capacitor 12/5 um
     - ff_hot
     - +0.14 %
     - 213
   * - kick capacitor 12/5 um
     - tt
     - +0.09 %
     - 165

Doubling the boost made the error worse. The added diode gates load the line
as much as their current speeds it, and the 27 more boost mirror gates on nfg
dilute the kick, so the line started later. A larger kick capacitor starts the
boost earlier at every corner. At 12/5 um it lifts nref to 1.12 V at ss_cold
(75 mV above its level) for about 20 ns, and that overshoot is gone long before
the window opens. The kick capacitor is now 12/5 um.

Drawn core
----------

The whole sign-off run with the extracted core (``bash .ci/run`` in a clean clone, 2026-12-22) read a tail error of 0.574 % at ss_cold with the 12/5 um kick capacitor, 0.184 % at ff_hot and 0.089 % at tt. The drawn core adds 211 fF of wiring to vtail, which the schematic did not carry. The wake testbench was then run with the extracted core and two larger kick capacitors, with ``signoff sim signoff/biltick.toml wake`` on copies of the project, one thread a run, on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Kick capacitor
     - Corner
     - Tail error at window open
     - CPU time (s)
   * - 16/5 um
     - ss_cold
     - 0.198 %
     - 612
   * - 16/5 um
     - ff_hot
     - 0.303 %
     - 717
   * - 20/5 um
     - ss_cold
     - 0.122 %
     - 618
   * - 20/5 um
     - ff_hot
     - 0.506 %
     - 721

A larger kick lowers the error at ss_cold and raises it at ff_hot, where nref overshoots further. The kick capacitor is now 16/5 um, which leaves both ends within 0.5 % with the most room at the worse one. Wake time stayed 1.2 us and no ring start fault was counted in any of these runs.

