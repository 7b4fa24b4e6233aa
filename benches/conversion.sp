Biltick conversion: five single conversions from -FS to +FS, then -FS again
.param avdd=3.3
.include ../cells/biltick_analog.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include harness.inc
.include logic.inc

* levels -FS, -FS/2, 0, +FS/2, +FS, -FS around 0.7 V, each settled 150 ns before its start request
vinp inp_source 0 pwl(0n 0.6 1350n 0.6 1351n 0.65 2350n 0.65 2351n 0.7 3350n 0.7 3351n 0.75 4350n 0.75 4351n 0.8 5350n 0.8 5351n 0.6)
vinn inn_source 0 pwl(0n 0.8 1350n 0.8 1351n 0.75 2350n 0.75 2351n 0.7 3350n 0.7 3351n 0.65 4350n 0.65 4351n 0.6 5350n 0.6 5351n 0.8)

* awake from 50 ns, one start pulse a microsecond
vsleep sleep 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vstart start 0 pwl(0 0 502n 0 502.1n {vdd} 512n {vdd} 512.1n 0 1502n 0 1502.1n {vdd} 1512n {vdd} 1512.1n 0 2502n 0 2502.1n {vdd} 2512n {vdd} 2512.1n 0 3502n 0 3502.1n {vdd} 3512n {vdd} 3512.1n 0 4502n 0 4502.1n {vdd} 4512n {vdd} 4512.1n 0 5502n 0 5502.1n {vdd} 5512n {vdd} 5512.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(avdd) v(vdd) i(vavdd) i(vvdd) i(viref_pin) v(xdut.xvi.s1p) v(xdut.xvi.s1n)
tran 0.5n 6.45u

* active power of both rails and the reference pin over the mid-scale window
let power = -(v(avdd)*i(vavdd) + v(vdd)*i(vvdd) + v(vdd)*i(viref_pin))
meas tran power_mid avg power from=2.6u to=3.3u
let active_power_uw = power_mid*1e6
print active_power_uw

* tail and cascode headroom at +FS
let headroom_p = v(avdd) - v(xdut.xvi.s1p)
let headroom_n = v(avdd) - v(xdut.xvi.s1n)
meas tran headroom_p_min min headroom_p from=4.6u to=5.3u
meas tran headroom_n_min min headroom_n from=4.6u to=5.3u
let tail_headroom_v = (headroom_p_min + headroom_n_min - abs(headroom_p_min - headroom_n_min))/2
print tail_headroom_v

linearize v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
wrdata conversion.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
