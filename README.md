# Biltick

Biltick is a hard macro on SKY130 that reads out one compute-in-memory column. The column's differential bitline voltage drives a cross-coupled PMOS V/I converter, whose two output currents each run an 11-stage current-controlled ring oscillator. Conversion logic samples the rings' taps at 100 MHz, counts the phase each ring advances over a window of 80 cycles (0.8 us) and returns the difference as a 10-bit signed code. Between conversions the macro sleeps with every bias off.

The V/I converter and the rings run from avdd (3.3 V), the tap buffers and the logic from vdd (1.8 V). The converter, after Yadav and Sun (A 1.2 mW 67.5 dB SQDR VCO-Based Sigma-Delta ADC with Non-linearity Cancellation Technique, Section II-C), cross-connects a small PMOS pair to a large one so that the small pair cancels the large pair's third-order term.

```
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
```

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| avdd, vdd, vss | supply | 3.3 V, 1.8 V, 0 | |
| inp, inn | in | analog | Bitline pair, 0.7 V common mode, full scale +/-200 mV differential |
| iref | in | analog | 2 uA reference current into the macro, opened in sleep. It must come from a current source on vdd with little capacitance on the pin (Biltick datasheet, Operating conditions) |
| clk | in | vdd | 100 MHz conversion clock |
| rst_n | in | vdd | Asynchronous reset, active low, which puts the macro to sleep |
| sleep | in | vdd | 1 powers the analog down and aborts a window in progress |
| start | in | vdd | A rising level requests one conversion. One request is kept while a window runs, during the rest time or before ready. Held high at the end of a window, it runs the next window at once with the rings left running |
| code[9:0] | out | vdd | Two's complement code of the last window, saturated at -512 and +511, and 0 after sleep or reset |
| valid | out | vdd | One-cycle pulse with each new code, three cycles after the window's last edge |
| ready | out | vdd | Awake and settled, on the 38th rising edge of clk after sleep falls |
| accepted | out | vdd | One-cycle pulse on the edge that opens the window a request asked for |

A single conversion starts from held rings. ring_run rises on the edge that takes the window's first sample and falls 80 cycles later, and a new single window waits at least 16 cycles with the rings held, so that every ring has settled into its held state (the slower ring at +FS and ff_hot took up to 79 ns). The code is 17.6 codes per MHz of difference between ring A and ring B, and a positive input gives a positive code.

## Results

All figures below are from the whole sign-off run of commit e08b02f, made by `.ci/run` in a clean clone with an empty HOME on this machine on 2026-12-24, unless a row names another run. It ran every configuration to its end: signoff/biltick.toml ended SIGNOFF OPEN, with every failing item in `signoff/pending`, and signoff/ring_channel.toml and signoff/vi_core.toml ended SIGNOFF PASS, in 91.3 minutes and 506.6 CPU-minutes (user and system time of `.ci/run`). The design is that of commit 9be83c9, whose whole run read the same figures. The project's CI of commit 76af739, on the same design, ended SIGNOFF FAIL on the planted fault circuit_replica_feed, which is now listed as a miss. Every testbench that reads ring phases or ring-edge currents integrates trapezoidally at a maximum step of 0.05 ns, and the power-down testbench with gear at 8 ns (Integration settings, in doc/). In every transistor testbench the V/I core and both ring channels are their extracted layouts (parasitic capacitance only), listed as "extracted core and channels", and the bias, the level shifters and the logic's output buffers are transistor schematics with estimated wire loads between the blocks; signoff's own tables label such a mixed netlist "schematic". The model rows come from the real-number model, fitted at each corner to block simulations of that corner. Corners are tt (1.8 V, 3.3 V, 27 C), ss_cold (1.71 V, 3.0 V, 0 C) and ff_hot (1.89 V, 3.6 V, 85 C). The datasheet (doc/datasheet.rst) gives the same figures with the operating modes, timing and plots.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| Codes at -FS, -FS/2, 0, +FS/2, +FS, then -FS | | -208 -104 0 104 208 -208 | -185 -92 0 92 185 -185 | -238 -120 0 120 238 -238 | extracted core and channels | |
| Smallest step between adjacent levels of five (codes) | at least 60 | 104 | 92 | 118 | extracted core and channels | met |
| Span from -FS to +FS (codes) | at least 256 | 416 | 370 | 476 | extracted core and channels | met |
| Endpoint INL (LSB) | at most 2 | 0 | 0.5 | 1.0 | extracted core and channels | met |
| Active power, both rails, logic excluded (uW) | at most 280 | 163.8 |  |  | extracted core and channels | met |
| V/I third harmonic, 400 mVpp at 1 MHz (dBc) | at most -54, stretch -66 | -65.31 | -68.80 | -61.03 | extracted core and channels | met, stretch missed at tt by 0.69 dB (within 0.04 dB over step, reltol and record) |
| Spectral floor under the third harmonic (dB) | at least 10 | 54.7 | 32.9 | 57.6 | extracted core and channels | met |
| V/I offset sigma, 50 mismatch samples (mV) | at most 3 | 2.41 | | | extracted core and channels | met |
| Power-down current, both rails and the iref pin (nA) | at most 300, stretch 100 | 4.7 | 5.1 | 10.7 | extracted core and channels | met |
| Wake-up to a code within 2 LSB of settled (us) | at most 1.5 | 1.22 | 1.22 | 1.22 | extracted core and channels | met |
| Rings starting latched or in common mode | 0 | 0 | 0 | 0 | extracted core and channels | met |
| Tail current error when the first window opens (%) | at most 0.5 | 0.18 | 0.19 | 0.29 | extracted core and channels | met |
| Requests of the wake sequence without a code | 0 | 0 | 0 | 0 | extracted core and channels | met |
| Highest ring frequency at full scale (MHz) | below 50 | 31.3 | 28.9 | 33.3 | extracted core and channels | met |
| Repeated single conversion (codes) | 0 | 0 | 0 | 0 | extracted core and channels | met |
| Largest departure at small inputs of both signs from the line through +/-16 mV (LSB) | at most 0.25 | 0.6495 | 0.2926 | 0.3594 | extracted core and channels | missed at every corner, pending |
| Gain through +/-0.3 mV against the gain through +/-16 mV | | 3.05 | 0.93 | 0.57 | extracted core and channels | |
| Repeated single conversion, phase (LSB) | at most 0.05 | 0.0005 | 0.0039 | 0.0045 | extracted core and channels | met |
| Tail and cascode headroom at +FS (V) | at least 0.75 | 1.45 | 1.06 | 1.89 | extracted core and channels | met |
| Header replica feed headroom at +FS (V) | at least 0.2 | 1.00 | 0.40 | 1.74 | extracted core and channels | met |
| Header replica top over the faster ring's top at full scale (V) | at least 0.08 | 0.34 | 0.44 | 0.16 | extracted core and channels | met |
| Largest voltage on a 1.8 V device, waking and converting (V) | at most 1.98 | 1.80 | 1.71 | 1.89 | extracted core and channels | met |
| Largest ring or replica top, waking and converting (V) | at most 1.98 | 1.28 | 1.46 | 1.10 | extracted core and channels | met |
| Largest voltage on a 1.8 V device, entering sleep and asleep (V) | at most 1.98 | 1.80 | 1.71 | 1.89 | extracted core and channels | met |
| Largest ring or replica top, entering sleep and asleep (V) | at most 1.98 | 1.26 | 1.44 | 0.99 | extracted core and channels | met |
| Codes of the model at the five levels | | -209 -104 0 104 209 | -186 -93 0 93 186 | -238 -120 0 120 238 | model | |
| Largest difference, model against transistors, five levels (LSB) | at most 2 | 1 | 1 | 0 | model, extracted core and channels | met |
| Span of a ramp of 4096 levels, -FS to +FS (codes) | at least 256 | 418 | 372 | 476 | model | met |
| Endpoint INL over the ramp, code density (LSB) | at most 2 | 0.71 | 0.60 | 0.70 | model | met |
| Largest DNL over the ramp (LSB), missing codes | | 1.04, 18 | 1.00, 10 | 1.00, 30 | model | |
| SNDR of 1024 single conversions of a full-scale sine (dB) | at least 49.9 | 51.37 | 50.60 | 52.32 | model | met |
| Failures of the logic testbench around the model | 0 | 0 | | | RTL | met |
| Unknown outputs after reset, Icarus | 0 | 0 | | | RTL | met |
| Worst setup slack, slow and fast libraries, 5 % derate (ns) | at least 0 | 0.97 | | | routed logic | met |
| Worst hold slack, slow and fast libraries, 5 % derate (ns), removal checks included | at least 0 | 0.12 | | | routed logic | met |
| Hold slack of the data pins alone (ns) | | 0.19 | | | routed logic | |
| Worst recovery slack of the synchronised resets (ns) | at least 0 | 7.07 | | | routed logic | met |
| Worst removal slack of the synchronised resets (ns) | at least 0 | 0.12 | | | routed logic | met |
| Detailed-routing violations | 0 | 0 | | | routed logic | met |
| Settling of the ring-top current difference, core alone (ns) | at most 160 | 42.4 | 41.4 | 45.9 | extracted core, fixed ring loads | met |
| Ring frequency of the channel alone at zero input (MHz) | 22 to 29 | 25.51 | 23.87 | 26.66 | extracted channel | met |
| DRC errors of the drawn core and channel, KLayout deck and Magic rules | 0 | 0 | | | layout | met |
| LVS of the drawn core and channel | match | match | | | layout | met |

The drawn ring channel's first extraction lowered the ring gain by about a quarter, so its stage lost its latch nfets and got shorter forward nfets (failure note on the ring gain lost to the drawn wiring). The drawn rings now run at 25.5 MHz at the ring current of zero input at tt, and the span is larger than with the schematic rings (316, 300 and 350 codes before). The logic rows have no process corner and are listed under tt, and the flow times the kit's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries in one run. The crossings of the specification's ranges and the mismatch records are run outside CI and recorded in doc/ (Crossings of the specification's ranges, Mismatch records). Only the ring pair record and the crossings of the conversion and small-input testbenches were made with the drawn ring channels; the others are stale.

## Drawn blocks

Two blocks are drawn in Magic from the kit's device generators, and every testbench of the macro simulates their extractions (parasitic capacitance only), with the bias, the level shifters and the logic's bridges as transistor schematics.

The V/I core, with its tails, unit resistors, sinks and headers, is drawn by `layout/vi_core.tcl`, 132.5 um by 78.7 um. Each pair device is split into two halves in wells of their own, tied to its source, and the eight wells share one centroid. R1 and R2 units are interleaved in one array with dummies at its ends, and the tail units sit in one array with dummies. `signoff/vi_core.toml` holds the core to zero DRC errors in the kit's KLayout deck and in Magic's rules, to an LVS match, and to a settling time of the ring-top current difference within 160 ns at every corner on its extraction, with its header and fixed ring loads.

The ring channel, one 11-stage ring with its hold switches and 11 tap buffers, is drawn by `layout/ring_channel.tcl`, 73.1 um by 40.6 um, and serves both rings. The stages lie in two folded rows, so that every ring node runs about one stage pitch and the loop closes without a long wire. The ring's pfets sit in a well on the ring top, and the tap buffers in wells of their own on vdd with their own ties. `signoff/ring_channel.toml` holds the channel to zero DRC errors, an LVS match, and its ring frequency at the mid-scale current, fed through a header, within 22 to 29 MHz at every corner. The bias block's header replica keeps the ring_stage schematic, and the channel's extraction is flat. Both drawn blocks are described in their own pages (Drawn V/I core and Drawn ring channel, in doc/).

![vi_core layout](doc/vi_core_layout.png)

![ring channel layout](doc/ring_channel_layout.png)

## Real-number model, logic testbench and flow

`model/biltick_model.sv` models the converter, header, sinks, rings and tap buffers with real numbers and drives the real biltick_ctrl through its 22 taps. Its parameters are fitted at each corner to a DC transfer of the extracted converter and to the rings released at six fit levels, which lie between and beyond the five levels of the conversion testbench and never at them. The signoff bench `conversion` simulates the whole transistor circuit once a corner, fits the model at the same corner, compares the model's codes with the five transistor codes and runs the model's ramp and sine for its full-code linearity and SNDR. The bench `model_fullcode` runs the same fit and the ramp and sine alone at tt, as the short target of the model's planted fault (Real-number model, in doc/). `make model` builds the model's Verilator testbench once for every run. The bench `logic` runs a self-checking Verilator testbench of biltick_ctrl around the model and an Icarus reset test, and the bench `flow` runs the stock OpenROAD flow on biltick_ctrl for sky130hd and reads its slack and routing reports. Five planted faults (`tests/faults/`) are run in the whole run. Four are caught: 25 fF added from the top netlist to every ring node of both drawn channels (row model_span_typical, so its run needs only the bench model_fullcode at tt), a window one cycle short (row logic_bench), a header finger whose source the ra line of the drawn core no longer reaches (LVS of vi_core), and a ring stage's drain via left out of the drawn channel (LVS of ring_channel). The fifth, a header replica feed drawn at a quarter width, is no longer caught by its row header_margin since the ring stage lost its latch nfets: it leaves 0.084 V at ff_hot against the bound of 0.08 V. It is kept unchanged and listed in `signoff/pending` as a miss.

## Building and checking

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE, Verilator, Icarus Verilog, Magic, Netgen and KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, Python 3 with NumPy and pytest (matplotlib for the datasheet's plots), and `signoff`, the sign-off command installed on the design machines. `signoff` judges every figure against the locked limits in `signoff/biltick.limits.toml`, which the project keeps as an unchanged copy. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the logic's d_cosim library and the model's testbench, draws the core, and runs the conversion testbench at the typical corner, printing the transistor and model codes |
| `make test` | Runs the measurement tests with pytest, draws the core, builds the logic and the model, then runs `signoff run` on every configuration in `signoff/` (the whole macro in `signoff/biltick.toml`, the drawn core's DRC, LVS and extraction in `signoff/vi_core.toml`), then prints `signoff/pending` |
| `make conversion CORNER=ss_cold` | The conversion testbench at one corner |
| `make model` | Builds the model's Verilator testbench into `build/model_sim`, which every model testbench of a run uses |
| `make layout` | Draws the V/I core and the ring channel with Magic into `build/layout/vi_core.gds` and `build/layout/ring_channel.gds` |
| `make layout_png` | Redraws the layout plots `doc/vi_core_layout.png` and `doc/ring_channel_layout.png` (needs `PYTHON_EXE` with the klayout module) |
| `make ring_gain` | The ring gain record at the three corners (outside CI) |
| `make crossings` | Each block's shortest testbench, the conversion and the small-input testbenches at the crossings of the specification's ranges (outside CI), recorded in `doc/crossings.rst` |
| `make mismatch` | Ring pair, V/I linearity, wake-up, small inputs and the whole chain's offset at zero input over fixed-seed mismatch samples at tt (outside CI), recorded in `doc/mismatch.rst` |
| `make noise` | Estimates of the converter's input-referred noise and the rings' jitter from .noise at the three corners (outside CI), recorded in `doc/noise.rst` |
| `make cancellation` | V/I linearity with and without the small pair, on a patched copy of the schematic core, at the three corners (outside CI), recorded in `doc/cancellation.rst` (Third-order cancellation of the V/I converter) |
| `make rails` | The small-input testbench with the supplies and ground fed through a resistive grid at tt (outside CI), recorded in `doc/crossings.rst` |
| `make model_records` | The model's ramp and sine at the three corners, nominal and over 20 ring mismatch draws, from the parameter files of the last whole run (outside CI), recorded in `doc/model.rst` |
| `make flow` | The stock OpenROAD flow on biltick_ctrl for sky130hd into `build/flow` (the flow's own `make lvs` fails as installed and is left out) |
| `python3 doc/plots.py --run build/signoff/biltick --out doc` | Redraws the datasheet's plots from the run folders of a whole run |

`.ci/run` installs what the checks use and calls `make test`. The project holds the whole run to 230 CPU-minutes on 8 cores, and the specification aims it at 30 minutes. With both ring channels extracted it misses both: the whole run of commit e08b02f took 91.3 minutes and 506.6 CPU-minutes (504.5 user, 2.1 system) on this machine, and the project's CI of commit 76af739 took 96.4 minutes and 547.8 CPU-minutes. The whole run of commit 464b82c, with the channels still schematics, took 26.9 minutes and 143.5 CPU-minutes. Both misses are listed in `signoff/pending` (ci_cpu_budget, ci_time_aim). On a machine of two cores the present run would take more than CI's 120 minutes.

The table gives each testbench's ngspice time in the whole run of commit e08b02f, eight testbenches at a time on 8 cores: the analysis and netlist time that `rusage all` reports at the end of every deck, added over the decks of a command testbench and over the samples of vi_offset. `python3 -m measure.bench_times build/signoff/biltick/spec` prints it from a run folder. Its total is 28,285 s (471 CPU-minutes). The older design's ring_frequency at tt took 151 s on this machine on 2026-12-23 against 65 s in the run of commit 464b82c, so a slower machine may account for part of the rise.

| Testbench | tt (s) | ss_cold (s) | ff_hot (s) | What runs |
|---|---|---|---|---|
| conversion | 3379 | 3402 | 3356 | whole circuit, five levels and the repeat (6.87 us), with the model's DC transfer and ring release |
| small_input | 2902 | 2839 | 2776 | whole circuit, eight small levels after the bias has settled (8.87 us) |
| vi_linearity | 1312 | 1384 | 1368 | converter, header and rings, three periods and the ramps (3.21 us recorded) |
| wake | 869 | 872 | 837 | whole circuit from sleep to the second code (2.52 us) |
| vi_offset | 1287 | | | 50 mismatch samples of a three-point DC transfer |
| model_fullcode | 1057 | | | the model's DC transfer and ring release alone |
| ring_frequency | 169 | 138 | 165 | converter, header and rings at +FS and -FS, 2 ns step |
| power_down | 63 | 61 | 52 | macro awake, running and asleep, gear at 8 ns |
| planted faults | | | | circuit_replica_feed 161, 134 and 182 s (ring_frequency at three corners); the faults took 833 s of wall time in all, circuit_ring_load (model_fullcode at tt) the longest |

The time goes into the devices' evaluation at every step, not into the extraction's many small capacitances: a copy of ring_frequency at tt with every extracted capacitance under 0.1 fF dropped (0.5 % of the channel's capacitance) ran in 128 s against 138 s as extracted, on 2026-12-23. The drawn blocks' own runs took under a minute each in the whole run of commit e08b02f. The logic testbench took about 48 s and the flow about 150 s of wall time in the whole run of commit 1287e72 (not timed since). The rest of the CPU-minutes is signoff's netlisting and extraction, the builds and pytest.

## Open items

Every item below stands in `signoff/pending`, which `make test` prints, so the verdict of a whole run is `SIGNOFF OPEN`, not `SIGNOFF PASS`.

- The small-input testbench reads largest departures of 0.6495, 0.2926 and 0.3594 LSB at tt, ss_cold and ff_hot in the whole run of commit 9be83c9, against the 0.25 LSB that the project holds it to; the design before the channels were drawn and the ring stage changed read 0.086, 0.317 and 0.042 LSB (whole run of commit 464b82c), so the row, met at tt and ff_hot before, is missed there now. The cause is the tap buffers. With the drawn channel at tt the ring nodes' crossings stay even within 0.1 of a step, but each tap switches only when its rising ring node reaches about 0.77 V, and its output falls about 2.2 ns later than it rises after the crossings (1.78 ns a step), because the fall waits for drain_p to rise through its limiter. Stronger limiters even the edges at tt and ss_cold but leave the taps missing edges at ff_hot at the lowest ring current, a low-threshold input pair moves both limits together, and a set-reset latch on the two drains waits for the same slow rise. With the three recorded attempts before, the row stays open. A study on the extracted netlist with the output inverter replaced by a NOR set-reset latch, set by drain_n and reset by drain_p, so that both output edges follow a drain's rise, brings the two delays within 0.16 ns of each other at every corner; it is not drawn yet, and the small-input testbench has not run with it (failure note "Uneven tap steps at small inputs", section With the drawn channels).
- The planted fault circuit_replica_feed (the header replica feed at a quarter width) no longer fails header_margin: it leaves 0.279, 0.383 and 0.084 V at tt, ss_cold and ff_hot against 0.08 V. It is kept unchanged as a listed miss.
- The whole run is over its CPU budget and the specification's aim of 30 minutes (506.6 against 230 CPU-minutes, and 91.3 minutes, in the whole run of commit e08b02f), and nothing has been cut yet.
- The ring pair record on the drawn channels reads a code difference sigma of 7.77 codes over 20 mismatch samples at tt, against the 2.3 codes that the project holds it to and 1.78 codes with the former ring stage. The spread is the present stage's own (the same share of the frequency on its schematic), about 7.5 mV at the input beside the converter's 2.41 mV (row vi_offset) (Mismatch records, Ring pair).
- The crossings of the conversion and small-input testbenches were rerun on the drawn channels (Crossings of the specification's ranges): every conversion row is met, and small_input reads 0.703, 0.566 and 0.409 LSB at ff_hot_low, ff_cold_rc_high and ss_cold_rc_low, missed as at the sign-off corners.
- The other records outside CI (the other crossings, the other mismatch records, ring gain, supply grid, whole-chain offset and cancellation) were made before the ring channels were drawn and their stage changed, so they are stale.
- Over five mismatch samples of the wake testbench at tt, the tail current was 0.94 to 4.54 % from its settled value when the first window opened (0.11 % without mismatch in that record, 0.18 % in the whole run of commit 1287e72), because the boost diode units settle on their own mismatched level. The record was made on 2026-12-22 on an earlier design and has not been rerun (Mismatch records).
- The stretch third harmonic at tt (-66 dBc) is missed by 0.69 dB on the extracted core (-65.31 dBc, within 0.04 dB over halvings of step and reltol and over the record's start). The static third order of the converter is at its null for the present ratios.
- Over ten mismatch samples of the linearity testbench at tt, the third harmonic read -62.73 to -72.14 dBc with the spectral floor less than 10 dB under it in five samples. That record was read with the earlier plain fit over five periods, which the ring edges at the record's ends disturb, and has not been rerun with the ramped fit (Mismatch records).
