Biltick datasheet
=================

Biltick is a hard macro on SKY130 that reads out one compute-in-memory column as a 10-bit signed code.
The column's differential bitline voltage drives a cross-coupled PMOS V/I converter, after Yadav and Sun (A 1.2 mW 67.5 dB SQDR VCO-Based Sigma-Delta ADC with Non-linearity Cancellation Technique, Section II-C), in which a small PMOS pair cancels the third-order term of a large one.
Each of the converter's two output currents runs an 11-stage current-controlled ring oscillator.
Tap buffers restore the rings' 22 phases to 1.8 V logic, and the conversion logic biltick_ctrl counts the phase that each ring advances over 80 cycles of a 100 MHz clock (0.8 us) and returns the difference.
The code is 17.6 codes per MHz of difference between ring A and ring B, and a positive input gives a positive code.
Between conversions the macro sleeps with every bias off.
The specification holds the sleep current below 300 nA and the wake-up to a settled code within 1.5 us.

Block diagram
-------------

::

               avdd                                                      vdd
                 |                                                        |
    inp --+  +---------+ ia +--------+ ra +--------+  p, n x 11  +-----------+ taps_a[10:0]
          +->| vi_core |--->| header |--->| ring A |------------>| tap       |-------------+
    inn --+  | 2 pairs |    |        |    +--------+             | buffers   |             v
             | R1, R2  | ib |        | rb +--------+             | x 22      |     +--------------+
             | sinks   |--->|        |--->| ring B |------------>|           |---->| biltick_ctrl | code[9:0]
             +---------+    +--------+    +--------+             +-----------+     | (logic)      | valid, ready
                 ^ vtail, vcas, vsink  ^ vhdr    ^ ring_run, ring_hold             |              | accepted
    iref --> +---------------------------------------------+ <-- bias_en, bias_fast |  wake-up     | <-- clk, rst_n
             | bias: mirrors, replicas, switches, shifters |                       |  sequence    |     sleep, start
             +---------------------------------------------+                       +--------------+

The V/I core (vi_core) and the ring channel (ring_channel, one ring with its hold switches and tap buffers, used for both rings) are drawn, and every testbench simulates their extractions.
The bias and the level shifters are transistor schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Pin
     - Direction
     - Domain
     - Description
   * - avdd
     - supply
     - 3.3 V
     - V/I converter, rings and bias
   * - vdd
     - supply
     - 1.8 V
     - Tap buffers, level shifters and logic
   * - vss
     - supply
     - 0 V
     - Ground of both domains
   * - inp, inn
     - in
     - analog
     - Bitline pair at 0.7 V common mode, full scale +/-200 mV differential
   * - iref
     - in
     - analog
     - 2 uA reference current into the macro, opened in sleep. It must come from a current source on vdd with little capacitance on the pin (Operating conditions)
   * - clk
     - in
     - vdd
     - 100 MHz conversion clock
   * - rst_n
     - in
     - vdd
     - Asynchronous reset, active low, which puts the macro to sleep
   * - sleep
     - in
     - vdd
     - High to power the analog down and abort a window in progress
   * - start
     - in
     - vdd
     - Conversion request, sampled on every rising edge of clk
   * - code[9:0]
     - out
     - vdd
     - Two's complement code of the last window, saturated at -512 and +511
   * - valid
     - out
     - vdd
     - One-cycle pulse with each new code
   * - ready
     - out
     - vdd
     - Awake and settled
   * - accepted
     - out
     - vdd
     - One-cycle pulse on the edge that opens the window a request asked for

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - avdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C
   * - clk frequency
     -
     - 100
     -
     - MHz
   * - Input common mode
     -
     - 0.7
     -
     - V
   * - Differential input, inp - inn
     - -200
     -
     - 200
     - mV
   * - iref
     -
     - 2
     -
     - uA

In the testbenches each input is driven through the column model, 10 kohm in series and 200 fF to ground, and iref comes from a pfet_01v8 mirror on vdd with no capacitance added on the pin.
The figures hold for iref from a current source on vdd with little capacitance on the pin, such as that mirror placed beside the macro.
The pin path opens in sleep and the source pulls the pin up, and the charge held on the pin reaches the reference when the macro wakes, so a source with a large pin capacitance, such as a pad, makes the first code miss the wake-up row.
The figures below are judged at three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors and capacitors
     - vdd (V)
     - avdd (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 1.8
     - 3.3
     - 27
   * - ss_cold
     - ss
     - high
     - 1.71
     - 3.0
     - 0
   * - ff_hot
     - ff
     - low
     - 1.89
     - 3.6
     - 85

Operation
---------

start is sampled on the rising edge of clk, while rst_n and sleep are asynchronous and can change at any phase of clk.
Edges below are counted from the edge that opens a window (E0).
The timing diagram (figure below) shows one single conversion, a request during the rest, and one pair of back-to-back windows.

Sleep
~~~~~

While sleep is high or rst_n is low, the bias is off, the iref path is open, the tap buffers' footers are off and ring_run is low.
bias_en, bias_fast, ring_run and ready fall as soon as sleep rises, without waiting for a clock edge, and a window in progress ends without a code.
The logic clears its sequence, any kept request, code and valid at the same moment, and code then reads 0 until the next valid.
A window that has ended but whose valid has not yet come (sleep rising after E80 and before E83) is lost in the same way, with no valid.
A valid pulse that has already begun ends when sleep rises, so a code is delivered only if sleep stays low until the rising edge after valid rises (E84).
The flags that mark a window's samples, the accumulator, code and valid are all cleared by the same synchronized sleep, so a sleep edge close to a clock edge can never leave a valid with a code mixed from two windows.
rst_n clears the same registers and the phase counters as well.

rst_n and sleep each pass through a synchronizer of two flip-flops, which asserts at once and releases on the second rising edge after rst_n rises or sleep falls.
Every register of the logic therefore leaves reset on one edge, and a sleep pulse even between two rising edges is followed by the whole wake-up sequence.
sleep must stay high, and rst_n low, for at least 1 ns.
This covers the minimum pulse width that the kit's libraries give the reset pin (RESET_B) of the synchronizers' flip-flops, read at the fall time that the routed logic gives each pin (0.12 to 0.13 ns in the slow library, 0.05 to 0.06 ns in the fast one) in the flow bench's run of 2026-12-23 on this logic.
The input buffers change a pulse's width by less than 5 ps.

.. list-table:: Minimum pulse width of the synchronizers' reset pins, from the min_pulse_width table of RESET_B
   :header-rows: 1

   * - Input
     - Flip-flop
     - Cell
     - sky130_fd_sc_hd__ss_100C_1v60 (ns)
     - sky130_fd_sc_hd__ff_n40C_1v95 (ns)
   * - sleep, high
     - awake_sync[0], awake_sync[1]
     - sky130_fd_sc_hd__dfrtp_1
     - 0.54
     - 0.27
   * - rst_n, low
     - reset_sync[0]
     - sky130_fd_sc_hd__dfrtp_1
     - 0.56
     - 0.26
   * - rst_n, low
     - reset_sync[1]
     - sky130_fd_sc_hd__dfrtp_4
     - 0.85
     - 0.26

A shorter pulse can clear some registers and not others.
The wake-up sequence recovers from any such state: every combination of bias_en, bias_fast, ready and its cycle count that normal operation cannot reach restarts the wake-up on the next rising edge with bias_en and bias_fast high and ready low, so ready rises 35 edges later and never while bias_fast is high.
The code of a window cut by such a pulse is not defined.

Wake-up
~~~~~~~

Edges of the wake-up are counted from the first rising edge after sleep falls (W1).
The synchronizer releases the logic on W2, and W3 raises bias_en and bias_fast.
While bias_fast is high, boost legs drive each bias line toward its final voltage (Design review, First reading, R3).
bias_fast falls on W33, and ready rises on W38.
A request made before ready is kept, and its window opens on W39, so the first code comes on W122, about 1.22 us after sleep falls.
The same sequence follows the release of rst_n while sleep is low.
The wake-up row holds that first code to within 2 LSB of the settled code.

Single conversion
~~~~~~~~~~~~~~~~~

A high sample of start after a low one requests one conversion.
The window opens on the first edge at which the macro is ready and the rings have been held for at least 16 cycles.
On that edge (E0) accepted and ring_run rise, and the sample of E0 records the held state of both rings.
ring_run falls on E80, and the code of the 80 cycles from E0 to E80 appears on E83 with a one-cycle valid pulse.
code holds until the next valid, or until sleep or rst_n clears it to 0.
The rest of 16 cycles lets the slower ring settle into its held state before it is released again, so single windows can open at most every 96 cycles (0.96 us).
One request is kept while a window runs, during the rest and before ready, and further requests in that time are not counted again.

Back-to-back conversions
~~~~~~~~~~~~~~~~~~~~~~~~

If start is still high on E80, the next window opens on E80 itself with the rings left running.
accepted pulses again, ring_run stays high, and each window's code follows its own last edge by 3 cycles, so codes come every 80 cycles.
start must fall between the accepted pulse of the last window wanted and that window's last edge.
Because the rings run on, each window starts from the phase left over by the window before, and its code can differ by up to 2 from a single conversion of the same input (Design review, First reading, R4).
The repeat rows below hold single conversions only.

.. list-table:: Sequence timing, in cycles of clk
   :header-rows: 1

   * - Event
     - Edge
   * - bias_en and bias_fast rise
     - W3, W1 being the first edge after sleep falls
   * - bias_fast falls
     - W33
   * - ready rises
     - W38
   * - First window opens at the earliest
     - W39
   * - accepted and ring_run rise
     - E0
   * - ring_run falls (single conversion)
     - E80
   * - code changes, valid high for one cycle
     - E83
   * - Next single window opens at the earliest
     - E96
   * - Next window opens with start high on E80
     - E80

.. figure:: timing.png
   :width: 100%

   One single conversion at 100 mV, a request raised during the rest, and two back-to-back windows at -100 mV.
   The stretches between edges are left out, and each gap is labelled with the cycles it leaves out.
   The waveforms come from an Icarus simulation of biltick_ctrl with the real-number model at its default parameters (the timing testbench benches/logic/biltick_timing_tb.sv), plotted by ``python3 doc/plots.py --out doc timing``.

Figures
-------

signoff judges every row against its limit.
The rows that the specification names have locked limits, and the other rows are the design's own.
A stretch row is printed and gates nothing.
In every transistor testbench the V/I core and both ring channels are their extracted layouts (parasitic capacitance only) and every other block is its transistor schematic with estimated wire loads between the blocks, and such a figure is listed as coming from the extracted core and channels.
signoff's own tables label that mixed netlist "schematic".
The model rows come from the real-number model, fitted at each corner to block simulations of that corner.
n/a marks a corner at which a row is not judged.

The figures of the table below come from the whole sign-off run of commit e08b02f (``bash .ci/run`` in a clean clone with an empty HOME on 2026-12-24, ``signoff run`` on signoff/biltick.toml, signoff/ring_channel.toml and signoff/vi_core.toml; the design is that of commit 9be83c9), with trapezoidal integration at 0.05 ns in every testbench that reads ring phases or ring-edge currents, gear at 8 ns for the idle currents (Integration settings).

.. list-table:: Macro
   :header-rows: 1
   :widths: 34 14 12 8 8 8 16

   * - Figure
     - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Smallest step between adjacent codes of five levels, -FS to +FS, typical corner (codes)
     - function_typical
     - at least 60
     - 104
     - n/a
     - n/a
     - extracted core and channels
   * - Smallest step between adjacent codes of five levels, -FS to +FS (codes)
     - function_corners
     - at least 60
     - 104
     - 92
     - 118
     - extracted core and channels
   * - Code span of five single conversions, -FS to +FS (codes)
     - span
     - at least 256
     - 416
     - 370
     - 476
     - extracted core and channels
   * - Endpoint INL of five single conversions (LSB)
     - inl
     - at most 2
     - 0
     - 0.5
     - 1
     - extracted core and channels
   * - Difference of two single conversions at one level (codes)
     - repeat_diff
     - 0
     - 0
     - 0
     - 0
     - extracted core and channels
   * - Phase difference of two single conversions at one level (LSB)
     - repeat_phase
     - at most 0.05
     - 0.0005
     - 0.0039
     - 0.0045
     - extracted core and channels
   * - Active power of both rails, logic excluded (uW)
     - active_power
     - at most 280
     - 163.8
     - n/a
     - n/a
     - extracted core and channels
   * - Largest departure of the window phase at +/-0.3, +/-1.2 and +/-3.2 mV from the line through -16 and +16 mV (LSB)
     - small_input
     - at most 0.25
     - 0.6495
     - 0.2926
     - 0.3594
     - extracted core and channels
   * - Voltage across the main tail and its cascode at +FS (V)
     - tail_headroom
     - at least 0.75
     - 1.45
     - 1.059
     - 1.894
     - extracted core and channels
   * - V/I third harmonic, 400 mVpp differential at 1 MHz, loaded by the rings (dBc)
     - vi_hd3
     - at most -54
     - -65.31
     - -68.80
     - -61.03
     - extracted core and channels
   * - V/I third harmonic, stretch target (dBc)
     - vi_hd3_stretch
     - at most -66 (stretch)
     - -65.31
     - n/a
     - n/a
     - extracted core and channels
   * - Spectral floor beside the third harmonic, below it (dB)
     - floor_margin
     - at least 10
     - 54.72
     - 32.88
     - 57.62
     - extracted core and channels
   * - V/I input-referred offset, sigma of 50 mismatch samples, untrimmed (mV)
     - vi_offset
     - at most 3
     - 2.407
     - n/a
     - n/a
     - extracted core and channels
   * - Highest ring frequency at full scale (MHz)
     - ring_frequency
     - at most 50
     - 31.26
     - 28.89
     - 33.27
     - extracted core and channels
   * - Voltage across the PMOS that feeds the header replica at +FS (V)
     - vhdr_headroom
     - at least 0.2
     - 0.9981
     - 0.4017
     - 1.744
     - extracted core and channels
   * - Header replica top above the ring tops at full scale (V)
     - header_margin
     - at least 0.08
     - 0.3431
     - 0.4417
     - 0.1632
     - extracted core and channels
   * - Power-down current of both rails and the iref pin, logic excluded (nA)
     - sleep_current
     - at most 300
     - n/a
     - n/a
     - 10.67
     - extracted core and channels
   * - Power-down current, stretch target (nA)
     - sleep_current_stretch
     - at most 100 (stretch)
     - n/a
     - n/a
     - 10.67
     - extracted core and channels
   * - Largest voltage across a 1.8 V device, entering sleep and asleep (V)
     - device_stress_sleep
     - at most 1.98
     - 1.8
     - 1.71
     - 1.89
     - extracted core and channels
   * - Largest ring or replica top, entering sleep and asleep (V)
     - ring_top_sleep
     - at most 1.98
     - 1.26
     - 1.438
     - 0.9858
     - extracted core and channels
   * - Wake-up from the fall of sleep to a code within 2 LSB of settled (us)
     - wake_time
     - at most 1.5
     - 1.22
     - 1.22
     - 1.22
     - extracted core and channels
   * - Rings that start latched or in common mode, of two (rings)
     - ring_start
     - 0
     - 0
     - 0
     - 0
     - extracted core and channels
   * - Tail current error when the first window opens (%)
     - tail_error
     - at most 0.5
     - 0.1838
     - 0.191
     - 0.2881
     - extracted core and channels
   * - Requests of the wake sequence that gave no code (codes)
     - missed_requests
     - 0
     - 0
     - 0
     - 0
     - extracted core and channels
   * - Largest voltage across a 1.8 V device, asleep, waking and converting (V)
     - device_stress_wake
     - at most 1.98
     - 1.8
     - 1.71
     - 1.89
     - extracted core and channels
   * - Largest ring or replica top, asleep, waking and converting (V)
     - ring_top_wake
     - at most 1.98
     - 1.285
     - 1.459
     - 1.102
     - extracted core and channels
   * - Largest code difference between the model and the transistors at five levels (LSB)
     - model_agreement
     - at most 2
     - 1
     - 1
     - 0
     - model and extracted core and channels
   * - Code span of a ramp of 4096 levels, -FS to +FS (codes)
     - model_span
     - at least 256
     - 418
     - 372
     - 476
     - model
   * - Endpoint INL over a ramp of 4096 levels across full scale (LSB)
     - model_inl_full
     - at most 2
     - 0.7132
     - 0.5956
     - 0.696
     - model
   * - SNDR of single conversions of a full-scale sine (dB)
     - model_sndr
     - at least 49.9
     - 51.37
     - 50.60
     - 52.32
     - model
   * - Failures of the self-checking logic testbench around the model (failures)
     - logic_bench
     - 0
     - 0
     - n/a
     - n/a
     - RTL, no corner
   * - Outputs unknown after reset in the Icarus reset test (outputs)
     - logic_reset
     - 0
     - 0
     - n/a
     - n/a
     - RTL, no corner
   * - Worst setup slack of the routed logic, slow and fast libraries, 5 % derate (ns)
     - flow_setup
     - at least 0
     - 0.9688
     - n/a
     - n/a
     - routed logic
   * - Worst hold slack of the routed logic, slow and fast libraries, 5 % derate (ns)
     - flow_hold
     - at least 0
     - 0.1224
     - n/a
     - n/a
     - routed logic
   * - Worst recovery slack of the synchronised resets, slow and fast libraries, 5% derate (ns)
     - flow_recovery
     - at least 0
     - 7.067
     - n/a
     - n/a
     - routed logic
   * - Worst removal slack of the synchronised resets, slow and fast libraries, 5% derate (ns)
     - flow_removal
     - at least 0
     - 0.1224
     - n/a
     - n/a
     - routed logic
   * - Detailed-routing violations of the logic (violations)
     - flow_route
     - 0
     - 0
     - n/a
     - n/a
     - routed logic

The logic and flow rows have no process corner and are listed under tt.
The logic testbench and the reset test simulate the RTL, and one flow run times the kit's slow and fast Liberty libraries itself.
The flow's hold figure takes in the removal checks of the synchronised resets, so its worst path is a removal path (0.12 ns), and the hold slack of the data pins alone is 0.19 ns (printed as data_hold_slack_ns).

The third harmonic at tt, -65.31 dBc, moved by at most 0.04 dB over halvings of the step and reltol, records of three to five periods and starts of the record moved by up to 300 ns, so the stretch target of -66 dBc is missed by 0.69 dB (Integration settings, Currents integrated over ring edges).

Near zero the gain differs from the gain over a wider range, because the tap buffers' outputs fall later than they rise and the steps that a conversion counts come alternately long and short (failure note on uneven tap steps at small inputs). With the drawn channels the fall lags the rise by more than a step at tt, and the row small_input is missed at every corner and stays open.
The small-input testbench of the same whole run makes single conversions at +/-0.3, +/-1.2, +/-3.2 and +/-16 mV, and the table gives the gain through each pair of opposite levels against the gain through +/-16 mV.
The full-scale gain is the span of the five levels over 400 mV.

.. list-table:: Gain near zero, whole run of commit 9be83c9
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Full-scale gain, span over 400 mV (LSB/mV)
     - 1.040
     - 0.925
     - 1.190
   * - Gain through +/-16 mV (LSB/mV)
     - 1.053
     - 0.914
     - 1.199
   * - Gain through +/-0.3 mV against the gain through +/-16 mV
     - 3.055
     - 0.930
     - 0.568
   * - Gain through +/-1.2 mV against it
     - 1.231
     - 0.927
     - 0.901
   * - Gain through +/-3.2 mV against it
     - 0.825
     - 0.900
     - 0.929

The drawn core is judged by its own sign-off run, ``signoff run signoff/vi_core.toml``, described in Drawn V/I core.

.. list-table:: Drawn V/I core
   :header-rows: 1
   :widths: 34 14 12 8 8 8 16

   * - Figure
     - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Settling of the ring-top current difference to 0.1 % after a -FS to +FS step, header and fixed ring loads (ns)
     - settling
     - at most 160
     - 42.4
     - 41.4
     - 45.9
     - extracted core and channels
   * - DRC errors, the kit's KLayout deck and Magic's rules
     - check drc
     - 0
     - 0
     - n/a
     - n/a
     - layout
   * - LVS against the schematic
     - check lvs
     - match
     - match
     - n/a
     - n/a
     - layout


The drawn ring channel is judged by its own sign-off run, ``signoff run signoff/ring_channel.toml``, described in Drawn ring channel.

.. list-table:: Drawn ring channel
   :header-rows: 1
   :widths: 34 14 12 8 8 8 16

   * - Figure
     - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Ring frequency at the ring current of zero input, fed through a header (MHz)
     - ring_frequency_mid
     - 22 to 29
     - 25.51
     - 23.87
     - 26.66
     - extracted channel
   * - DRC errors, the kit's KLayout deck and Magic's rules
     - check drc
     - 0
     - 0
     - n/a
     - n/a
     - layout
   * - LVS against the schematic
     - check lvs
     - match
     - match
     - n/a
     - n/a
     - layout

Energy per conversion
---------------------

The energy is the supply power of avdd, vdd and the iref pin, logic excluded, integrated over time.
The window alone is the mid-scale window of the conversion testbench, from the rings' release to their hold (0.8 us).
A conversion from sleep is read in the wake testbench at +FS, from the release of sleep to the hold that ends the first window, and takes in the wake-up with its boost (about 1.19 us).
Both come from the whole run of commit 9be83c9.

.. list-table:: Energy per conversion
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Window alone, mid-scale (pJ)
     - 131
     - 113
     - 157
     - extracted core and channels
   * - One conversion from sleep, wake-up included, +FS (pJ)
     - 220
     - 180
     - 271
     - extracted core and channels

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so both figures below are estimates from .noise at fixed operating points (Noise estimates).
The converter's noise is its output noise through the window's averaging response, referred to the input.
The ring jitter is the noise of one held stage at its switching point over the running ring's slew, added as a random walk over the edges of a window, for both rings.
They come from ``make noise`` on 2026-12-23 with the extracted core and channel, and are converted to LSB with the full-scale gain of the whole run of commit 9be83c9 (span over 400 mV).

.. list-table:: Noise estimates from .noise
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Converter noise, referred to the input (uV rms)
     - 49.8
     - 52.0
     - 49.2
   * - Full-scale gain (LSB/mV)
     - 1.040
     - 0.925
     - 1.190
   * - Converter noise (LSB rms)
     - 0.052
     - 0.048
     - 0.059
   * - Ring jitter of both rings over a window (LSB rms)
     - 0.012
     - 0.009
     - 0.017

Both lie far below the quantization error of a single conversion (0.29 LSB rms).

Whole-chain offset
------------------

Over ten fixed-seed mismatch samples at tt, a single conversion at zero input read a window phase with a sigma of 2.17 LSB, or 2.75 mV at the full-scale gain of that design (0.79 codes/mV), and its codes a sigma of 2.02 LSB (``make mismatch_offset``, Mismatch records, Offset at zero input).
The record was made on 2026-12-23 on commit c8cee52, with the extracted core and the ring channels as schematics with estimated wire loads, before the channels were drawn and their stage changed, so it is stale for the present design.
It takes in the V/I converter, the bias, the headers, the rings, the tap buffers and the logic, and it agrees with the converter's offset (2.38 mV in the whole run of commit 464b82c, row vi_offset) and the ring pair's difference added in quadrature.
The ring pair record on the drawn channels reads a difference sigma of 7.77 codes at tt (Mismatch records, Ring pair), against 1.78 codes with the former stage, so the present design's whole-chain offset is larger than this record's, about 7.9 mV if the two add in quadrature as they did before (2.41 mV and 7.5 mV); it has not been measured.

Cancellation of the third harmonic
----------------------------------

The small pair of the converter lowers its third harmonic at 400 mVpp and 1 MHz by 9.26, 10.12 and 7.52 dB at tt, ss_cold and ff_hot (``make cancellation``, Third-order cancellation of the V/I converter).
Without it the main pair alone reads -56.81, -58.88 and -53.97 dBc, against -66.08, -69.00 and -61.49 dBc with it, both on the schematic core so that the comparison variant can be patched.
The record was made on 2026-12-23 on commit c8cee52, with the ring channels as schematics, before they were drawn and their stage changed.


Plots
-----

The plots other than the layout are made by ``python3 doc/plots.py --run build/signoff/biltick --out doc`` from the folder of the whole run, or one at a time by naming them (``python3 doc/plots.py --help`` lists them).
Those in this datasheet were drawn by doc/plots.py from the run folders of the whole run of commit 464b82c that the tables give.
The PNG files are generated, and each caption names the record it was made from.
The script needs matplotlib, and the timing plot needs Icarus Verilog.

.. figure:: transfer.png
   :width: 100%

   Transfer curve of the model over a ramp of 4096 levels across full scale at each corner, with the transistor codes at the five levels -FS, -FS/2, 0, +FS/2 and +FS (records model_ramp.txt and model_levels.txt of the conversion testbench).

.. figure:: dnl_inl.png
   :width: 100%

   DNL and endpoint INL of the model at tt, by code density over the same ramp (record model_ramp.txt).
   The end codes hold the rest of the input range and are left out.

.. figure:: sine_spectrum.png
   :width: 100%

   Spectrum of 1024 single conversions of a coherent full-scale sine by the model at tt, without a window, relative to the tone (record model_sine.txt).

.. figure:: hd3_corners.png
   :width: 100%

   Third harmonic of the V/I converter at each corner on the extracted core, 400 mVpp differential at 1 MHz, with the limit of -54 dBc and the stretch target of -66 dBc at tt (row vi_hd3 of the whole run's values.csv).

.. figure:: wake_up.png
   :width: 100%

   Wake-up at tt and +FS from the transistors, with one request before ready and one during the first window.
   The tail copy is the current of the sink-bias leg of the bias block, four tail units on vtail under a cascode on vcas, which follows both lines as the tails do.
   The plot was made from the wake run at tt of the whole run (record wake.txt).

.. figure:: vi_core_layout.png
   :width: 100%

   The drawn V/I core, 132.5 um by 78.7 um, plotted by ``make layout_png`` (Drawn V/I core).

.. figure:: ring_channel_layout.png
   :width: 100%

   The drawn ring channel, 73.1 um by 40.6 um, plotted by ``make layout_png`` (Drawn ring channel).
