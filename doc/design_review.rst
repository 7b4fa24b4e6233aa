Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand. Each finding below was shown by a worked case, by hand calculation from the kit's model files. The plan was fixed before design work started, and each fix names the testbench or run that covers it.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and +FS the PMOS on inp carries less current. With ia on M1 and M4 the ring on ia slowed, so the five levels read about +229 down to -229 and every signed step was negative.
     - Serious
     - ia carries M2 (inn) and M3 (inp), so a positive input speeds ring A and gives a positive code.
     - Rows function_typical, function_corners and span, which count signed steps, and the sign case of the logic testbench (row logic_bench), which checks the sign of each code against the model's phase.
   * - R2
     - Holding n0 alone stops only one half of the ring. The full-strength forward inverter at p0 overrides the one-third latch, so the other half runs on while held and the ring starts from a random mix.
     - Serious
     - While ring_run is low an nfet_01v8 holds n0 at vss and a pfet_01v8 holds p0 at the ring top, so both halves stop in one differential state.
     - Row ring_start (wake.ring_start_faults) at every corner, which counts taps that toggle while held and rings that start latched or in common mode.
   * - R3
     - The vtail diode at 2 uA settles the 1.8 pF tail gate line with a time constant near 225 ns. A fixed boost of charge misses the needed voltage at ss_cold or overshoots at ff_hot.
     - Serious
     - While bias_fast is high (30 cycles), boost diode units and a boost leg join the vtail diode at the same current density (54 units and 27 uA in the present bias), a replica boost joins vcas and a boost of four times the sink leg joins vsink, so each line converges on its final voltage.
     - Rows wake_time and tail_error (wake.tail_error_pct, the tail current error when the first window opens).
   * - R4
     - Free-running rings make each count the floor of the phase advance plus an arbitrary residue, so single codes scatter by up to 2 and the 2 LSB rows fail on quantization alone.
     - Serious
     - Single conversions start from held rings released by the edge that takes the first sample, so the error stays within 1 LSB. Back-to-back windows keep free-running rings.
     - Row repeat_diff (conversion.repeat_diff_codes held at 0), and rows inl, wake_time and model_agreement.
   * - R5
     - The converter's swing of about 2.4 uA is 21 % of 11.5 uA. With the ring gain spreading about 2.1 times over corners, the span at ss_cold and the frequency at ff_hot could not both close.
     - Serious
     - Two matched 3 uA sinks lower the ring current to 8.5 uA while the swing stays 2.4 uA.
     - Rows span and ring_frequency at every corner, and the ring gain record (Ring gain).
   * - R6
     - Rings simulated without their tap buffers run 5 to 14 % fast, and a model fitted to them reads 11 to 32 codes high at tt full scale.
     - Serious
     - Every testbench with rings carries the 22 tap buffers and an estimated flip-flop and wire load on each tap output.
     - biltick_analog, which every ring testbench instantiates, and row model_agreement, whose ring parameters come from rings with their tap buffers and loads.
   * - R7
     - The reference diode was grounded in sleep while the host kept sourcing 2 uA, so the macro drew 2.2 uA asleep while the rails read about 200 nA.
     - Serious
     - A series switch opens the iref path in sleep. Every testbench feeds iref from a pfet_01v8 mirror on vdd, so the pin current counts in the vdd rail.
     - Row sleep_current, with the pin current printed as power_down.iref_na.
   * - R8
     - The tail budget of 0.4 V was below the saturation voltage of a tail with its cascode.
     - Minor
     - At least 0.75 V across tail and cascode, cascode overdrive at most 0.2 V with vcas from a replica.
     - Row tail_headroom (conversion.tail_headroom_v at +FS).
   * - R9
     - At ss_cold the header's threshold with body effect pushes vhdr to about 2.74 V, leaving the replica's current source in triode.
     - Minor
     - The vhdr replica is fed by a PMOS at no more than 0.15 V overdrive.
     - Row vhdr_headroom (ring_frequency.vhdr_headroom_v at +FS).
   * - R10
     - Tap buffers switch and fight for about 65 uW at tt, above their share, and 22 buffers of standard-threshold devices can leak more than their sleep share.
     - Minor
     - 100 uW budgeted for the tap buffers, and a footer switch in each buffer that is off in sleep.
     - Rows active_power and sleep_current.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss_cold and -FS ring A runs near 11 MHz and needs up to 45 ns to settle into its held state. A new single window that opens 10 ns after the last one ended starts from a state that still carries extra edges, and its count reads tens of codes high.
     - Serious
     - The logic keeps ring_run low for at least 16 cycles (N_REST) before a new single window opens. The wake testbench showed the slower ring at +FS and ff_hot still settling 79 ns after the hold, with codes of 200, 198, 199 and 198, under a rest of 8 cycles.
     - The wake testbench, whose requests arrive during windows and so are served after exactly the shortest gap, and row repeat_diff.
   * - S2
     - No testbench reported a voltage across the 1.8 V devices. A vhdr that overshoots, or a header that does not clamp, overstresses the rings while codes, power and timing stay within limits.
     - Serious
     - The wake and power-down testbenches print the largest voltage across a ring or tap-buffer device.
     - Rows device_stress_wake and device_stress_sleep (at most 1.98 V).
   * - S3
     - A start pulse during a window or before ready was either kept or dropped depending on how the logic sampled start, and the host could wait for a code that never came.
     - Minor
     - start is sampled on every rising clock edge and one request is kept until it is served. accepted pulses when the window it asked for opens.
     - Row missed_requests (wake.missed_codes), with one request before ready and three during windows.

Review of the first landing
---------------------------

The first whole circuit was read with its records, and single testbenches were rerun at tt and at other points of the specification's ranges. The schematic met every locked row at the three corners, and the findings below lie between the parts.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - vi_linearity sampled the header currents, which carry every ring edge, over three periods and summed three Hann bins around 3 MHz. In the tt record, bins where no harmonic lies stood at -69 and -68 dBc, and a fit at exactly 1 MHz gave -63.2 dBc where the figure read -61.7.
     - Serious
     - The testbench places vi_core, bias and both ring channels at the top level and reads the ring currents at vi_core's ring-top pins with ``.probe``, at the simulator's own time points. The measure fits an offset, a ramp and harmonics 1 to 7 at exactly 1 MHz over five whole periods, each point weighted by its share of time, and prints floor_margin_db.
     - Rows vi_hd3 and floor_margin (at least 10 dB, every corner; missed at tt by 0.04 dB over four periods, met over five, see the failure note on the spectral floor). pytest: a tone of known third harmonic under the current packets of two rings at 24 to 30 MHz, read within 1 dB, and the same record with ia and ib swapped.
   * - L2
     - vi_linearity, vi_offset and wake read device currents inside vi_core, which vanish once the core is extracted, and with wake go five rows.
     - Serious
     - Benches read only the core's ports and its labelled nets ia, ib, s1p, s1n, t1p and t1n, or devices outside it. The ring currents come from ``.probe`` on the core's ra and rb pins, and the wake testbench reads the tail current in the sink-bias leg of the bias block, four tail units on vtail under a cascode on vcas.
     - Every testbench run at tt with vi_core's layout key (extracted core), and the whole sign-off run, which simulates the extracted core at every corner.
   * - L3
     - Each of the 44 ring nodes is routed to the next stage and to its tap buffer, but carried no wire load, so span, the highest frequency and the ring gain record were optimistic.
     - Serious
     - 2.6 fF on each ring node in ring_channel, for about 20 um of met1 at 0.13 fF/um from the kit's extraction rules. ia and ib lie inside the drawn core, whose extraction covers them. The ring gain testbench uses ring_channel. At tt and 8.5 uA the ring runs at 20.7 MHz in place of 24.1 MHz.
     - Rows span, function_corners and ring_frequency, and the ring gain record (Ring oscillator and tap buffers, rerun with the loads).
   * - L4
     - vhdr came from a diode stand-in that left 86 mV above the faster ring's top at ff_hot and +FS, and no row watched that margin.
     - Serious
     - The stand-in is replaced by one ring stage with each inverter tied input to output, at 1 uA through the replica header finger. ring_frequency prints header_margin_v, the replica top less each ring top at full scale. With 50 mV left at ff_hot (replica feed at a quarter of its current) the faster ring already ran 0.55 % slow, so the bound of 80 mV keeps clear of the point where the header starts to starve the ring, with about 50 mV left for replica-to-header mismatch, which is not simulated.
     - Row header_margin (at least 0.08 V, every corner) and the planted fault circuit_replica_feed, which it caught until the ring stage lost its latch nfets. Since then the fault leaves 0.084 V at ff_hot (whole run of commit 9be83c9), and it stands in the pending list as a miss.
   * - L5
     - The repeated -FS conversion read -199 after -200 at ff_hot, and an integer code could not show how large the memory was.
     - Serious
     - The conversion testbench prints each ring's phase at the window's last sample edge and repeat_diff_lsb. At ff_hot ring A lay 0.005 of a step below a whole step in the first conversion and 0.005 above it in the repeat, while the phase difference that the code stands for moved by 0.0054 LSB. The only state found to carry over is the sink gate line, within the simulator's own repeatability of about 0.01 step. With the ring loads of L3 ring A no longer lies on a boundary. The row on the phase difference holds what the circuit can be asked for, because a count on its own boundary can read either way.
     - Rows repeat_diff (0 codes) and repeat_phase (at most 0.05 LSB), every corner. pytest: phase of a known tap record, rings swapped, both orders, a record cut by its end.
   * - L6
     - The whole run took 201 CPU-minutes, 59 of them in vi_offset's 41-point sweep over 50 samples.
     - Serious
     - vi_offset takes one Newton step from three DC points, because ``meas dc`` misses a crossing in the first interval of a sweep. conversion, wake and vi_linearity use KLU, wake makes three requests in place of four, and every deck states why its time step and length are what they are.
     - The CPU time of every testbench at every corner in the whole sign-off run. The whole run of commit c31dc55, with the model testbench, the logic testbench, the flow and four planted faults, used 207 CPU-minutes (user and system time of ``.ci/run``), within the 230 that the project holds it to once the model is added.
   * - L7
     - lv_stress_v was the largest of ra, rb and vdd, which is vdd itself, and the sleep row ran at ff_hot alone although vhdr is highest at ss_cold.
     - Minor
     - wake and power_down print ring_top_v, the largest of ra, rb and the header replica's top, as its own figure.
     - Rows ring_top_wake, ring_top_sleep and device_stress_sleep, each at every corner.
   * - L8
     - A ring that ran one lap and stalled after its release counted as started, because the measure asked for only 11 tap changes in 195 ns.
     - Minor
     - A ring counts as started only if its tap changes between 5 and 200 ns after the release reach 80 % of the rate that it keeps later in the same record.
     - Row ring_start. pytest: a ring that runs one lap and stalls, a slow start, a record too short to tell.
   * - L9
     - The logic bridges switched at 0.9 V and drove 1.8 V at every corner.
     - Minor
     - Thresholds at {vdd/2} and output levels at {vdd}.
     - Every testbench with logic at ss_cold (1.71 V) and ff_hot (1.89 V).
   * - L10
     - bias.spice called the cascode replica a third of the tail density where it runs at three times, a failure note reported an Icarus testbench that the project does not hold, and ring_gain.sp drives the ring from an ideal current source.
     - Minor
     - The comment and the note are corrected, and the ring gain record says that no model parameter may come from it.
     - Reading bias.spice, the failure note on the unknown-output check and the ring gain record. The reset test of the logic testbench (row logic_reset) now makes the unknown-output check, and the model testbench takes its ring parameters from rings fed by the extracted converter through the header (model/ring_release.sp), never from ring_gain.sp.

Review of the second and third landings
---------------------------------------

The drawn core, the model, the logic, the testbenches and the records were read after every locked row had been met, the whole run was repeated in a fresh clone, and single testbenches were run at levels and corners outside the sign-off set. N6 and N7 were repaired together with the drawn ring channel.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Single conversions at ff_hot with the testbenches' 0.5 ns step read +0.017, +0.043, +0.092 and -0.088 LSB at +0.3, +0.8, +1.6 and -1.6 mV, where the full-scale gain predicts +0.26, +0.70, +1.41 and -1.41. The two rings locked to each other in the simulator, and no testbench looked between 0 and +/-FS/2.
     - Serious
     - A study at ff_hot halved the step until a further halving moved no phase by 0.05 LSB, which holds at 0.05 ns (failure note on the ring lock). Every testbench that reads ring phases or ring-edge currents now steps at 0.05 ns. A new testbench, small_input, makes single conversions at +0.3, -16, -0.3, +1.2, -3.2 and +16 mV and prints the largest departure of the inner levels from the line through the outer two. At the converged step the small levels still depart away from zero at tt and ss_cold. This was first put down to the rings repelling each other through the converter, and was later traced to the tap buffers' uneven output edges (P4, failure note on uneven tap steps at small inputs). A record with the supplies and ground through 10 ohm each checks the shared rails.
     - Project row small_input (at most 0.25 LSB, every corner) in the whole run, the crossings of small_input and conversion, five mismatch samples of small_input, and the supply grid record (Crossings of the specification's ranges, Mismatch records). pytest: departures of a known line, a bent level, a dead zone, both orders and signs, a missing window.
   * - N2
     - rst_n released within a clock edge's recovery window could let bias_en leave reset before bias_fast, so the wake-up ran without its boost, and a sleep pulse between two rising edges left the sequencers as they were, so ready came back with no wake-up. The flow timed both pins as synchronous inputs.
     - Serious
     - Two-flop synchronisers inside biltick_ctrl assert at once and release on the clock, and clear every register. The combinational power-down by sleep is unchanged. The SDC sets both pins as false paths, and the flow reports recovery and removal on the synchronised resets (failure note on the reset synchronizers).
     - Rows logic_bench (cases releasing rst_n and sleep at ten phases of one period, and ten sleep pulses of 2 ps to 7.5 ns, each ending in a wake-up and a correct code), logic_reset, flow_recovery and flow_removal.
   * - N3
     - The model was fitted at the five levels at which model_agreement compares it, so the row read the fit's own residual.
     - Serious
     - The rings are released at -225, -150, -50, +50, +150 and +225 mV and the converter's cubic is fitted on a DC sweep whose points lie 5 mV off every comparison level. The model testbench prints its fit and comparison levels and fails if a fit level lies within 1 mV of a comparison level.
     - Row model_agreement at every corner, on levels held out of the fit. pytest: fit levels that touch a comparison level fail, and fits of synthetic records recover known coefficients.
   * - N4
     - doc/crossings.rst described the schematic core with an earlier kick capacitor, and vi_linearity at ff_cold_rc_high on the extracted core read a floor margin of 9.16 dB.
     - Serious
     - The crossings were rerun on the present design with the extracted core, conversion and small_input included, and each miss is kept as a row or a pending line.
     - ``make crossings``, recorded with its commit in Crossings of the specification's ranges.
   * - N5
     - The whole run took 50 minutes on eight cores against the specification's aim of 30, and the model's planted fault reran the transistor reference at every corner.
     - Serious
     - The fault circuit_ring_load now fails model_span of the short testbench model_fullcode, which fits the model and runs its ramp and sine without the transistor reference. The testbench model keeps model_agreement. The miss of the 30-minute aim is stated in the README and in signoff/pending.
     - The CPU time of the whole run of commit c8b1b78 (360 CPU-minutes, missed against 230), and the pending rows ci_time_aim and ci_cpu_budget. Both were met in the whole run of commit 464b82c and are missed again with both ring channels extracted (96.4 minutes and 547.8 CPU-minutes in the project's CI of commit 76af739), so both rows stand again.
   * - N6
     - offset_systematic of the drawn core reads 4.5e-8 mV, which a capacitance-only extraction cannot move.
     - Minor
     - offset_systematic and its testbench are replaced by the row settling: the time until the difference of the two ring-top currents stays within 0.1 % after a -FS to +FS step through the column model, with the core's header and fixed ring loads (each ring's slope resistance and held top capacitance from the drawn channel). The extraction moves it by 17 to 22 % against the schematic core. The limit of 160 ns is the 16 cycles of rest between two single windows.
     - Row settling of signoff/vi_core.toml at every corner (Drawn V/I core).
   * - N7
     - The datasheet gives no input-referred noise, no energy per conversion and no whole-chain offset.
     - Minor
     - The datasheet gives the converter's input-referred noise through the window and the rings' jitter, both estimates from .noise, the energy of the window alone and of one conversion from sleep at each corner, the whole chain's offset from a mismatch run of single conversions at zero input, and the third harmonic with and without the small pair.
     - Energy figures printed by the conversion and wake testbenches in every whole run. ``make noise`` (Noise estimates), ``make mismatch_offset`` (Mismatch records) and ``make cancellation`` (Third-order cancellation of the V/I converter), each recorded with its run.

Review of the fourth landing
----------------------------

The landing on codes around zero was read with its records, the whole run was repeated in a fresh clone with an empty HOME, and single testbenches were run at one corner: six small levels that the project had never run, at tt, ss_cold and ff with 85 C and low supplies, and the small-input testbench with trapezoidal integration. P4 was repaired with the small-input row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The whole run used 360 CPU-minutes (80 minutes on eight cores), so on two cores it would miss CI's 120 minutes. The model testbench's transistor reference repeated the conversion testbench's five windows at every corner, and no integration setting but the gear step had been weighed.
     - Serious
     - The conversion testbench simulates the five levels and the repeat once a corner, fits the model at the same corner on levels held out of the five, compares the model's codes and makes the model's ramp and sine. The model testbench and its transistor reference are removed, and model_fullcode runs at tt alone as the short target of the ring-load fault (row model_span_typical). A study by kind of figure keeps trapezoidal integration at 0.05 ns for ring phases and ring-edge currents, trapezoidal at 2 ns for ring_frequency and gear at 8 ns for the idle currents (Integration settings). At 0.05 ns nearly every time point lies at the maximum step, so a testbench costs by the time it simulates. The linearity record shrank to three periods with a ramped fit, the wake testbench ends after its second code, and the model's testbench is built once by make.
     - The whole run of commit 1287e72: 24.3 minutes and 136 CPU-minutes on 8 cores, against 200 CPU-minutes and the 30-minute aim, with the README's table of each testbench's time at each corner from the rusage report of every deck.
   * - P2
     - Sleep cleared the take flags of the logic at once but the accumulator, code and valid only on rst_n, so a sleep edge just before the edge that sets valid could give a valid with a code mixed from two windows.
     - Serious
     - The take flags, the sum, code and valid are cleared by the same synchronized sleep. Sleep clears code to 0 and ends valid at once, and a window that has ended before its valid is lost. The datasheet states both (failure note on sleep near a valid edge).
     - Row logic_bench, case sleep_valid (sleep from 28.5 ns to 1 ps before the edge that sets valid, during valid, and in back-to-back windows). The testbench is zero-delay RTL, so it shows the rule and not a sleep edge inside a flip-flop's recovery window. Rows flow_recovery and flow_removal time the synchronized resets.
   * - P3
     - A sleep pulse shorter than the flip-flops' minimum pulse width could clear bias_en and leave ready set, after which bias_fast stayed on until the next sleep and every code was off.
     - Serious
     - The wake sequence continues only from its boosting, settling and settled states and restarts the wake-up from any other state. The datasheet requires sleep and rst_n pulses of at least 1 ns, above the 0.85 ns minimum pulse width of the synchronizers' reset pins in the kit's slow library.
     - Row logic_bench, case wake_forced, which forces each of the 512 states of the wake registers and checks every edge of the recovery.
   * - P4
     - Six small levels read 0.28 LSB at tt and 0.46 LSB at ss_cold away from zero against the line through their outer levels, and the project's first small-input window opened while the tail was still settling.
     - Serious
     - Every small-input window now opens after the bias has settled, at eight levels from 0.3 to 3.2 mV of both signs between +/-16 mV. Copies that cut the paths between the rings (output cascodes, own header gate feeds) lowered ring A's ripple in ring B's supply a hundredfold and moved no departure, and ring A alone read half the departure of both rings. The cause is the tap buffers' uneven output edges: at the taps the steps come alternately long and short, by 53 % of a step at tt and 103 % at ss_cold, while the ring nodes' crossings come within 1.3 %. Read at the ring nodes, ss_cold departs by at most 0.095 LSB. The tap buffer's output pull-up at minimum width evens the steps to 25 % and 67 %, and the small-input testbench reads 0.086, 0.317 and 0.042 LSB at tt, ss_cold and ff_hot in the whole run of commit 464b82c. Halving reltol moved no departure by 0.001 LSB at tt or ff_hot. The fix at the cause, a tap buffer whose output takes both edges from a falling drain, is left for the drawn ring channel (failure note on uneven tap steps at small inputs). The datasheet gives the gain near zero against the gain through the outer levels at each corner.
     - Project row small_input at every corner in the whole run, open at ss_cold after three recorded attempts (pending row biltick:spec:small_input). The crossings of small_input and its five mismatch samples on the present design (Crossings of the specification's ranges, Mismatch records). pytest: gain through a pair of opposite levels, and a missing level fails.
   * - P5
     - The linearity record's floor margin moved by 6.5 dB at ff_hot when the step was halved from 0.05 to 0.025 ns, and at the converged step the floor at ss_cold stood at the row's 10 dB.
     - Serious
     - vi_linearity took part in the integration study, and trapezoidal integration at 0.05 ns moved its third harmonic by at most 0.24 dB at every corner when the step or reltol was halved. The plain fit over whole periods read the ring edges cut at the record's ends, so it scattered by 0.5 to 0.75 dB with the record's start and no record length converged. The measure now ramps its weights over 200 ns at both ends, and three periods read the third harmonic within 0.04 dB at every start, step and reltol tried, with the floor 39 to 75 dB under it. The third harmonic at tt reads -65.24 dBc, so the stretch row is missed by 0.76 dB on a converged figure (Integration settings, Currents integrated over ring edges).
     - Rows vi_hd3 and floor_margin at every corner, and vi_hd3_stretch printed at tt. pytest: a ring-edge record read at four starts within 0.3 dB of each other, and a record without its ramp fails.
   * - P6
     - In a fresh clone ``make`` stopped because the drawn core had not been drawn.
     - Minor
     - Every make target that simulates depends on the layout it simulates, the default target included.
     - pytest: make's dry run of every simulating target draws the core before its first simulation, and a target without that dependency is caught.
   * - P7
     - Statements that the files contradicted: the tail error without mismatch in the pending list, the 0.5 ns record behind the stretch row, the core of the crossings record, the held-out fit's whole run, locked figures moved by the step without a note, ring_frequency said to time a single ring, and the flow's hold row reporting the removal path.
     - Minor
     - The pending list gives the tail error of the whole run and marks its mismatch record as made on an earlier design, and the stretch row's figure is the converged one. The README says that the crossings ran on the extracted core and that those records are stale. The model record says that the whole run of commit c8b1b78 was the first with the held-out fit. The failure note on the ring lock lists the locked figures that the step moved and says that ring_frequency runs both rings about 9 MHz apart. The flow prints the hold slack of the data pins apart from the removal checks, which the flow's hold figure takes in (0.19 against 0.12 ns).
     - Reading each corrected file against its record.
   * - P8
     - The logic testbench's ten release phases of rst_n and sleep are one case run ten times in zero-delay RTL, so they cannot fail on a release inside a flip-flop's recovery window.
     - Minor
     - Stated here. The release near a clock edge is timed by rows flow_recovery and flow_removal on the routed logic. A gate-level simulation of the routed netlist with its delays is the check that would show it, and it has not been run.
     - Rows flow_recovery and flow_removal.
   * - P9
     - The three attempts against model_sndr ran before the fit was moved off the comparison levels and before the 0.05 ns step, which moves the SNDR by 0.3 to 0.7 dB.
     - Minor
     - The attempts were run again on the present fit (Real-number model, Quantization of single conversions). At 40 kohm the SNDR reads 49.87 dB at tt and 49.49 dB at ss_cold. At 34 kohm it reads 50.50 and 51.15 dB, but 49.76 dB at ff_hot, where the sine's third harmonic reaches -53.8 dBc. Two attempts count on the present fit, so the row stays open and is not shown out of reach.
     - Pending row model_sndr.

Finding on the reference source
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A large capacitance on the iref pin, such as a pad's, makes the first code after wake-up miss the wake-up row.
     - Minor
     - The datasheet and README require a source with little pin capacitance.
     - Reading both pin tables.
