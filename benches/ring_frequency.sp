Biltick ring frequency: both rings at +FS, then at -FS
.param avdd=3.3
.include ../cells/biltick_analog.spice
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include harness.inc
.include static_controls.inc

* +FS until 1.15 us, then -FS
vinp inp_source 0 pwl(0 0.8 1.15u 0.8 1.151u 0.6)
vinn inn_source 0 pwl(0 0.6 1.15u 0.6 1.151u 0.8)

* awake from the start with the fast bias, rings running from 400 ns
vbias_en bias_en_source 0 {vdd}
vbias_fast bias_fast_source 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
vring_run ring_run_source 0 pwl(0 0 400n 0 400.1n {vdd})

.control
set num_threads=1
save v(ta0) v(tb0) v(avdd) v(xdut.vhdr) v(xdut.ra) v(xdut.rb) v(xdut.xbias.rrep)
* A ring top settles within tens of ns of a current step, so 300 ns follow the release and the
* input step, and 450 ns hold five periods of the slower ring at ss_cold, where it runs near 15 MHz.
* Trapezoidal at 2 ns moved no figure by more than 0.6 % with its step or reltol halved (Integration
* settings, Idle and wake figures).
tran 2n 1.9u 0 2n

* five periods of each ring in each state
meas tran period_a_pos trig v(ta0) val=0.9 rise=1 td=0.7u targ v(ta0) val=0.9 rise=6 td=0.7u
meas tran period_b_pos trig v(tb0) val=0.9 rise=1 td=0.7u targ v(tb0) val=0.9 rise=6 td=0.7u
meas tran period_a_neg trig v(ta0) val=0.9 rise=1 td=1.45u targ v(ta0) val=0.9 rise=6 td=1.45u
meas tran period_b_neg trig v(tb0) val=0.9 rise=1 td=1.45u targ v(tb0) val=0.9 rise=6 td=1.45u
let fast_pos = 5/((period_a_pos + period_b_pos - abs(period_a_pos - period_b_pos))/2)
let fast_neg = 5/((period_a_neg + period_b_neg - abs(period_a_neg - period_b_neg))/2)
let fmax_mhz = (fast_pos + fast_neg + abs(fast_pos - fast_neg))/2*1e-6
print fmax_mhz

* header replica feed at +FS
let feed = v(avdd) - v(xdut.vhdr)
meas tran vhdr_headroom_v min feed from=0.7u to=1.15u

* header gate drive margin, replica top over each ring top at both full scales
* The header starves a ring once its top needs more than the replica top, because the header
* fingers then need more gate drive than the replica finger gets from vhdr.
let margin_a = v(xdut.xbias.rrep) - v(xdut.ra)
let margin_b = v(xdut.xbias.rrep) - v(xdut.rb)
meas tran margin_a_pos avg margin_a from=0.7u to=1.15u
meas tran margin_b_pos avg margin_b from=0.7u to=1.15u
meas tran margin_a_neg avg margin_a from=1.45u to=1.9u
meas tran margin_b_neg avg margin_b from=1.45u to=1.9u
let margin_pos = (margin_a_pos + margin_b_pos - abs(margin_a_pos - margin_b_pos))/2
let margin_neg = (margin_a_neg + margin_b_neg - abs(margin_a_neg - margin_b_neg))/2
let header_margin_v = (margin_pos + margin_neg - abs(margin_pos - margin_neg))/2
print header_margin_v
rusage all
.endc
.end
