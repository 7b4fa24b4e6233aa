Ring frequency fitted against the running current
=================================================

The first fit of the model took each ring's frequency and start delay at the five levels against the ring's own mean current while running, from the ring release deck. The current equation of the model comes from the DC transfer with held rings, and a running ring draws 0.1 to 0.5 % less than that at the same input (6.140 against about 6.17 uA for the slower ring at ff_hot and +FS). At ff_hot the model then put each ring 0.5 to 1.3 steps ahead of the transistors over a window, and the code at +FS read 174 against the transistors' 176. The block records and the transistor reference were those of single runs of the three decks at each corner on 2026-12-22, with the model's equations evaluated on the fitted parameters.

.. list-table:: Phase over the window at ff_hot, half-stage steps
   :header-rows: 1

   * - Level, ring
     - Transistors
     - Fit against the running current
     - Fit against the DC current
   * - -FS, ring A (slower)
     - 270.935
     - 272.268
     - 270.970
   * - -FS, ring B (faster)
     - 446.105
     - 446.635
     - 445.971
   * - 0, either ring
     - 362.630
     - 363.189
     - 362.400

The cause is that the model converts the input to the held ring's current and then looks up a frequency measured at a lower current. The fix is to fit the frequency and start delay against the DC transfer's current at each level, so the difference between held and running current stays inside the ring's fit. The largest code difference at the five levels is then 1 LSB at tt, ss_cold and ff_hot on the same records.
