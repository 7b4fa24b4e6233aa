Rings coupled through the converter at small inputs
===================================================

At the converged time step of 0.05 ns, single conversions at small inputs still depart from the line through the outer levels of +/-16 mV, and the departure is not the simulator's. At tt the small-input testbench (+0.3, -16, -0.3, +1.2, -3.2 and +16 mV) read departures of +0.090, -0.084, +0.226 and +0.156 LSB at 0.05 ns and +0.113, -0.105, +0.225 and +0.157 LSB at 0.025 ns, and at ss_cold +0.263, -0.265, +0.404 and +0.078 LSB at 0.05 ns (``signoff sim signoff/biltick.toml small_input``, single runs of 2026-12-22 and 2026-12-23 with the extracted core). A run at tt with levels -16, +0.3, -0.3, +0.8, -0.8, +3.2, -3.2 and +16 mV read a gain of 1.13 LSB/mV up to 0.8 mV, 0.76 LSB/mV at 3.2 mV and 0.81 LSB/mV through the outer levels. The two rings repel each other while their phases lie within about one step, so the code at small inputs is too large. At ff_hot the departures stay within 0.05 LSB.

Paths
-----

Scratch copies of the circuit were run at tt with the levels -16, +0.8, -0.8 and +16 mV and a step of 0.05 ns. Each copy cut one path between the two halves of the macro. The departure at +/-0.8 mV is the figure compared.

.. list-table:: Departure at +/-0.8 mV, tt, one path cut at a time
   :header-rows: 1

   * - Copy
     - Departure at +0.8 / -0.8 mV (LSB)
   * - Extracted core, as designed
     - +0.249 / -0.250
   * - Schematic core
     - +0.188 / -0.188
   * - bias_en line to the tap-buffer footers loaded with 20 pF
     - +0.254 / -0.244
   * - Sleep clamps on ra and rb removed
     - +0.252 / -0.251
   * - ring_run and ring_hold fed to each ring through 100 kohm of its own
     - +0.239 / -0.240
   * - Column source resistance 10 ohm in place of 10 kohm
     - +0.254 / -0.253
   * - Schematic core, each header gate fed from vhdr through 1 Mohm of its own
     - +0.190 / -0.188
   * - Schematic core, each ring fed by a converter of its own (the other output into a 1 V source)
     - -0.056 / +0.048

Only the copy with one converter per ring removes the repulsion. The remaining -0.05 LSB is the size of the convergence band at 0.05 ns (failure note on the ring lock). Each ring's edges draw charge packets through its header, which move the header drain (ia or ib) at the ring's rate. The pair devices M2 and M3 on ia and M1 and M4 on ib share their source nodes through the degeneration resistors and the tails, so the ripple of one output reaches the current of the other. Copies that put 2 pF on vhdr or vsink, or 20 pF on ring_run and ring_hold, left the bias or the release edges too slow for the testbench and gave no figure.

Attempts
--------

.. list-table:: Attempts at tt, levels -16, +0.8, -0.8 and +16 mV
   :header-rows: 1

   * - Attempt
     - Departure at +0.8 / -0.8 mV (LSB)
   * - Every shared bias and control line cut at once (header gates and sink gates each behind 1 Mohm, ring_run and ring_hold behind 100 kohm, 10 ohm column source), schematic core
     - phases of +0.890 / -0.886 LSB, as designed (the slower sink gates moved the outer levels)
   * - 1 pF on each ring top, extracted core
     - -0.138 / +0.138
   * - 1 pF on each of ia and ib, schematic core
     - -0.115 / +0.115

A capacitance on the ring tops or on the converter outputs turns the repulsion into a pull of the opposite sign but does not remove it, and a value that cancels the two at one corner would not hold at the others. No attempt was adopted, so the project row small_input (at most 0.25 LSB) stays open at ss_cold with its best figure, 0.40 LSB. A lasting fix isolates the converter's outputs from the ring edges, for example with a cascode between the pair drains and the headers, which needs the headroom of ia and ib to be budgeted again.
