Biltick model parameters: both rings released from their held state at the fit levels
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../benches/analog_parts.inc
.include ../benches/static_controls.inc

* differential input around 0.7 V, one level a run
vinp inp_source 0 0.7
vinn inn_source 0 0.7

* awake and settled, rings released at 5 ns through the kit buffers as the logic would
vbias_en bias_en_source 0 {vdd}
vbias_fast bias_fast_source 0 0
vring_run ring_run_source 0 pwl(0 0 5n 0 5.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ring_run_source) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) xvi:ra#branch xvi:rb#branch
* The inner four fit levels lie midway between the five comparison levels of the transistor reference,
* so the model is judged between its own fit points. The outer two lie 25 mV beyond full scale, so the ring
* currents at -FS and +FS are interpolated. Outer levels 50 mV beyond left the frequency's quadratic in
* current a largest residual of 0.11 % at tt, against 0.065 % here (model_fullcode runs, 2026-12-22).
foreach level -0.225 -0.15 -0.05 0.05 0.15 0.225
  let positive = 0.7 + $level/2
  let negative = 0.7 - $level/2
  alter vinp dc = $&positive
  alter vinn dc = $&negative
  * trapezoidal at 0.05 ns, as in every testbench that reads ring phases (Integration settings, Ring phases)
  tran 0.05n 255n 0 0.05n
  wrdata ring_release_{$level}.txt v(ring_run_source) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) xvi:ra#branch xvi:rb#branch
end
rusage all
.endc
.end
