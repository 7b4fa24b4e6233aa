Biltick ring frequency: both rings at +FS, then at -FS
.param avdd=3.3
.include ../cells/biltick_analog.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include harness.inc
.include static_controls.inc

* +FS until 1.6 us, then -FS
vinp inp_source 0 pwl(0 0.8 1.6u 0.8 1.601u 0.6)
vinn inn_source 0 pwl(0 0.6 1.6u 0.6 1.601u 0.8)

* awake from the start with the fast bias, rings running from 400 ns
vbias_en bias_en_source 0 {vdd}
vbias_fast bias_fast_source 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
vring_run ring_run_source 0 pwl(0 0 400n 0 400.1n {vdd})

.control
set num_threads=1
save v(ta0) v(tb0) v(avdd) v(xdut.vhdr)
tran 1n 2.9u

* five periods of each ring in each state
meas tran period_a_pos trig v(ta0) val=0.9 rise=1 td=0.9u targ v(ta0) val=0.9 rise=6 td=0.9u
meas tran period_b_pos trig v(tb0) val=0.9 rise=1 td=0.9u targ v(tb0) val=0.9 rise=6 td=0.9u
meas tran period_a_neg trig v(ta0) val=0.9 rise=1 td=2.2u targ v(ta0) val=0.9 rise=6 td=2.2u
meas tran period_b_neg trig v(tb0) val=0.9 rise=1 td=2.2u targ v(tb0) val=0.9 rise=6 td=2.2u
let fast_pos = 5/((period_a_pos + period_b_pos - abs(period_a_pos - period_b_pos))/2)
let fast_neg = 5/((period_a_neg + period_b_neg - abs(period_a_neg - period_b_neg))/2)
let fmax_mhz = (fast_pos + fast_neg + abs(fast_pos - fast_neg))/2*1e-6
print fmax_mhz

* header replica feed at +FS
let feed = v(avdd) - v(xdut.vhdr)
meas tran vhdr_headroom_v min feed from=0.9u to=1.6u
.endc
.end
