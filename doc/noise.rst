Noise estimates
===============

ngspice has no periodic noise analysis, and its devices make no noise in a transient.
The noise of Biltick is therefore estimated from small-signal .noise analyses at fixed operating points, one of the V/I converter and one of a ring stage, and every figure on this page is such an estimate.
Both testbenches run outside CI through ``make noise`` (sweeps/noise.mk), as ``signoff sim`` on the configuration sweeps/noise.toml, which includes the sign-off configuration so that the kit's models, the corners and the extracted core and ring channel are those of the sign-off.
The measure is measure/noise.py, and its integration is tested on synthetic spectra with known answers in tests/test_noise.py.

Converter
---------

The testbench sweeps/vi_core_noise.sp contains the extracted core, the bias block awake with its controls driven through the kit buffers, and the column model (10 kohm, 200 fF) on each input.
Each ring top is loaded by the fixed ring load of benches/ring_loads.inc in place of a running ring, as in the settling testbench of the drawn core (Drawn V/I core, Building and checking).
That load is the slope resistance and held top capacitance of the extracted ring channel at each corner.
The load resistors make no noise, because the rings' own noise is counted as jitter below.
The output is the difference of the two header currents, sensed by zero-volt sources, and .noise runs from 100 Hz to 10 GHz at 20 points a decade on the default sparse solver.

A code counts the phase that each ring advances over the window T = 0.8 us, so it follows the average of the ring current over the window.
The output noise density is therefore integrated over the sweep times the power response of a T-long average, abs(sin(pi f T)/(pi f T)) squared, whose noise bandwidth is 1/(2T) = 625 kHz.
The rms current is referred to the input through the transconductance, the slope of the current difference over a DC sweep of the differential input from -10 to +10 mV, and converted to LSB with the full-scale gain of the conversion at each corner (Datasheet, Gain near zero).

The two 10 kohm resistors of the column model are given apart, from their own share of the .noise output, because they belong to the source.
The bias lines reach both sides alike and cancel in the difference at zero input.
Flicker noise between 100 Hz and 1 kHz adds about 0.5 % to the rms at every corner.
In a study run of the schematic core at tt, R1 gave about a third of the output noise power, the main tails and the sinks about a fifth each, and the column model, R2, the pairs and the small tails the rest.
The headers and cascodes gave less than 0.01 %.

The kit gives a fully-on nfet_g5v0d10v5 a negative thermal noise, which .noise shows as an undefined density.
The two fully-on switches of the level shifters in the bias block read so at every corner, and ngspice leaves them out of the total.
Their nodes sit at the rails and do not reach the output.
The headers, in triode with about 3 mV across them, read a positive density at every corner.

Ring jitter
-----------

The testbench sweeps/ring_jitter.sp runs one ring channel, extracted from its layout, from an ideal current source at the ring current at zero input, with 5 fF on each tap output for its flip-flop.
That current is 8.61, 8.47 and 8.77 uA at tt, ss_cold and ff_hot, from the operating point of the drawn core with its bias and held rings.
The ring is released at 20 ns, and its frequency, its average top voltage and the slew of the differential node of stage 5 at its zero crossings are measured from 300 to 800 ns, over eight periods and four rising and four falling crossings.
The transient integrates trapezoidally at 0.05 ns, and 0.025 ns moved the slew by 0.05 % and the frequency by 0.001 % at tt.

The channel's extraction is flat, so the stage held for .noise is the schematic stage (cells/ring_stage.spice).
It sits at its switching point with each inverter's input tied to its output, as in the bias replica, and drives a further stage and a tap buffer as in the ring.
Its outputs carry the wiring of p5 and n5 from the channel's extraction, 5.24 and 5.42 fF to ground and 1.01 fF between them, with every other net taken as ground.
Its top is set to the ring's average top voltage, and .noise of its differential output runs from 1 MHz to 100 GHz.
The rms noise from 1/T = 1.25 MHz upward, over the slew, gives the timing error of one edge.
A ring makes 22 f T edges in a window, one for each tap step, and the errors add as a random walk, so one ring's phase error in tap steps is the edge error times the root of the edge count, over the tap step time 1/(22 f).
The two rings are independent, so the code's error is the root of two times that of one ring.

The estimate assumes that every edge's error is independent and set by the stationary noise of the held stage, and it leaves out noise slower than the window, which moves every edge alike, and the frequency wander of flicker noise within a window.
The held stage's differential time constant is 33 ns at tt, 107 ns at ss_cold and 5.9 ns at ff_hot, because the latch pfets take back much of the conductance of the inverters.
Its stationary noise therefore builds over longer than an edge lasts (a tap step of 1.7 to 1.9 ns), and the estimate is an upper bound.
The time constants come from the differential impedance of the held stage with the same loads at the ring's average top voltage, from AC runs at each corner on 2026-12-23.

Results
-------

The figures below come from ``make noise``, that is ``signoff sim sweeps/noise.toml vi_core_noise ring_jitter --corner tt,ss_cold,ff_hot -j 2``, run on 2026-12-23 with the working tree after commit c8cee52, which has the drawn ring channel and the ring stage without latch nfets, and with the extracted core and channel.
Each converter run took 1.4 to 3.8 s of analysis time and each ring run 85 to 94 s.
The full-scale gain is the span of the five levels over 400 mV in the whole run of commit 9be83c9, which has the drawn channels and the present ring stage.

.. list-table:: Noise estimates from .noise, extracted core and ring channel
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transconductance of the ring current difference (uA/V)
     - 24.13
     - 22.18
     - 26.06
   * - Converter noise through the window, referred to the input (uV rms)
     - 49.8
     - 52.0
     - 49.2
   * - Column model's resistors, referred to the input (uV rms)
     - 14.3
     - 13.7
     - 15.7
   * - Full-scale gain (LSB/mV)
     - 1.040
     - 0.925
     - 1.190
   * - Converter noise (LSB rms)
     - 0.052
     - 0.048
     - 0.059
   * - Ring frequency at zero input (MHz)
     - 25.50
     - 23.88
     - 26.56
   * - Differential slew at the crossing (V/ns)
     - 1.041
     - 1.065
     - 0.989
   * - Held stage's differential noise from 1.25 MHz (mV rms)
     - 0.77
     - 0.62
     - 0.95
   * - Timing error of one edge (ps rms)
     - 0.74
     - 0.58
     - 0.96
   * - Edges of one ring in a window
     - 449
     - 420
     - 467
   * - Phase error of one ring (tap steps rms)
     - 0.009
     - 0.006
     - 0.012
   * - Phase error of both rings (LSB rms)
     - 0.012
     - 0.009
     - 0.017

Converter and rings together come to at most 0.07 LSB rms, far below the quantization error of a single conversion, which is uniform within one LSB (0.29 LSB rms).
