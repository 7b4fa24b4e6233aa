Tail and sink bias not settled when the first window opens
==========================================================

This failure is open at ss_cold. The scratch wake testbench of bias, vi_core,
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
