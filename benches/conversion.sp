Biltick conversion: five single conversions from -FS to +FS, then -FS again
* KLU solves these circuits in about two thirds of the time of the default sparse solver
.options klu
.include ../cells/biltick_analog.spice
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include harness.inc
.include logic.inc

* levels -FS, -FS/2, 0, +FS/2, +FS, -FS around 0.7 V, each settled 150 ns before its start request
vinp inp_source 0 pwl(0n 0.6 1850n 0.6 1851n 0.65 2850n 0.65 2851n 0.7 3850n 0.7 3851n 0.75 4850n 0.75 4851n 0.8 5850n 0.8 5851n 0.6)
vinn inn_source 0 pwl(0n 0.8 1850n 0.8 1851n 0.75 2850n 0.75 2851n 0.7 3850n 0.7 3851n 0.65 4850n 0.65 4851n 0.6 5850n 0.6 5851n 0.8)

* awake from 50 ns, one start pulse a microsecond from 1 us
* The first request waits until the bias has settled at every corner, because the wake testbench covers the wake-up itself.
vsleep sleep 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vstart start 0 pwl(0 0 1002n 0 1002.1n {vdd} 1012n {vdd} 1012.1n 0 2002n 0 2002.1n {vdd} 2012n {vdd} 2012.1n 0 3002n 0 3002.1n {vdd} 3012n {vdd} 3012.1n 0 4002n 0 4002.1n {vdd} 4012n {vdd} 4012.1n 0 5002n 0 5002.1n {vdd} 5012n {vdd} 5012.1n 0 6002n 0 6002.1n {vdd} 6012n {vdd} 6012.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(ring_run) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(avdd) v(vdd) i(vavdd) i(vvdd) i(viref_pin) v(xdut.xvi.s1p) v(xdut.xvi.s1n)
* Trapezoidal integration at 0.05 ns is the cheapest setting whose halving moved no ring phase by
* 0.025 LSB (at most 0.005 LSB here at ff_hot), where 0.1 ns moved the ring release by 0.06 LSB
* (Integration settings, Ring phases). The sixth code is out by 6.84 us.
tran 0.05n 6.87u 0 0.05n

* active power of both rails and the reference pin over the mid-scale window
let power = -(v(avdd)*i(vavdd) + v(vdd)*i(vvdd) + v(vdd)*i(viref_pin))
meas tran power_mid avg power from=3.1u to=3.8u
let active_power_uw = power_mid*1e6
print active_power_uw

* energy of the mid-scale window alone, from the rings' release to their hold
meas tran mid_release when v(ring_run)=0.9 rise=3
meas tran mid_hold when v(ring_run)=0.9 fall=3
meas tran window_energy integ power from=$&mid_release to=$&mid_hold
let energy_window_pj = window_energy*1e12
print energy_window_pj

* tail and cascode headroom at +FS
let headroom_p = v(avdd) - v(xdut.xvi.s1p)
let headroom_n = v(avdd) - v(xdut.xvi.s1n)
meas tran headroom_p_min min headroom_p from=5.1u to=5.8u
meas tran headroom_n_min min headroom_n from=5.1u to=5.8u
let tail_headroom_v = (headroom_p_min + headroom_n_min - abs(headroom_p_min - headroom_n_min))/2
print tail_headroom_v

* tap edges at the simulator's own time points, for the phase at each window's last sample
wrdata conversion_taps.txt v(clk) v(ring_run) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10)

linearize v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
wrdata conversion.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
rusage all
.endc
.end
