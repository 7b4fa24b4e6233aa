Biltick wake-up: asleep, release with a start pending at +FS, then three more requests during windows
.param avdd=3.3
.include ../cells/biltick_analog.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include harness.inc
.include logic.inc

* +FS throughout
vinp inp_source 0 0.8
vinn inn_source 0 0.6

* released at 300 ns, one request before ready and one during each of the first three windows
vsleep sleep 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vstart start 0 pwl(0 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0 1000n 0 1000.1n {vdd} 1010n {vdd} 1010.1n 0 1900n 0 1900.1n {vdd} 1910n {vdd} 1910.1n 0 2800n 0 2800.1n {vdd} 2810n {vdd} 2810.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sleep) v(bias_en) v(ring_run) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(xdut.ra) v(xdut.rb) v(xdut.pa0) v(xdut.pa1) v(xdut.pa2) v(xdut.pa3) v(xdut.pa4) v(xdut.pa5) v(xdut.pa6) v(xdut.pa7) v(xdut.pa8) v(xdut.pa9) v(xdut.pa10) v(xdut.na0) v(xdut.na1) v(xdut.na2) v(xdut.na3) v(xdut.na4) v(xdut.na5) v(xdut.na6) v(xdut.na7) v(xdut.na8) v(xdut.na9) v(xdut.na10) v(xdut.pb0) v(xdut.pb1) v(xdut.pb2) v(xdut.pb3) v(xdut.pb4) v(xdut.pb5) v(xdut.pb6) v(xdut.pb7) v(xdut.pb8) v(xdut.pb9) v(xdut.pb10) v(xdut.nb0) v(xdut.nb1) v(xdut.nb2) v(xdut.nb3) v(xdut.nb4) v(xdut.nb5) v(xdut.nb6) v(xdut.nb7) v(xdut.nb8) v(xdut.nb9) v(xdut.nb10) v(vdd) @m.xdut.xvi.xmc1p.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 0.5n 4.5u

* largest voltage across a ring or tap-buffer device, from any state
meas tran stress_ra max v(xdut.ra)
meas tran stress_rb max v(xdut.rb)
meas tran stress_vdd max v(vdd)
let stress_rings = (stress_ra + stress_rb + abs(stress_ra - stress_rb))/2
let lv_stress_v = (stress_rings + stress_vdd + abs(stress_rings - stress_vdd))/2
print lv_stress_v

let itail = @m.xdut.xvi.xmc1p.msky130_fd_pr__pfet_g5v0d10v5[id]
linearize v(sleep) v(bias_en) v(ring_run) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(xdut.ra) v(xdut.rb) v(xdut.pa0) v(xdut.pa1) v(xdut.pa2) v(xdut.pa3) v(xdut.pa4) v(xdut.pa5) v(xdut.pa6) v(xdut.pa7) v(xdut.pa8) v(xdut.pa9) v(xdut.pa10) v(xdut.na0) v(xdut.na1) v(xdut.na2) v(xdut.na3) v(xdut.na4) v(xdut.na5) v(xdut.na6) v(xdut.na7) v(xdut.na8) v(xdut.na9) v(xdut.na10) v(xdut.pb0) v(xdut.pb1) v(xdut.pb2) v(xdut.pb3) v(xdut.pb4) v(xdut.pb5) v(xdut.pb6) v(xdut.pb7) v(xdut.pb8) v(xdut.pb9) v(xdut.pb10) v(xdut.nb0) v(xdut.nb1) v(xdut.nb2) v(xdut.nb3) v(xdut.nb4) v(xdut.nb5) v(xdut.nb6) v(xdut.nb7) v(xdut.nb8) v(xdut.nb9) v(xdut.nb10) itail
wrdata wake.txt v(sleep) v(bias_en) v(ring_run) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(xdut.ra) v(xdut.rb) v(xdut.pa0) v(xdut.pa1) v(xdut.pa2) v(xdut.pa3) v(xdut.pa4) v(xdut.pa5) v(xdut.pa6) v(xdut.pa7) v(xdut.pa8) v(xdut.pa9) v(xdut.pa10) v(xdut.na0) v(xdut.na1) v(xdut.na2) v(xdut.na3) v(xdut.na4) v(xdut.na5) v(xdut.na6) v(xdut.na7) v(xdut.na8) v(xdut.na9) v(xdut.na10) v(xdut.pb0) v(xdut.pb1) v(xdut.pb2) v(xdut.pb3) v(xdut.pb4) v(xdut.pb5) v(xdut.pb6) v(xdut.pb7) v(xdut.pb8) v(xdut.pb9) v(xdut.pb10) v(xdut.nb0) v(xdut.nb1) v(xdut.nb2) v(xdut.nb3) v(xdut.nb4) v(xdut.nb5) v(xdut.nb6) v(xdut.nb7) v(xdut.nb8) v(xdut.nb9) v(xdut.nb10) itail
.endc
.end
