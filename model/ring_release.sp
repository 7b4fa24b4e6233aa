Biltick model parameters: both rings released from their held state at the five input levels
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
foreach level -0.2 -0.1 0 0.1 0.2
  let positive = 0.7 + $level/2
  let negative = 0.7 - $level/2
  alter vinp dc = $&positive
  alter vinn dc = $&negative
  tran 0.2n 255n
  wrdata ring_release_{$level}.txt v(ring_run_source) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) xvi:ra#branch xvi:rb#branch
end
.endc
.end
