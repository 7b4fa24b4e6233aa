Real-number model
=================

The real-number model, model/biltick_model.sv, stands in for the analog part of Biltick (converter, header, sinks, rings and tap buffers) and drives the real biltick_ctrl through the 22 taps, so every model code comes through the same logic as a transistor code.
It is synthesis-free SystemVerilog with real numbers and runs in Verilator and in Icarus.
Its parameters are fitted at each corner to block simulations that the model testbench runs itself, and the same testbench compares the model with the transistors at the five levels of the conversion testbench.

Equations
---------

For each ring r (A or B), with vd = inp - inn:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
     - Parameters
   * - Current reaching the ring
     - i_r = g0 + g1 vd + g2 vd^2 + g3 vd^3
     - vi_r_g0 to vi_r_g3
   * - Bias settling after bias_en rises
     - i_r scaled by 1 - exp(-t / bias_tau)
     - bias_tau
   * - Ring frequency
     - f_r = scale_r (f0 + f1 (i_r - i0) + f2 (i_r - i0)^2)
     - ring_r_f0 to ring_r_f2, ring_i0, ring_r_scale
   * - Start delay of a held ring
     - d_r = d0 + d1 (i_r - i0)
     - ring_r_d0, ring_r_d1
   * - Release
     - both rings leave the held state release_delay after the edge that raises ring_run
     - release_delay
   * - Phase after release at t_rel
     - 22 times the integral of f_r from t_rel + d_r, in half-stage steps
     -
   * - Taps
     - step n toggles tap (n - 1) mod 11, from the held tap word
     - hold_r

The current is the converter's output less its sink, as the header passes it to the ring top, so offset (g0 of A against B) and third order (g3) show in it.
Each ring has its own frequency and start delay, so ring mismatch is carried.
The phase is integrated exactly over any change of input, and each tap toggles at the time its step is reached, to the simulator's resolution.
A single conversion therefore reads floor(phase A) - floor(phase B) at the window's last sample edge, as the transistors do.

Parameters
----------

The model testbench (signoff bench model, ``python3 -m measure.model``) runs three ngspice decks at the corner, on the extracted vi_core and the transistor schematics of every other block:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit and stimulus
     - Parameters
   * - model/vi_transfer.sp
     - converter with its header and sinks, bias block, held rings with their tap buffers; DC sweep of vd over full scale in 21 points at 0.7 V common mode
     - g0 to g3 of each ring, a cubic least-squares fit of the current into each ring top
   * - model/ring_release.sp
     - whole analog part, rings released from the held operating point at each of the five levels, 250 ns recorded
     - f0 to f2 and d0, d1 of each ring, from a line through each ring's tap steps 80 to 255 ns after release, fitted against the converter current of that level; the held tap word
   * - model/reference.sp
     - whole circuit with the logic through d_cosim, five single conversions from -FS to +FS as in the conversion testbench
     - none; the transistor codes that the model is compared with

release_delay is 62 ps, the path from the clock edge through the input bridge, the logic and half the output bridge's edge, after which the path to the rings is the testbench's own kit buffer in both decks.
bias_tau is 0 in the fitted files, because every window of the records opens on a settled bias.

The frequency is fitted against the DC transfer's current at each level, not against the ring's mean current while running, which is 0.1 to 0.5 % lower.
The model's current equation cannot see that difference, so it is kept inside the ring's own fit (failure note "Ring frequency fitted against the running current").

Figures
-------

The testbench prints these figures at every corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - model.error_lsb
     - largest difference between model and transistor codes at the five levels
     - model_agreement, at most 2 LSB
   * - model.span_codes
     - last minus first code of a ramp of 4096 levels from -FS to +FS
     - model_span, at least 256 codes
   * - model.inl_full_lsb, model.dnl_full_lsb, model.missing_codes
     - code-density linearity over the same ramp, end codes left out, INL from the line through the end points
     - model_inl_full, at most 2 LSB
   * - model.sndr_db, model.enob_bits
     - 1024 single conversions of a coherent full-scale sine (101 periods, one conversion every 100 cycles), unwindowed FFT, everything but DC and the tone counted as noise and distortion
     - model_sndr, at least 49.9 dB

Every figure of the ramp and the sine comes from the model alone.
The run folder keeps model_params.txt, model_levels.txt (transistor and model codes and the transistor phase difference at each level), model_ramp.txt and model_sine.txt.

Results
-------

The whole sign-off run of commit c31dc55 (``bash .ci/run`` in a clean clone, 2026-12-22) gave the figures below; the run of commit 62cf01d before it gave the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transistor codes, -FS to +FS
     - -158 -79 0 79 158
     - -150 -75 0 75 150
     - -176 -87 0 87 176
   * - Model codes, -FS to +FS
     - -158 -79 0 79 158
     - -149 -74 0 74 149
     - -175 -88 0 88 176
   * - model.error_lsb
     - 0
     - 1
     - 1
   * - model.span_codes
     - 316
     - 298
     - 351
   * - model.inl_full_lsb
     - 0.77
     - 0.60
     - 1.17
   * - model.dnl_full_lsb, model.missing_codes
     - 1.00, 6
     - 1.00, 4
     - 1.00, 4
   * - model.sndr_db (model.enob_bits)
     - 48.29 (7.73)
     - 48.65 (7.79)
     - 49.54 (7.94)
   * - Largest residual of the cubic fit of a ring current (nA)
     - 0.029
     - 0.024
     - 0.036

Every missing code is a place where both rings cross a whole step at the same input, so the code steps by 2 there.
The model's phases at +FS at tt are 442.06 and 284.81 steps against the transistors' 442.13 and 284.82, and the largest code difference comes from the faster ring at ss_cold and ff_hot, whose frequency over the first 250 ns after release is up to 0.2 % under its frequency over a whole window (failure note "Longer ring release record fitted worse").


Quantization of single conversions
----------------------------------

A single conversion reads floor(phase A) - floor(phase B), so its error against the phase difference is frac(phase B) - frac(phase A).
Because ring B runs down as ring A runs up, the sum of the two phases changes little over full scale, and with c the fractional part of that sum the error has a variance of (c^3 + (1 - c)^3) / 3 LSB squared.
That is 1/12 only for c = 0.5 and 1/3 for c = 0, where both rings cross a whole step at the same input and every other code is missing.
Over full scale the sum moves by about seven steps (the rings' even-order curvature), so c sweeps every value and the variance averages 1/6, twice that of an ideal quantizer of the same step.
For a full-scale sine of amplitude A codes the quantization alone then gives an SNDR of 10 log10(3 A^2) dB, 48.7 dB at the 158 codes of tt.
8 bits (49.9 dB) need A of at least 180 codes, a span of about 361 codes, where the extracted core gives 300 to 352 over the corners.
The row model_sndr is therefore missed at every corner and stands in the pending list with its best figure.
A wider span needs either a smaller degeneration in the drawn core or a higher ring gain.

Three attempts were made on the model, with the converter as its transistor schematic (cells/vi_core.spice) in place of the extraction, the degeneration units shortened and every other block and ratio unchanged.
Each ran the two block decks and the model records once (``model/vi_transfer.sp`` and ``model/ring_release.sp`` through ``measure.model``, about 3 minutes of one core each, 2026-12-22):

.. list-table:: Model SNDR against the degeneration, schematic converter
   :header-rows: 1

   * - R1 (R2 = 4 R1)
     - Corner
     - Span (codes)
     - g3 of ring A (uA/V^3)
     - SFDR (dB)
     - SNDR (dB)
   * - 50 kohm, as drawn
     - tt
     - 314
     - -0.44
     - 62.1
     - 48.50
   * - 40 kohm
     - tt
     - 374
     - -1.09
     - 60.8
     - 49.93
   * - 40 kohm
     - ss_cold
     - 356
     - -0.68
     - 63.8
     - 49.53
   * - 34 kohm
     - tt
     - 424
     - -2.03
     - 58.2
     - 50.12

The span grows as the degeneration falls, but the converter's third order grows faster, so the SNDR levels off near 50 dB at tt and stays under 49.9 dB at ss_cold.
Reaching 8 bits at every corner needs the cross pair's ratios (p, q and x) tuned again at a lower degeneration, or a higher ring gain, and either one reopens the linearity, headroom and header rows that are closed at every corner today.
The drawn core keeps 50 kohm.

Records outside CI
------------------

``make model_records`` runs the ramp and the sine on the parameter files of the last whole run (build/signoff/biltick/spec/model/CORNER/model_params.txt), nominal and over 20 draws of ring mismatch with fixed seeds (1 to 20).
Each draw sets ring_a_scale and ring_b_scale to 1 plus a normal draw of sigma 0.36 % and 0.33 %, the sigmas of ring A and ring B at 8.5 uA in the mismatch record (Mismatch records, Ring pair).

The records below were made on 2026-12-22 by ``make model_records`` on the parameter files of the whole run of commit c31dc55 (63 runs, about 3.7 minutes of CPU time on two processes).
The same target on the parameter files of the run of commit 62cf01d, which differ from them in the ninth digit, gave the same table.

.. list-table:: Model over 20 ring mismatch draws, single conversions
   :header-rows: 1

   * - Corner
     - Figure
     - Nominal
     - Least
     - Mean
     - Greatest
   * - tt
     - SNDR (dB)
     - 48.29
     - 48.10
     - 48.55
     - 49.16
   * - tt
     - INL (LSB)
     - 0.77
     - 0.61
     - 0.83
     - 1.00
   * - tt
     - missing codes
     - 6
     - 1
     - 5.2
     - 14
   * - ss_cold
     - SNDR (dB)
     - 48.65
     - 47.61
     - 48.11
     - 48.52
   * - ss_cold
     - INL (LSB)
     - 0.60
     - 0.67
     - 0.86
     - 1.00
   * - ss_cold
     - missing codes
     - 4
     - 2
     - 5.5
     - 9
   * - ff_hot
     - SNDR (dB)
     - 49.54
     - 49.08
     - 49.48
     - 49.95
   * - ff_hot
     - INL (LSB)
     - 1.17
     - 0.65
     - 0.85
     - 1.00
   * - ff_hot
     - missing codes
     - 4
     - 3
     - 6.7
     - 14

The largest DNL is 1.00 to 1.05 LSB in every draw, where both rings cross a whole step together.
Ring mismatch moves the sum of the two phases and so the places where codes go missing, but not the average quantization error, so the SNDR stays within about 1 dB of the nominal figure.
One draw at ff_hot reaches 49.95 dB; no draw at tt or ss_cold reaches 49.9 dB.

