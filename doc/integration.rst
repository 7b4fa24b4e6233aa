Integration settings
====================

Each testbench integrates with the cheapest setting whose halving, of the maximum step and separately of reltol, moves no figure by more than a tolerance: 0.025 LSB for a ring phase, 0.5 dB for a third harmonic or a floor margin, and 1 % for a current, a voltage or a time.
The sign-off configuration sets trapezoidal integration for every testbench, and the power-down testbench asks for gear in its own deck, because trapezoidal integration rings on the idle supply currents.
Each deck gives its reason beside its tran line.

.. list-table:: Settings of the sign-off testbenches
   :header-rows: 1

   * - Kind of figure
     - Testbenches
     - Method, maximum step, reltol
   * - Ring phases
     - conversion, small_input, wake, the ring release of conversion and model_fullcode
     - trapezoidal, 0.05 ns, 1e-3
   * - Currents integrated over ring edges
     - vi_linearity, three periods of the tone and the measure's 200 ns ramps
     - trapezoidal, 0.05 ns, 1e-3
   * - Ring periods and bias voltages, no logic
     - ring_frequency
     - trapezoidal, 2 ns, 1e-3
   * - Idle and sleep currents
     - power_down
     - gear, 8 ns, 1e-3
   * - DC transfers
     - vi_offset, the DC transfer of the model testbenches
     - no time step
   * - Settling of the drawn core with fixed ring loads
     - vi_core_settling (signoff/vi_core.toml)
     - trapezoidal, 0.1 ns, 1e-3
   * - Ring period of the drawn channel alone
     - ring_channel_frequency (signoff/ring_channel.toml)
     - gear, 0.2 ns, 1e-3

The records outside CI keep the settings that they were made with: the ring pair record at gear and 0.05 ns, and the ring gain record at gear and 0.2 ns.
At 0.05 ns nearly every time point lies at the maximum step, whether the rings run or are held, so a testbench costs by the time that it simulates and not by the edges that it resolves.
The trapezoidal setting took about as much CPU time as gear at the same step, and what it gains is convergence.

The logic's bridges and events cost little beside that. A copy of the conversion testbench at tt, cut after its first window (1.85 us, gear at 0.05 ns, single runs of 2026-12-23), took 297 s of analysis time for 42139 time points with the logic through d_cosim, and 267 s for 37064 points with the logic replaced by sources that drive the same kit buffers at the same times. The first microsecond alone, with the rings held, took 144 s for 21309 points. The logic therefore adds about a tenth, most of it points rejected at its events (1747 against 6), and the testbenches that read codes keep it.

Before this study the sign-off simulated every ngspice testbench with gear integration, which signoff writes into the header of each deck as ``.option seed=1 method=gear``, and every testbench that reads ring phases at a maximum step of 0.05 ns. The rings cost by the edges they resolve, so the ring testbenches set most of the sign-off's CPU time. This record weighs the integration method (gear, trap), the maximum step and reltol (ngspice default 1e-3) for two kinds of figure: the phases of the rings, and the currents, voltages and times of the idle, sleep and wake testbenches.

A setting is kept when halving its maximum step, and separately halving its reltol, moves no figure by more than a tolerance. The tolerance is 0.025 LSB for a ring phase and 1 % for a current or a time. Among the settings that pass, the cheapest is kept.

Every figure below is from a single run of 2026-12-23 of the circuit of commit 11ff9e6 with the extracted core, made by ``signoff sim`` on a study copy of the testbench with its own setting. Each run was one ngspice 45 process of one thread, with up to four such runs side by side on a machine that other simulations shared. The CPU time is the user and system time of the whole ``signoff sim`` command, which includes the netlisting and the post script. The accepted and rejected time points are those that ``rusage all`` prints at the end of the control block. Short runs scatter by some seconds with the machine's load.

signoff writes its header at the top of the run deck, so a line ``.options method=trap reltol=1e-3`` anywhere in the deck itself comes later and overrides it. An ``option method=trap`` command in the control block, ahead of the ``tran`` line, does the same. The power-down testbench at ff_hot shows both.

.. list-table:: Power-down testbench at ff_hot, 1 ns, the method given three ways
   :header-rows: 1

   * - Method given by
     - Integration method printed by ``option``
     - Accepted / rejected time points
     - Sleep current (nA)
   * - Header alone (gear)
     - GEAR
     - 3758 / 538
     - 9.137
   * - ``.options method=trap`` in the deck
     - TRAPEZOIDAL
     - 3403 / 251
     - 9.255
   * - ``option method=trap`` in the control block
     - TRAPEZOIDAL
     - 3403 / 251
     - 9.255

The ``option`` command without arguments prints the options of the circuit, and it must follow the analysis. Before the first analysis it prints the default method (TRAPEZOIDAL) even under a gear header, as a test deck of one LC tank showed under ngspice 45 on the same day. In every deck that contains XSPICE devices (the logic's d_cosim model and its bridges), ngspice lowers trtol from 7 to 1 and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). The conversion, small-input and wake testbenches therefore integrate with trtol = 1, while power_down, ring_frequency and the ring release of the model testbench keep trtol = 7.

Ring phases
-----------

The small-input testbench is the most sensitive to the setting, because its rings run within a few phase steps of each other. It was run at tt (levels +0.3, -16, -0.3, +1.2, -3.2 and +16 mV). The window phases are read from the tap crossings.

.. list-table:: Small-input testbench at tt, window phases against the setting
   :header-rows: 1

   * - Method, step (ns), reltol
     - Window phases (LSB)
     - Largest departure (LSB)
     - Largest move, step halved (LSB)
     - Largest move, reltol halved (LSB)
     - CPU time (s)
     - Accepted / rejected points
   * - gear, 0.05, 1e-3
     - 0.3411 -12.9641 -0.3198 1.2066 -2.4312 12.9790
     - 0.2263
     - not run
     - not run
     - 950
     - 139090 / 9128
   * - trap, 0.1, 2e-3
     - 0.3536 -12.9578 -0.3303 1.2066 -2.4317 12.9735
     - 0.2263
     - 0.0142
     - 0.0208
     - 521
     - 73862 / 4748
   * - trap, 0.1, 1e-3
     - 0.3328 -12.9506 -0.3120 1.2066 -2.4319 12.9683
     - 0.2259
     - 0.0290
     - 0.0154
     - 592
     - 80129 / 12645
   * - trap, 0.1, 5e-4
     - 0.3176 -12.9518 -0.2966 1.2084 -2.4308 12.9645
     - 0.2302
     - 0.0416
     - not run
     - 761
     - 92069 / 21202
   * - trap, 0.05, 2e-3
     - 0.3626 -12.9720 -0.3407 1.2067 -2.4322 12.9868
     - 0.2258
     - not run
     - 0.0013
     - 830
     - 133299 / 43
   * - trap, 0.05, 1e-3
     - 0.3618 -12.9711 -0.3394 1.2064 -2.4324 12.9860
     - 0.2256
     - 0.0066
     - 0.0028
     - 780
     - 134381 / 2631
   * - trap, 0.05, 5e-4
     - 0.3592 -12.9691 -0.3374 1.2065 -2.4322 12.9832
     - 0.2263
     - not run
     - not run
     - 952
     - 137586 / 6346
   * - trap, 0.025, 1e-3
     - 0.3632 -12.9777 -0.3411 1.2061 -2.4323 12.9919
     - 0.2252
     - not run
     - not run
     - 1426
     - 258621 / 52

At 0.1 ns the phases at +/-0.3 mV move by 0.015 to 0.04 LSB between neighbouring settings, and not in one direction. Trap at 0.1 ns and reltol 2e-3 passes both of its halvings here by chance, and it fails at the ring release below. Trap at 0.05 ns lies within 0.007 LSB of trap at 0.025 ns and gear at 0.05 ns within 0.022 LSB, so the setting before this study is converged at tt too, but with less margin. Every run read the codes 0 -13 0 2 -2 13.

At ss_cold, where the row small_input stands open, the setting kept below was checked against its step halving and against gear at 0.05 ns.

.. list-table:: Small-input testbench at ss_cold
   :header-rows: 1

   * - Method, step (ns), reltol
     - Window phases (LSB)
     - Largest departure (LSB)
     - CPU time (s)
     - Accepted / rejected points
   * - gear, 0.05, 1e-3
     - 0.4946 -11.6884 -0.4715 1.2944 -2.2494 11.7138
     - 0.4041
     - 637
     - 135890 / 4976
   * - trap, 0.05, 1e-3
     - 0.5011 -11.6981 -0.4770 1.2930 -2.2494 11.7237
     - 0.4019
     - 655
     - 133343 / 72
   * - trap, 0.025, 1e-3
     - 0.5000 -11.7015 -0.4770 1.2932 -2.2492 11.7272
     - 0.4018
     - 1099
     - 258609 / 35

Halving the step of trap at 0.05 ns moved no phase by more than 0.0035 LSB, and gear at 0.05 ns lies within 0.013 LSB of trap at 0.025 ns. The departure of 0.40 LSB at ss_cold is the same under both methods and does not move with the step, so it is not the solver's. Every run read the codes 0 -12 0 2 -2 12.

The conversion testbench was run at ff_hot, where the full-scale phases are largest and the rings fastest.

.. list-table:: Conversion testbench at ff_hot, window phases at -FS, -FS/2, 0, +FS/2, +FS and -FS
   :header-rows: 1

   * - Method, step (ns), reltol
     - Window phases (LSB)
     - Active power (uW)
     - Largest move, step halved (LSB)
     - Largest move, reltol halved (LSB)
     - CPU time (s)
     - Accepted / rejected points
   * - trap, 0.1, 1e-3
     - -175.4176 -87.5379 0.0105 87.5652 175.4307 -175.4131
     - 148.71
     - 0.0167
     - not run
     - 678
     - 88624 / 14241
   * - trap, 0.05, 1e-3
     - -175.4304 -87.5442 0.0142 87.5731 175.4474 -175.4272
     - 148.63
     - 0.0046
     - 0.0020
     - 950
     - 147371 / 3288
   * - trap, 0.05, 5e-4
     - -175.4292 -87.5438 0.0137 87.5724 175.4456 -175.4252
     - 148.63
     - not run
     - not run
     - 988
     - 151523 / 8309
   * - trap, 0.025, 1e-3
     - -175.4264 -87.5423 0.0135 87.5709 175.4433 -175.4226
     - 148.58
     - not run
     - not run
     - 1659
     - 283344 / 63
   * - gear, 0.05, 1e-3
     - -175.4636 -87.5737 0.0116 87.6011 175.4794 -175.4592
     - 148.48
     - not run
     - not run
     - 869
     - 153438 / 11545

Every run read the codes -176 -87 0 87 176 -176 and a tail headroom of 1.8933 V. Gear at 0.05 ns lies 0.037 LSB from trap at 0.025 ns, and trap at 0.05 ns 0.005 LSB. The study copies at trap 0.1, 0.05 and 0.025 ns also wrote the supply currents after ``linearize``, whose plot does not hold them, so ngspice printed an error after the transient and signoff voided those three runs. Their phases were read from their complete tap records by the testbench's post script, run by hand in each run folder.

The ring release of the model testbench (model/ring_release.sp, both rings released at the six fit levels) has no logic, so it integrates with trtol = 7. Its frequency and start delay were fitted at ff_hot as the model testbench fits them. A frequency error, times the window of 0.8 us and 22 steps a period, gives the phase error of that ring over a window, and a delay error, times the frequency and 22 steps, gives its phase error at the start.

.. list-table:: Ring release at ff_hot, largest moves over the twelve ring frequencies and delays
   :header-rows: 1

   * - Method, step (ns), reltol
     - Frequency, step halved (kHz / LSB)
     - Delay, step halved (ps / LSB)
     - Frequency, reltol halved (kHz / LSB)
     - Delay, reltol halved (ps / LSB)
     - CPU time (s)
     - Accepted / rejected points
   * - trap, 0.1, 2e-3
     - 3.331 / 0.0586
     - 7.5 / 0.0030
     - 0.625 / 0.0110
     - 4.4 / 0.0023
     - 133
     - 15390 / 0
   * - trap, 0.1, 1e-3
     - 3.335 / 0.0587
     - 8.9 / 0.0036
     - not run
     - not run
     - 146
     - 15398 / 6
   * - trap, 0.05, 2e-3
     - not run
     - not run
     - 0.044 / 0.0008
     - 0.4 / 0.0002
     - 243
     - 30684 / 0
   * - trap, 0.05, 1e-3
     - 0.868 / 0.0153
     - 25.5 / 0.0083
     - 0.041 / 0.0007
     - 28.6 / 0.0093
     - 270
     - 30684 / 0
   * - trap, 0.05, 5e-4
     - not run
     - not run
     - not run
     - not run
     - 254
     - 30690 / 6
   * - trap, 0.025, 1e-3
     - not run
     - not run
     - not run
     - not run
     - 492
     - 61284 / 0
   * - gear, 0.05, 1e-3
     - 4.513 / 0.0794
     - 2.8 / 0.0010
     - not run
     - not run
     - 248
     - 30702 / 6
   * - gear, 0.025, 1e-3
     - not run
     - not run
     - not run
     - not run
     - 459
     - 61284 / 0

At 0.1 ns every ring runs 3 to 4 kHz fast of its frequency at 0.05 ns, which is 0.06 LSB a ring over a window, so 0.1 ns fails at the ring release whatever its reltol. Gear at 0.05 ns runs 90 to 210 ppm fast of trap at 0.025 ns (1.3 to 5.5 kHz, up to 0.097 LSB a ring over a window), more at the faster ring, and halving its step moved a frequency by 4.5 kHz (0.079 LSB). Gear at 0.025 ns lies within 38 ppm (1.0 kHz) of trap at 0.025 ns, and trap at 0.05 ns within 0.16 kHz of gear at 0.025 ns, so both methods close on one frequency. The ring release at gear and 0.05 ns, the setting before this study, is therefore not converged to 0.025 LSB a ring. The code takes the difference of the two rings, in which the error against trap at 0.025 ns is still up to 4.2 kHz (0.074 LSB) at the outer fit levels.

.. list-table:: Ring release at ff_hot, trap at 0.05 ns, frequency and start delay of each ring at the fit levels, and their moves with the step or reltol halved
   :header-rows: 1

   * - Level (V)
     - Ring
     - Frequency (MHz)
     - Start delay (ns)
     - Step halved (kHz, ps)
     - Reltol halved (kHz, ps)
   * - -0.225
     - A
     - 14.8148
     - 6.501
     - -0.218, -25.5
     - +0.041, -28.4
   * - -0.225
     - B
     - 26.0471
     - 4.117
     - -0.840, -10.4
     - +0.030, -14.1
   * - -0.15
     - A
     - 16.8625
     - 5.820
     - -0.318, -21.3
     - +0.032, -24.5
   * - -0.15
     - B
     - 24.3366
     - 4.314
     - -0.736, -11.9
     - +0.012, -15.7
   * - -0.05
     - A
     - 19.4613
     - 5.059
     - -0.416, -17.4
     - -0.015, -20.9
   * - -0.05
     - B
     - 21.9528
     - 4.616
     - -0.615, -14.6
     - -0.035, -18.0
   * - 0.05
     - A
     - 21.9529
     - 4.582
     - -0.564, -14.3
     - +0.008, -17.9
   * - 0.05
     - B
     - 19.4615
     - 5.090
     - -0.407, -17.3
     - +0.007, -20.9
   * - 0.15
     - A
     - 24.3371
     - 4.278
     - -0.782, -12.1
     - -0.027, -15.8
   * - 0.15
     - B
     - 16.8631
     - 5.845
     - -0.350, -21.6
     - -0.031, -25.0
   * - 0.225
     - A
     - 26.0478
     - 4.078
     - -0.868, -10.5
     - +0.004, -14.2
   * - 0.225
     - B
     - 14.8158
     - 6.520
     - -0.224, -25.5
     - +0.014, -28.6

At tt the ring release with trap at 0.05 ns moved no frequency by more than 0.23 kHz (0.0040 LSB) and no start delay by more than 10.7 ps (0.0037 LSB) when its step was halved, in 223 CPU-s (30684 / 6 points) against 395 CPU-s (61284 / 0) at 0.025 ns.

The wake testbench reads ring phases as well, and its runs are listed with its other figures in the next section. Trap at 0.05 ns moved its three window phases by at most 0.0044 LSB with the step halved.

Trap showed no ringing or other artefact on the phases or the node voltages of the ring testbenches. The taps overshoot vdd by at most 27 to 28 mV at tt under both methods (26.7 mV with gear at 0.05 ns) and by 31 to 32 mV at ff_hot (30.8 mV with gear). The supply currents differ. In the mid-scale window of the conversion testbench at ff_hot, the summed avdd and vdd current reverses its slope at 36 % of the time points under trap (0.05 ns, reltol 5e-4) and at 8 % under gear (0.05 ns), so trap adds point-to-point ringing to the currents of the ring edges. The active power, a mean over 0.7 us, agrees within 0.1 % (148.63 against 148.48 uW). While the rings are held, the current moves by less than 0.05 uA from point to point under both methods.

The setting kept for ring phases is trap at a maximum step of 0.05 ns with the default reltol (1e-3). Halving its step moved no phase by more than 0.0066 LSB at the small-input testbench at tt, 0.0046 LSB at the conversion testbench at ff_hot, and 0.015 LSB a ring at the ring release at ff_hot, and halving its reltol by no more than 0.0028, 0.0020 and 0.0093 LSB. At this step trap takes about as many time points as gear, so it costs about the same: 780 against 950 CPU-s at the small-input testbench, 950 against 869 at the conversion testbench, 489 against 497 at the wake testbench and 270 against 248 at the ring release. What it gains is convergence, because gear at 0.05 ns lies 0.022 LSB (small inputs, tt), 0.037 LSB (conversion, ff_hot), 0.036 LSB (wake, ff_hot) and 0.097 LSB a ring (ring release, ff_hot) from trap at 0.025 ns. Trap at 0.1 ns, about a quarter cheaper, failed at the small-input testbench (0.029 LSB) and at the ring release (0.059 LSB), whatever its reltol.

Idle and wake figures
---------------------

The power-down testbench runs the macro awake with the rings held, then running, then asleep from 600 ns, and takes the sleep current as the mean of both rails and the reference pin from 2.5 to 3 us.

.. list-table:: Power-down testbench at ff_hot
   :header-rows: 1

   * - Method, step (ns), reltol
     - Sleep current (nA)
     - Largest ring or replica top (V)
     - Move, step halved (%)
     - Move, reltol halved (%)
     - CPU time (s)
     - Accepted / rejected points
   * - gear, 32, 1e-3
     - 9.065
     - 0.96506
     - 0.34
     - 0.46
     - 22
     - 1072 / 545
   * - gear, 16, 1e-3
     - 9.097
     - 0.96483
     - 0.27
     - 0.06
     - 22
     - 1160 / 540
   * - gear, 8, 1e-3
     - 9.121
     - 0.96507
     - 0.06
     - 0.09
     - 25
     - 1325 / 533
   * - gear, 4, 1e-3
     - 9.127
     - 0.96502
     - 0.07
     - 0.14
     - 36
     - 1669 / 540
   * - gear, 2, 1e-3
     - 9.133
     - 0.96499
     - 0.04
     - 0.14
     - 27
     - 2375 / 554
   * - gear, 1, 1e-3
     - 9.137
     - 0.96506
     - 0.11
     - 0.17
     - 39
     - 3758 / 538
   * - gear, 0.5, 1e-3
     - 9.147
     - 0.96525
     - not run
     - not run
     - 46
     - 6523 / 474
   * - trap, 1, 1e-3
     - 9.255
     - 0.96486
     - 0.004
     - not run
     - 29
     - 3403 / 251
   * - trap, 0.5, 1e-3
     - 9.255
     - 0.96485
     - 0.35
     - not run
     - 43
     - 6216 / 233
   * - trap, 0.25, 1e-3
     - 9.287
     - 0.96428
     - not run
     - not run
     - 78
     - 12086 / 99

The largest voltage on a 1.8 V device was 1.89 V (vdd) and the iref pin current 0.163 nA in every run. Each move is the larger of those of the sleep current and the ring top. At ff_hot every halving of the gear step moves the sleep current by less than 0.4 %, but the moves add up in one direction, to 0.8 % from 1 to 32 ns. Steps above 32 ns were not tried.

.. list-table:: Power-down testbench at tt and ss_cold, gear
   :header-rows: 1

   * - Corner
     - Step (ns)
     - Sleep current (nA)
     - Move, step halved (%)
     - Move, reltol halved (%)
     - CPU time (s)
     - Accepted / rejected points
   * - tt
     - 32
     - 4.895
     - 1.33
     - 1.83
     - 20
     - 1084 / 564
   * - tt
     - 16
     - 4.962
     - 0.38
     - 1.09
     - 20
     - 1158 / 540
   * - tt
     - 8
     - 4.980
     - 0.15
     - 0.97
     - 20
     - 1328 / 558
   * - tt
     - 4
     - 4.988
     - 0.00
     - 1.19
     - 22
     - 1670 / 550
   * - tt
     - 2
     - 4.988
     - 0.26
     - 1.20
     - 24
     - 2369 / 548
   * - tt
     - 1
     - 5.001
     - 0.30
     - 0.73
     - 30
     - 3763 / 560
   * - tt
     - 0.5
     - 4.986
     - not run
     - not run
     - 39
     - 6546 / 507
   * - ss_cold
     - 32
     - 5.071
     - 0.89
     - 0.04
     - 20
     - 940 / 475
   * - ss_cold
     - 16
     - 5.116
     - 0.13
     - 0.08
     - 19
     - 1019 / 468
   * - ss_cold
     - 8
     - 5.123
     - 0.23
     - 0.13
     - 19
     - 1188 / 469
   * - ss_cold
     - 4
     - 5.134
     - 0.08
     - 0.05
     - 20
     - 1530 / 454
   * - ss_cold
     - 2
     - 5.138
     - 0.01
     - 0.06
     - 22
     - 2223 / 448
   * - ss_cold
     - 1
     - 5.139
     - 0.03
     - 0.08
     - 27
     - 3622 / 471
   * - ss_cold
     - 0.5
     - 5.137
     - not run
     - not run
     - 42
     - 6428 / 402

At tt, halving reltol moved the sleep current by 0.7 to 1.2 % at every step from 1 to 32 ns, so the figure is converged in reltol only to about the tolerance. Gear at 8 ns (0.97 %) and at 1 ns (0.73 %) pass there, and gear at 2, 4, 16 and 32 ns do not. The ring tops moved by less than 0.05 % in every run at both corners (1.2324 V at tt, 1.4020 V at ss_cold).

Trap rings on the idle currents. The summed supply current reverses its slope at every time point under trap and at none under gear, while the rings are held and while the macro sleeps, and the ringing is larger at 0.5 and 0.25 ns than at 1 ns.

.. list-table:: Power-down testbench at ff_hot, point-to-point ringing of the summed supply current
   :header-rows: 1

   * - Method, step (ns)
     - Held, 300 to 400 ns, largest step between points (uA)
     - Asleep, 2.5 to 3 us, peak to peak (uA)
     - Share of points that reverse the slope, asleep
   * - gear, 1
     - 0.036
     - 0.0016
     - 0
   * - gear, 0.5
     - 0.018
     - 0.0016
     - 0
   * - trap, 1
     - 2.6
     - 10.8
     - 1.00
   * - trap, 0.5
     - 7.7
     - 36.9
     - 1.00
   * - trap, 0.25
     - 11.4
     - 29.5
     - 1.00

Averaged over 0.5 us, the ringing leaves the sleep current of trap 1.3 % above that of gear, and it moves by 0.35 % when the step is halved from 0.5 to 0.25 ns, because its size follows the step. The idle currents are therefore not taken with trap.

The ring-frequency testbench times five periods of each ring at +FS and at -FS with the rings running from 400 ns, and reads the header feed headroom and the header margin at full scale.

.. list-table:: Ring-frequency testbench at ff_hot
   :header-rows: 1

   * - Method, step (ns), reltol
     - Highest ring frequency (MHz)
     - Header feed headroom (V)
     - Header margin (mV)
     - Largest move, step halved (%)
     - Largest move, reltol halved (%)
     - CPU time (s)
     - Accepted / rejected points
   * - gear, 4, 1e-3
     - 25.408
     - 1.7681
     - 128.95
     - 0.041
     - not run
     - 171
     - 9605 / 5299
   * - gear, 2, 1e-3
     - 25.407
     - 1.7682
     - 128.93
     - 0.042
     - 0.153
     - 175
     - 9703 / 5302
   * - gear, 2, 5e-4
     - 25.437
     - 1.7681
     - 129.09
     - 0.016
     - not run
     - 209
     - 13627 / 7162
   * - gear, 1, 1e-3
     - 25.409
     - 1.7682
     - 128.94
     - 0.054
     - 0.125
     - 189
     - 9945 / 5380
   * - gear, 1, 5e-4
     - 25.437
     - 1.7681
     - 129.10
     - not run
     - not run
     - 239
     - 13901 / 7287
   * - gear, 1, 1e-4
     - 25.502
     - 1.7681
     - 129.35
     - not run
     - not run
     - 376
     - 27092 / 13767
   * - gear, 0.5, 1e-3
     - 25.405
     - 1.7682
     - 128.94
     - not run
     - not run
     - 179
     - 10302 / 5308
   * - gear, 0.1, 1e-3
     - 25.528
     - 1.7679
     - 129.52
     - not run
     - not run
     - 172
     - 19466 / 893
   * - trap, 4, 1e-3
     - 25.561
     - 1.7677
     - 129.42
     - 0.103
     - 0.433
     - 106
     - 5229 / 2380
   * - trap, 4, 5e-4
     - 25.450
     - 1.7679
     - 129.55
     - 0.029
     - not run
     - 138
     - 7994 / 4565
   * - trap, 2, 1e-3
     - 25.587
     - 1.7677
     - 129.41
     - 0.079
     - 0.560
     - 87
     - 5330 / 2417
   * - trap, 2, 5e-4
     - 25.456
     - 1.7679
     - 129.56
     - 0.041
     - not run
     - 141
     - 8105 / 4599
   * - trap, 1, 1e-3
     - 25.567
     - 1.7678
     - 129.41
     - 0.094
     - 0.462
     - 103
     - 5543 / 2391
   * - trap, 1, 5e-4
     - 25.449
     - 1.7679
     - 129.54
     - not run
     - not run
     - 140
     - 8278 / 4477
   * - trap, 1, 1e-4
     - 25.476
     - 1.7680
     - 129.57
     - not run
     - not run
     - 263
     - 18369 / 9279
   * - trap, 0.5, 1e-3
     - 25.543
     - 1.7680
     - 129.42
     - not run
     - not run
     - 103
     - 5973 / 2329
   * - trap, 0.1, 1e-3
     - 25.509
     - 1.7681
     - 129.68
     - not run
     - not run
     - 169
     - 19033 / 3

Each move is the largest over the four five-period times, the highest frequency and the two headroom figures. This testbench has no logic, so trtol stays at 7, and the truncation error rather than the maximum step sets most of its steps. Halving the step moves its figures by at most 0.10 %, while halving reltol moves them by up to 0.56 %, and every setting reads a highest frequency between 25.40 and 25.59 MHz. Gear at 1 ns, the setting before this study, reads 0.47 % below gear at 0.1 ns, which costs no more because it rejects fewer points (893 against 5380). Every figure stays far inside its limit (below 50 MHz, at least 0.2 V and at least 80 mV).

The wake testbench wakes the macro at +FS with a request pending and reads the wake-up time (quantized to the codes' times), the ring start faults, the tail current error when the first window opens and the largest ring top. Its three window phases are read here from a tap record with the clock, which the study copies wrote beside the testbench's own record.

.. list-table:: Wake testbench at ff_hot
   :header-rows: 1

   * - Method, step (ns), reltol
     - Codes
     - Window phases (LSB)
     - Wake-up time (us)
     - Tail current error (%)
     - Largest ring top (V)
     - Largest phase move, step halved / reltol halved (LSB)
     - CPU time (s)
     - Accepted / rejected points
   * - trap, 0.1, 1e-3
     - 175 176 176
     - 175.4100 175.4249 175.4264
     - 1.2201
     - 0.3075
     - 1.07682
     - 0.0155 / not run
     - 371
     - 45122 / 7557
   * - trap, 0.05, 1e-3
     - 175 176 176
     - 175.4255 175.4404 175.4408
     - 1.2201
     - 0.3095
     - 1.07694
     - 0.0044 / 0.0019
     - 489
     - 74445 / 1786
   * - trap, 0.05, 5e-4
     - 175 176 176
     - 175.4236 175.4389 175.4389
     - 1.2201
     - 0.3116
     - 1.07698
     - not run
     - 506
     - 76793 / 4763
   * - trap, 0.025, 1e-3
     - 175 176 176
     - 175.4216 175.4363 175.4364
     - 1.2201
     - 0.3102
     - 1.07698
     - not run
     - 884
     - 143081 / 36
   * - gear, 0.05, 1e-3
     - 175 176 176
     - 175.4575 175.4723 175.4726
     - 1.2201
     - 0.3028
     - 1.07677
     - not run
     - 497
     - 77737 / 6228

Every run read no ring start fault, no missed request and 1.89 V as the largest voltage on a 1.8 V device.

Gear is kept for the power-down testbench, because trap rings on the supply currents that it reads. Its cheapest setting that passes at all three corners is gear at 8 ns (19 to 25 CPU-s, 1188 to 1328 accepted points), where halving the step moved the sleep current by at most 0.23 % and halving reltol by at most 0.97 % (tt). Gear at 16 and 32 ns fail at tt. Against 27 to 39 CPU-s at 1 ns, the setting before this study, that saves about 10 CPU-s a corner. The sleep current at tt (5.0 nA) stands 60 times under its limit of 300 nA, so its uncertainty of about 1 % does not bear on the verdict.

The ring-frequency testbench reads no current, and its cheapest setting that passes is trap at 2 ns. At ff_hot it took 87 CPU-s against 189 for gear at 1 ns, and halving its step moved a figure by 0.079 % and halving reltol by 0.56 %. Trap at 4 ns passes as well and took 106 CPU-s with 2 % fewer points, the same cost within the scatter. At tt it read 25.254 MHz, 1.0297 V and 304.2 mV (75 CPU-s), with moves of 0.11 % (step) and 0.24 % (reltol), and at ss_cold 24.037 MHz, 0.4417 V and 396.4 mV (62 CPU-s), with moves of 0.15 % and 0.11 %.

The wake testbench reads ring phases, so it takes the setting for ring phases, trap at 0.05 ns. Halving that step moved its tail current error from 0.3095 to 0.3102 % (0.0007 % of the tail current), its window phases by at most 0.0044 LSB and its largest ring top by 0.04 mV, and left its wake-up time at 1.2201 us. Halving reltol moved the tail current error by 0.0021 % and the phases by 0.0019 LSB. The tail current is a device current, which showed no ringing under trap. Gear at 0.05 ns, the setting before this study, read window phases 0.036 LSB above trap at 0.025 ns in about the same CPU time as trap at 0.05 ns (497 against 489 CPU-s).

Currents integrated over ring edges
-----------------------------------

The vi_linearity testbench drives 400 mVpp at 1 MHz into the extracted V/I core, loaded by its header, both rings and their tap buffers, and records the header currents ia and ib at the simulator's own time points. The measure fits the tone and its harmonics to ia - ib over whole periods of the tone from 0.5 us, each point weighted by its share of time, so that every ring edge is integrated whole. It prints the third harmonic (rows vi_hd3, at most -54 dBc, and vi_hd3_stretch, at most -66 dBc at tt) and the floor margin, the level of the third harmonic over the median of the bins between the second and fourth harmonics (row floor_margin, at least 10 dB). The circuit is that of commit 11ff9e6.

Before this study the fit was rectangular, and the testbench ran gear integration, which the sign-off configuration sets for every testbench, at a 0.05 ns maximum step over four periods. The design review found that setting not converged (Design review of the plan, Review of the fourth landing, P5). At ss_cold its runs over four periods read -68.87 dBc and 13.68 dB at gear 0.05 ns, -69.26 dBc and 10.02 dB at gear 0.025 ns, and -69.24 dBc and 10.13 dB at trap 0.05 ns.

Runs
~~~~

Every run is a copy of the testbench that differs only in its integration method, reltol and tran line, run with ``signoff sim`` from a configuration that includes the sign-off configuration, one run a folder and one thread a run, on 2026-12-23. Each run records six whole periods (tran to 6.51 us), or eight (to 8.51 us), and the measure, with its rectangular fit over whole periods as it stood at commit 11ff9e6, was run on the first 3 to 8 whole periods of the same record. The CPU time is ngspice's total analysis time from ``rusage all``, taken while other simulations shared the machine's eight cores.

.. list-table:: Runs of the linearity testbench, extracted core, 2026-12-23
   :header-rows: 1

   * - Corner
     - Method
     - Maximum step (ns)
     - reltol
     - Periods recorded
     - CPU time (s)
     - Accepted points
     - Rejected points
   * - tt
     - trap
     - 0.05
     - 1e-3
     - 6
     - 867
     - 130221
     - 2
   * - tt
     - trap
     - 0.05
     - 5e-4
     - 6
     - 878
     - 130223
     - 2
   * - tt
     - trap
     - 0.025
     - 1e-3
     - 6
     - 1453
     - 260420
     - 0
   * - tt
     - trap
     - 0.05
     - 1e-3
     - 8
     - 1178
     - 170221
     - 2
   * - ss_cold
     - trap
     - 0.1
     - 1e-3
     - 6
     - 558
     - 65124
     - 2
   * - ss_cold
     - trap
     - 0.05
     - 1e-3
     - 6
     - 769
     - 130220
     - 0
   * - ss_cold
     - trap
     - 0.05
     - 5e-4
     - 6
     - 798
     - 130223
     - 2
   * - ss_cold
     - trap
     - 0.025
     - 1e-3
     - 6
     - 1487
     - 260420
     - 0
   * - ss_cold
     - trap
     - 0.0125
     - 1e-3
     - 6
     - 2927
     - 520820
     - 0
   * - ss_cold
     - trap
     - 0.05
     - 1e-3
     - 8
     - 1042
     - 170220
     - 0
   * - ss_cold
     - gear
     - 0.05
     - 1e-3
     - 6
     - 748
     - 130222
     - 3
   * - ss_cold
     - gear
     - 0.025
     - 1e-3
     - 6
     - 1251
     - 260420
     - 0
   * - ff_hot
     - trap
     - 0.05
     - 1e-3
     - 6
     - 859
     - 130221
     - 1
   * - ff_hot
     - trap
     - 0.025
     - 1e-3
     - 6
     - 1557
     - 260420
     - 0
   * - ff_hot
     - trap
     - 0.05
     - 5e-4
     - 6
     - 744
     - 130223
     - 4

Nearly every time point lies at the maximum step (20,000 points a microsecond at 0.05 ns), so the ring edges need no extra points and the CPU time follows the step and the time the rings run. At 0.05 ns each period of the tone costs about 135 to 155 s of CPU time, from the six- and eight-period runs at the same setting.

The eight-period runs repeat the six-period runs exactly over their first six periods. A six-period copy of the testbench with ``option method=trap`` in its control block, run through the sign-off configuration itself (``signoff sim signoff/biltick.toml vi_linearity --corner tt``, 2026-12-23, gear header), read -65.44 dBc and 25.16 dB, the same as the study's six-period run at trap 0.05 ns, in 749 s against 867 s, which is the scatter that the machine's load gives the CPU time.

.. list-table:: Third harmonic (dBc) over the first whole periods of each run
   :header-rows: 1

   * - Corner, setting
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - tt, trap 0.05 ns
     - -65.34
     - -65.64
     - -64.91
     - -65.44
     - -65.63
     - -65.12
   * - tt, trap 0.05 ns, reltol 5e-4
     - -65.34
     - -65.64
     - -64.92
     - -65.45
     -
     -
   * - tt, trap 0.025 ns
     - -65.36
     - -65.65
     - -64.91
     - -65.41
     -
     -
   * - ss_cold, trap 0.1 ns
     - -68.71
     - -68.90
     - -68.01
     - -68.71
     -
     -
   * - ss_cold, trap 0.05 ns
     - -68.00
     - -69.24
     - -68.06
     - -68.27
     - -68.91
     - -68.45
   * - ss_cold, trap 0.05 ns, reltol 5e-4
     - -67.98
     - -69.23
     - -68.08
     - -68.26
     -
     -
   * - ss_cold, trap 0.025 ns
     - -67.88
     - -69.12
     - -68.30
     - -68.14
     -
     -
   * - ss_cold, trap 0.0125 ns
     - -67.84
     - -69.08
     - -68.37
     - -68.10
     -
     -
   * - ss_cold, gear 0.05 ns
     - -68.78
     - -68.87
     - -68.01
     - -68.70
     -
     -
   * - ss_cold, gear 0.025 ns
     - -68.02
     - -69.26
     - -68.04
     - -68.27
     -
     -
   * - ff_hot, trap 0.05 ns
     - -59.48
     - -59.84
     - -59.86
     - -59.86
     -
     -
   * - ff_hot, trap 0.025 ns
     - -59.39
     - -59.79
     - -59.87
     - -59.97
     -
     -
   * - ff_hot, trap 0.05 ns, reltol 5e-4
     - -59.49
     - -59.83
     - -59.84
     - -59.84
     -
     -

.. list-table:: Floor margin (dB) over the first whole periods of each run
   :header-rows: 1

   * - Corner, setting
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - tt, trap 0.05 ns
     - 24.44
     - 18.68
     - 26.41
     - 25.16
     - 20.61
     - 36.55
   * - tt, trap 0.05 ns, reltol 5e-4
     - 24.37
     - 18.62
     - 26.68
     - 24.75
     -
     -
   * - tt, trap 0.025 ns
     - 23.80
     - 18.38
     - 26.42
     - 26.08
     -
     -
   * - ss_cold, trap 0.1 ns
     - 13.76
     - 13.26
     - 32.25
     - 16.10
     -
     -
   * - ss_cold, trap 0.05 ns
     - 23.34
     - 10.13
     - 30.64
     - 24.24
     - 13.90
     - 21.09
   * - ss_cold, trap 0.05 ns, reltol 5e-4
     - 23.62
     - 10.24
     - 29.81
     - 24.47
     -
     -
   * - ss_cold, trap 0.025 ns
     - 25.29
     - 11.12
     - 22.94
     - 28.77
     -
     -
   * - ss_cold, trap 0.0125 ns
     - 25.72
     - 11.48
     - 21.37
     - 30.24
     -
     -
   * - ss_cold, gear 0.05 ns
     - 13.23
     - 13.68
     - 32.76
     - 16.21
     -
     -
   * - ss_cold, gear 0.025 ns
     - 22.99
     - 10.02
     - 31.67
     - 24.15
     -
     -
   * - ff_hot, trap 0.05 ns
     - 18.00
     - 23.34
     - 23.04
     - 23.76
     -
     -
   * - ff_hot, trap 0.025 ns
     - 17.05
     - 22.41
     - 23.29
     - 26.55
     -
     -
   * - ff_hot, trap 0.05 ns, reltol 5e-4
     - 17.98
     - 23.18
     - 22.74
     - 23.20
     -
     -

Over four periods the runs at ss_cold reproduce the design review's figures to the last digit (trap at 0.1 and 0.05 ns, gear at 0.025 ns, and the whole run's gear at 0.05 ns).

Method, step and tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~

At trap 0.05 ns, halving the maximum step moved the third harmonic by at most 0.03 dB at tt, 0.24 dB at ss_cold and 0.11 dB at ff_hot over every record of 3 to 6 periods, and halving reltol moved it by at most 0.02 dB at every corner. A further halving at ss_cold, from 0.025 to 0.0125 ns, moved it by at most 0.07 dB. At trap 0.1 ns the halving moved it by up to 0.71 dB at ss_cold, so 0.1 ns is not converged. Every point lies at the maximum step and almost none is rejected, which is why reltol changes so little. Gear at 0.05 ns, the setting that the testbench had used, costs as much as trap at the same step and reads like trap at 0.1 ns, within 0.07 dB of third harmonic at every length. It is 0.60 dB from trap at 0.0125 ns over six periods and 0.94 dB over three, so gear at 0.05 ns is not converged. Gear at 0.025 ns reads like trap at 0.05 ns, within 0.02 dB of third harmonic and 1.0 dB of floor margin at every length, in 1251 s against 769 s. Trap at 0.05 ns is the cheapest setting whose halvings hold the third harmonic within 0.5 dB.

The floor margin did not converge to 0.5 dB at any step that was tried. At ss_cold it moved by 1.0 to 7.7 dB from 0.05 to 0.025 ns and by 0.4 to 1.6 dB from 0.025 to 0.0125 ns, at tt by up to 0.9 dB and at ff_hot by 0.3 to 2.8 dB. Halving reltol moved it by up to 0.8 dB at ss_cold, 0.4 dB at tt and 0.6 dB at ff_hot. The floor bins hold mostly the residue of the ring edges cut at the ends of the record, as the next section shows. Moving the start of a four-period record by 1 ns moved the third harmonic by up to 2.7 dB at ss_cold and the floor margin by more than 10 dB at tt (trap 0.05 ns runs), so the figures follow the timing of the edges at the record's ends, which every change of step moves a little.

Record length
~~~~~~~~~~~~~

No whole number of tone periods holds a whole number of ring edges, so the fit over whole periods leaves a residue of the edge train, cut at both ends, in every bin. It reads differently at every start of the record. The measure was run on the eight-period records at 41 starts spread evenly over the part of the record that each length leaves free, with the length held.

.. list-table:: Third harmonic and floor margin over 41 starts of the record, trap 0.05 ns, eight-period runs
   :header-rows: 1

   * - Periods
     - tt, mean (dBc)
     - tt, standard deviation (dB)
     - tt, lowest floor margin (dB)
     - ss_cold, mean (dBc)
     - ss_cold, standard deviation (dB)
     - ss_cold, lowest floor margin (dB)
   * - 3
     - -65.02
     - 1.35
     - 3.8
     - -67.91
     - 1.71
     - 2.7
   * - 4
     - -65.15
     - 0.84
     - 8.1
     - -67.86
     - 1.44
     - 4.2
   * - 5
     - -65.12
     - 0.57
     - 14.2
     - -68.19
     - 0.89
     - 9.7
   * - 6
     - -65.17
     - 0.50
     - 14.2
     - -68.11
     - 0.75
     - 11.4
   * - 7
     - -65.26
     - 0.25
     - 16.1
     - -68.19
     - 0.94
     - 6.3

The spread falls as the record grows, though not steadily at ss_cold, while the mean stays within 0.3 dB of -65.2 dBc at tt and -68.1 dBc at ss_cold. A fit whose weights ramp up and down over 200 ns at the record's ends leaves little of the residue: it reads -65.22 dBc at tt, -68.05 dBc at ss_cold and -60.23 dBc at ff_hot over three periods from ten starts each, within 0.2 dB at every start (the same trap 0.05 ns runs, read by a study script before the measure took the ramps). The runs at 0.025 ns read the same within 0.01 dB. The outliers of the rectangular fit are the records whose floor is high, such as four periods at ss_cold (-69.24 dBc with the floor 10.1 dB under it) and seven (-68.91 dBc, 13.9 dB).

Over 3 to 8 periods of the same run no record length agrees with every longer one within 0.5 dB at ss_cold, because six periods read -68.27 dBc and seven -68.91. Six periods agree with eight within 0.18 dB at ss_cold and 0.32 dB at tt, and with seven within 0.19 dB at tt. Four periods read 0.97 dB from six and 0.79 dB from eight at ss_cold, and five read 0.53 dB from six at tt. Over six periods no start of the record brought the floor margin under 10 dB (lowest 14.2 dB at tt and 11.4 dB at ss_cold), where five periods reached 9.7 dB at ss_cold.

Figures of the rectangular fit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Over six periods the rectangular fit reads -65.44 dBc at tt at trap 0.05 ns. The converged settings (trap at 0.05 and 0.025 ns and at half reltol) read -65.41 to -65.45 dBc, and records of 6 to 8 periods read -65.12 to -65.63 dBc, so the third harmonic at tt is -65.4 dBc within 0.3 dB. The start of the record alone scatters six periods by 0.50 dB (standard deviation), which makes the figure -65.4 dBc with an uncertainty of about 0.5 dB. Every converged setting at every length from 3 to 8 periods reads between -64.91 and -65.65 dBc, and the fit with ramped ends reads -65.22 dBc, so the stretch row (-66 dBc) is missed by 0.35 to 1.1 dB on every reading.

The floor margin at ss_cold over six periods reads 24.24 dB at trap 0.05 ns, 24.47 dB at half reltol, 28.77 dB at 0.025 ns and 30.24 dB at 0.0125 ns, and 13.9 and 21.1 dB over seven and eight periods, so it stands at least 3.9 dB above its 10 dB on every converged reading of six periods or more. Over 41 starts of six periods it was at least 11.4 dB. Over four periods it stands at 10.13 to 11.48 dB, at the row's limit. The lowest floor margin of any run and length of six periods or more is 13.90 dB (ss_cold, seven periods). ff_hot reads -59.86 dBc and 23.76 dB over six periods at trap 0.05 ns.

Setting
~~~~~~~

The measure now fits with its weights ramped over 200 ns at both ends of the record, and the testbench records three whole periods and the ramp (tran to 3.71 us) at trapezoidal integration and a 0.05 ns maximum step, the method that the sign-off configuration sets. The first 3.71 us of each run above, read by that measure, give the figures below. A shorter run repeats a longer one exactly over its length, as the six- and eight-period runs show.

.. list-table:: Figures of the measure with ramped ends over the first 3.71 us of each run
   :header-rows: 1

   * - Corner, setting
     - Third harmonic (dBc)
     - Floor margin (dB)
   * - tt, trap 0.05 ns
     - -65.24
     - 47.71
   * - tt, trap 0.05 ns, reltol 5e-4
     - -65.24
     - 47.80
   * - tt, trap 0.025 ns
     - -65.24
     - 47.79
   * - ss_cold, trap 0.1 ns
     - -68.08
     - 46.44
   * - ss_cold, trap 0.05 ns
     - -68.09
     - 46.76
   * - ss_cold, trap 0.05 ns, reltol 5e-4
     - -68.09
     - 46.79
   * - ss_cold, trap 0.025 ns
     - -68.09
     - 47.03
   * - ss_cold, trap 0.0125 ns
     - -68.09
     - 47.05
   * - ss_cold, gear 0.05 ns
     - -68.09
     - 46.49
   * - ss_cold, gear 0.025 ns
     - -68.09
     - 46.93
   * - ff_hot, trap 0.05 ns
     - -60.23
     - 63.49
   * - ff_hot, trap 0.05 ns, reltol 5e-4
     - -60.23
     - 63.25
   * - ff_hot, trap 0.025 ns
     - -60.23
     - 63.11

At trap 0.05 ns, halving the step moves the third harmonic by at most 0.01 dB and the floor margin by at most 0.38 dB at the three corners, and halving reltol moves them by 0.00 and 0.24 dB. Records of 4.71 and 5.71 us read the third harmonic within 0.01 dB of 3.71 us at every corner. Trap at 0.1 ns and gear at 0.05 ns also read within 0.01 dB and 0.4 dB of trap at 0.05 ns at ss_cold, but they were not run at tt or ff_hot. With the ramped fit the third harmonic at tt is -65.24 dBc, so the stretch row is missed by 0.76 dB, and the floor margin at ss_cold is 46.8 dB.

A record of 3.71 us costs about 440 to 500 s of CPU time a corner at 0.05 ns, some 1,400 s at the three corners, scaled from the six-period runs by the time that the rings run.

The sign-off configuration's header carries the configuration's method (``.option seed=1 method=gear`` before it changed to trap) ahead of the testbench, and ngspice applies option lines in the order it reads them, so a later ``.options method=trap`` line in the deck or an ``option method=trap`` command in its control block replaces the header's method for that testbench alone. The options in force are printed by ``option`` without arguments after the tran line, because before the first analysis it prints the default method whatever the header says. In the study's runs, under the gear header, the log reads ``Integration Method = TRAPEZOIDAL`` and, in the runs at half reltol, ``reltol (current) = 0.0005``.
