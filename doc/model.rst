Real-number model
=================

The real-number model, model/biltick_model.sv, stands in for the analog part of Biltick (converter, header, sinks, rings and tap buffers) and drives the real biltick_ctrl through the 22 taps, so every model code comes through the same logic as a transistor code.
It is synthesis-free SystemVerilog with real numbers and runs in Verilator and in Icarus.
Its parameters are fitted at each corner to block simulations that the model testbenches run themselves.
The model is compared with the transistors at the five levels of the conversion testbench, and no fit uses those levels.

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

Testbenches
-----------

Two signoff testbenches run the same fit from one module, measure/model.py, and differ in what follows it:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Command
     - After the fit
     - Rows
   * - conversion
     - ``python3 -m measure.model conversion``
     - the whole circuit's five single conversions and their repeat (benches/conversion.sp), then the model at the same five levels
     - model_agreement, and the conversion rows (function_typical, function_corners, span, inl, active_power, repeat_diff, repeat_phase, tail_headroom)
   * - model_fullcode
     - ``python3 -m measure.model fullcode``
     - the model's ramp of 4096 levels and its sine
     - model_span, model_inl_full, model_sndr

Both simulate the extracted vi_core and the transistor schematics of every other block at the corner.
The whole circuit's conversion is simulated once a corner, by the conversion testbench, and the model's codes are compared with those codes.
The fit's two block decks run in both testbenches, because model_fullcode is the short target of the planted fault circuit_ring_load (row model_span), which reruns its testbench at every corner.

Parameters
----------

The fit runs two ngspice decks at the corner:

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit and stimulus
     - Parameters
   * - model/vi_transfer.sp
     - converter with its header and sinks, bias block, held rings with their tap buffers; DC sweep of vd from -0.235 to 0.235 V in 10 mV steps (48 points) at 0.7 V common mode
     - g0 to g3 of each ring, a cubic least-squares fit of the current into each ring top over the whole sweep
   * - model/ring_release.sp
     - whole analog part, rings released from the held operating point at each of the six fit levels, 250 ns recorded
     - f0 to f2 and d0, d1 of each ring, from a line through each ring's tap steps 80 to 255 ns after release, fitted against the converter current of that level; the held tap word

release_delay is 62 ps, the path from the clock edge through the input bridge, the logic and half the output bridge's edge, after which the path to the rings is the testbench's own kit buffer in both decks.
bias_tau is 0 in the fitted files, because every window of the records opens on a settled bias.

The frequency is fitted against the converter current that the cubic gives at each level, not against the ring's mean current while running, which is 0.1 to 0.5 % lower.
The model's current equation cannot see that difference, so it is kept inside the ring's own fit (failure note "Ring frequency fitted against the running current").

Fit and comparison levels
-------------------------

The comparison levels are -0.2, -0.1, 0, 0.1 and 0.2 V (-FS to +FS), the first five levels of the conversion testbench.
They are held out of the fit, so row model_agreement judges the model between its fit points and not its residual at them.

.. list-table::
   :header-rows: 1

   * - Fit
     - Levels (V)
     - Placement
   * - ring release
     - -0.225, -0.15, -0.05, 0.05, 0.15, 0.225
     - the inner four midway between comparison levels, the outer two 25 mV beyond full scale, so the ring currents at -FS and +FS are interpolated
   * - DC transfer
     - -0.235 to 0.235 in 10 mV steps
     - every point 5 mV off a comparison level, the ends 10 mV beyond the outer fit levels

Outer fit levels of -0.25 and 0.25 V were tried first. They widen the current range of the frequency's quadratic, whose largest residual at tt was then 0.11 % against 0.065 % with the present levels (model_fullcode at tt, 2026-12-22).

The fit levels are read from the foreach line of model/ring_release.sp.
Every run checks the placement and fails when a fit level or a sweep point lies within 1 mV of a comparison level, when the fit levels do not reach beyond full scale at both ends, or when the sweep does not reach the outer fit levels.
Both testbenches print the two lists (lines ``fit levels:`` and ``comparison levels:``) and write them as comments at the head of model_params.txt.

Figures
-------

The testbenches print these figures at every corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - conversion.model_error_lsb
     - largest difference between model and transistor codes at the five comparison levels
     - model_agreement, at most 2 LSB
   * - model_fullcode.span_codes
     - last minus first code of a ramp of 4096 levels from -FS to +FS
     - model_span, at least 256 codes
   * - model_fullcode.inl_full_lsb, model_fullcode.dnl_full_lsb, model_fullcode.missing_codes
     - code-density linearity over the same ramp, end codes left out, INL from the line through the end points
     - model_inl_full, at most 2 LSB
   * - model_fullcode.sndr_db, model_fullcode.enob_bits
     - 1024 single conversions of a coherent full-scale sine (101 periods, one conversion every 100 cycles), unwindowed FFT, everything but DC and the tone counted as noise and distortion
     - model_sndr, at least 49.9 dB
   * - vi_fit_residual_a_na, vi_fit_residual_b_na
     - largest residual of each ring's current cubic over the DC sweep
     - none
   * - ring_a_frequency_residual_ppm, ring_a_delay_residual_ps (and ring B)
     - largest residual of each ring's frequency quadratic (relative) and start-delay line at the fit levels
     - none

The fit figures are printed by both testbenches, and every figure of the ramp and the sine comes from the model alone.
Both run folders keep model_params.txt and model_fit.txt (each ring's converter current, frequency, start delay and running current at each fit level).
The folder of conversion also keeps model_levels.txt (transistor and model codes at each comparison level) and the records of the conversion itself, and that of model_fullcode keeps model_ramp.txt and model_sine.txt.

Results
-------

The whole sign-off run of commit 464b82c (``bash .ci/run`` in a clean clone with an empty HOME, 2026-12-23) gave the figures below, from the conversion testbench at each corner, with the fit held out of the comparison levels and its ring release at trapezoidal integration and 0.05 ns (Integration settings, Ring phases).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transistor codes, -FS to +FS
     - -158 -78 0 78 158
     - -150 -75 0 75 150
     - -175 -88 0 88 175
   * - Model codes, -FS to +FS
     - -158 -79 0 79 158
     - -150 -75 0 75 150
     - -175 -87 0 87 175
   * - conversion.model_error_lsb
     - 1
     - 0
     - 1
   * - conversion.model_span_codes
     - 316
     - 300
     - 350
   * - conversion.model_inl_full_lsb
     - 0.92
     - 0.85
     - 0.60
   * - conversion.model_dnl_full_lsb, conversion.model_missing_codes
     - 1.01, 8
     - 1.00, 2
     - 1.00, 6
   * - conversion.model_sndr_db (conversion.model_enob_bits)
     - 49.01 (7.85)
     - 48.60 (7.78)
     - 49.35 (7.90)
   * - Largest residual of the cubic fit of a ring current (nA)
     - 0.096
     - 0.079
     - 0.106
   * - Largest residual of a ring's frequency quadratic (ppm) and start-delay line (ps) at its fit levels
     - 564, 120
     - 990, 148
     - 846, 265

Every missing code is a place where both rings cross a whole step at the same input, so the code steps by 2 there.
Each difference of one code lies at -FS/2 or +FS/2, where the transistor phases read 78.46 to 78.48 LSB at tt and 87.47 to 87.49 LSB at ff_hot, within half a step of the next whole code. The transistor codes at ss_cold moved by one at +/-FS/2 from the run of commit 1287e72 and those at ff_hot by one at every level but zero, because the tap buffers' narrower output pfet (commit e9c4b40) evened the tap steps; ff_hot's SNDR fell from 50.13 to 49.35 dB with the fit that moved with them.
model_fullcode at tt, the target of the planted ring-load fault, read the same span (316 codes) from its own fit in the same run.

Held-out fit at tt
~~~~~~~~~~~~~~~~~~

The held-out fit was first tried in single runs at tt on 2026-12-22, before the whole run of commit c8b1b78, which was the first to use it.
Those runs (``signoff sim`` of the bench model before the fit levels were moved, and of model and model_fullcode after) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Fit at the comparison levels
     - Held-out fit
   * - Transistor codes, -FS to +FS
     - -158 -79 0 79 158
     - -158 -79 0 79 158
   * - Model codes, -FS to +FS
     - -158 -79 0 79 158
     - -158 -79 0 79 158
   * - model.error_lsb
     - 0
     - 0
   * - span_codes
     - 316
     - 316
   * - inl_full_lsb
     - 0.77
     - 0.61
   * - dnl_full_lsb, missing_codes
     - 1.00, 6
     - 1.00, 5
   * - sndr_db (enob_bits)
     - 48.29 (7.73)
     - 48.62 (7.78)
   * - Largest residual of the cubic fit of a ring current (nA)
     - 0.029
     - 0.096
   * - Largest residual of a ring's frequency quadratic and start-delay line at its fit levels
     - 0.044 %, 141 ps
     - 0.065 %, 129 ps

The first run did not print the residuals of its ring fit, so they were computed afterwards from its records.
The held-out fit meets its own points less closely, because its levels span a wider current range, and the codes still agree at every comparison level.

The first run's ring release records at the comparison levels show how far the ring equations stray between fit points.
Against them the held-out fit's frequency departs by up to 0.068 % and its start delay by up to 127 ps, which over a window moves the phase difference by an estimated 0.36 LSB at -FS/2 and +FS/2 and 0.10 LSB at -FS and +FS.
The quadratic frequency and the linear start delay are kept, because the codes agree, but a model held to closer agreement would need a cubic frequency or a quadratic delay in the ring current.

The model's full-code figures move with the fit levels.
At tt the SNDR read 48.29 dB with the rings fitted at the comparison levels, 48.96 dB with outer fit levels at -0.25 and 0.25 V and 48.62 dB with the present levels, so the model's SNDR carries some tenths of a dB from the fit alone.


Quantization of single conversions
----------------------------------

A single conversion reads floor(phase A) - floor(phase B), so its error against the phase difference is frac(phase B) - frac(phase A).
Because ring B runs down as ring A runs up, the sum of the two phases changes little over full scale, and with c the fractional part of that sum the error has a variance of (c^3 + (1 - c)^3) / 3 LSB squared.
That is 1/12 only for c = 0.5 and 1/3 for c = 0, where both rings cross a whole step at the same input and every other code is missing.
Over full scale the sum moves by about seven steps (the rings' even-order curvature), so c sweeps every value and the variance averages 1/6, twice that of an ideal quantizer of the same step.
For a full-scale sine of amplitude A codes the quantization alone then gives an SNDR of 10 log10(3 A^2) dB, 48.7 dB at the 158 codes of tt.
8 bits (49.9 dB) need A of at least 180 codes, a span of about 361 codes, where the design with schematic rings and estimated wire loads gave 300 to 352 over the corners and missed the row model_sndr at every corner.
A wider span needs either a smaller degeneration in the drawn core or a higher ring gain.

Attempts with a smaller degeneration were run on the model, with the converter as its transistor schematic (cells/vi_core.spice) in place of the extraction, the degeneration units shortened and every other block and ratio unchanged.
Each is the bench model_fullcode on a scratch copy of the design (``signoff sim signoff/biltick.toml model_fullcode --schematic``, 2026-12-23, design of commit 11ff9e6 with the held-out fit and the 0.05 ns step, about 5 minutes of one core a corner).
The third harmonic of the model's sine is read from the same 1024 codes.
An earlier set of these attempts ran before the fit was moved off the comparison levels and before the 0.05 ns step, so it is not counted.

.. list-table:: Model SNDR against the degeneration, schematic converter
   :header-rows: 1

   * - R1 (R2 = 4 R1)
     - Corner
     - Span (codes)
     - g3 of ring A (uA/V^3)
     - Third harmonic of the sine (dBc)
     - SFDR (dB)
     - SNDR (dB)
   * - 50 kohm, as drawn
     - tt
     - 314
     - -0.42
     - -69.0
     - 63.1
     - 48.03
   * - 50 kohm, as drawn
     - ss_cold
     - 300
     - -0.25
     - -72.2
     - 62.4
     - 47.70
   * - 40 kohm
     - tt
     - 376
     - -1.06
     - -63.6
     - 62.8
     - 49.87
   * - 40 kohm
     - ss_cold
     - 358
     - -0.65
     - -67.1
     - 64.3
     - 49.49
   * - 34 kohm
     - tt
     - 424
     - -2.01
     - -57.5
     - 57.5
     - 50.50
   * - 34 kohm
     - ss_cold
     - 408
     - -1.26
     - -62.3
     - 62.3
     - 51.15
   * - 34 kohm
     - ff_hot
     - 466
     - -3.46
     - -53.8
     - 53.8
     - 49.76

The span grows as the degeneration falls, and the converter's third order grows faster.
At 34 kohm the SNDR passes 8 bits at tt and ss_cold, but at ff_hot the third harmonic of the sine reaches -53.8 dBc, at the specification's -54 dBc, and the SNDR stays at 49.76 dB.
A smaller degeneration alone therefore trades the model's SNDR against the third harmonic at ff_hot.
Two attempts (40 and 34 kohm) are counted on the fit of the design before the tap buffers' output pfet was narrowed (commit e9c4b40), and neither meets the row at every corner. They were not rerun on the present fit.
Reaching 8 bits at every corner needs the cross pair's ratios (p, q and x) tuned again at a lower degeneration, or a higher ring gain, and either one reopens the linearity, headroom and header rows that are closed at every corner today.
The drawn core keeps 50 kohm.

The route through a higher ring gain was taken with the drawn ring channel.
Its first extraction lowered the ring gain by about a quarter, and the stage then lost its latch nfets and got shorter forward nfets (failure note on the ring gain lost to the drawn wiring), which raised the gain of the drawn ring above that of the former schematic with its estimated wire loads.
The model refits by itself at each corner, and its rings' frequency gain (ring_a_f1, the slope of frequency over converter current at zero input) moved to 2.48, 2.39 and 2.63 MHz/uA at tt, ss_cold and ff_hot.
The converter is unchanged, so the model's span follows the ring gain: it rose from 316, 300 and 350 codes (whole run of commit 464b82c) to 418, 372 and 476 codes, and model_sndr reads 51.37, 50.60 and 52.32 dB, so the row is met at every corner (whole run of commit 9be83c9).

Records outside CI
------------------

``make model_records`` runs the ramp and the sine on the parameter files of the last whole run (build/signoff/biltick/spec/conversion/CORNER/model_params.txt), nominal and over 20 draws of ring mismatch with fixed seeds (1 to 20).
Each draw sets ring_a_scale and ring_b_scale to 1 plus a normal draw of sigma 0.36 % and 0.33 %, the sigmas of ring A and ring B at 8.5 uA in the mismatch record (Mismatch records, Ring pair).

The records below were made on 2026-12-23 by ``make model_records`` on the parameter files of the whole run of commit 464b82c, which the conversion testbench writes at each corner (63 runs, 3.1 minutes of CPU time on two processes).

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
     - 49.01
     - 48.29
     - 48.70
     - 49.06
   * - tt
     - INL (LSB)
     - 0.92
     - 0.61
     - 0.81
     - 1.00
   * - tt
     - missing codes
     - 8
     - 2
     - 6.35
     - 12
   * - ss_cold
     - SNDR (dB)
     - 48.60
     - 47.73
     - 48.27
     - 48.65
   * - ss_cold
     - INL (LSB)
     - 0.85
     - 0.55
     - 0.81
     - 1.00
   * - ss_cold
     - missing codes
     - 2
     - 2
     - 5.80
     - 8
   * - ff_hot
     - SNDR (dB)
     - 49.35
     - 49.01
     - 49.43
     - 49.87
   * - ff_hot
     - INL (LSB)
     - 0.60
     - 0.62
     - 0.85
     - 1.06
   * - ff_hot
     - missing codes
     - 6
     - 4
     - 6.95
     - 12

The largest DNL is 1.00 to 1.01 LSB in every draw, where both rings cross a whole step together.
Ring mismatch moves the sum of the two phases and so the places where codes go missing, but not the average quantization error, so the SNDR stays within about 1 dB of the nominal figure.
No draw at any corner reaches 49.9 dB, the highest being 49.87 dB at ff_hot.

