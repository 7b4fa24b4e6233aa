Biltick wake-up: asleep, release with a start pending at +FS, then a request during the first window
.param avdd=3.3
* KLU solves these circuits in about two thirds of the time of the default sparse solver
.options klu
.include ../cells/biltick_analog.spice
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include harness.inc
.include logic.inc

* +FS throughout
vinp inp_source 0 0.8
vinn inn_source 0 0.6

* released at 300 ns, one request before ready and one during the first window
vsleep sleep 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vstart start 0 pwl(0 0 320n 0 320.1n {vdd} 330n {vdd} 330.1n 0 1000n 0 1000.1n {vdd} 1010n {vdd} 1010.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(avdd) i(vavdd) i(vvdd) i(viref_pin) v(sleep) v(bias_en) v(ring_run) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(xdut.ra) v(xdut.rb) v(xdut.xchan_a.p0) v(xdut.xchan_a.p1) v(xdut.xchan_a.p2) v(xdut.xchan_a.p3) v(xdut.xchan_a.p4) v(xdut.xchan_a.p5) v(xdut.xchan_a.p6) v(xdut.xchan_a.p7) v(xdut.xchan_a.p8) v(xdut.xchan_a.p9) v(xdut.xchan_a.p10) v(xdut.xchan_a.n0) v(xdut.xchan_a.n1) v(xdut.xchan_a.n2) v(xdut.xchan_a.n3) v(xdut.xchan_a.n4) v(xdut.xchan_a.n5) v(xdut.xchan_a.n6) v(xdut.xchan_a.n7) v(xdut.xchan_a.n8) v(xdut.xchan_a.n9) v(xdut.xchan_a.n10) v(xdut.xchan_b.p0) v(xdut.xchan_b.p1) v(xdut.xchan_b.p2) v(xdut.xchan_b.p3) v(xdut.xchan_b.p4) v(xdut.xchan_b.p5) v(xdut.xchan_b.p6) v(xdut.xchan_b.p7) v(xdut.xchan_b.p8) v(xdut.xchan_b.p9) v(xdut.xchan_b.p10) v(xdut.xchan_b.n0) v(xdut.xchan_b.n1) v(xdut.xchan_b.n2) v(xdut.xchan_b.n3) v(xdut.xchan_b.n4) v(xdut.xchan_b.n5) v(xdut.xchan_b.n6) v(xdut.xchan_b.n7) v(xdut.xchan_b.n8) v(xdut.xchan_b.n9) v(xdut.xchan_b.n10) v(vdd) v(xdut.xbias.rrep) @m.xdut.xbias.xmcs.msky130_fd_pr__pfet_g5v0d10v5[id]
* trapezoidal at 0.05 ns, the setting of every testbench that reads ring phases (Integration settings,
* Ring phases); the second code ends by 2.49 us
tran 0.05n 2.52u 0 0.05n

* largest voltage across a ring or tap-buffer device, from any state
meas tran stress_ra max v(xdut.ra)
meas tran stress_rb max v(xdut.rb)
meas tran stress_vdd max v(vdd)
let stress_rings = (stress_ra + stress_rb + abs(stress_ra - stress_rb))/2
let lv_stress_v = (stress_rings + stress_vdd + abs(stress_rings - stress_vdd))/2
print lv_stress_v

* largest ring top, the header replica's included
meas tran stress_replica max v(xdut.xbias.rrep)
let ring_top_v = (stress_rings + stress_replica + abs(stress_rings - stress_replica))/2
print ring_top_v

* energy of one conversion from sleep, from the release of sleep to the hold that ends the first window
let power = -(v(avdd)*i(vavdd) + v(vdd)*i(vvdd) + v(vdd)*i(viref_pin))
meas tran first_hold when v(ring_run)=0.9 fall=1
meas tran wake_energy integ power from=300n to=$&first_hold
let energy_from_sleep_pj = wake_energy*1e12
print energy_from_sleep_pj

* The tail current is read in the sink-bias leg of the bias block, four tail units on vtail under a cascode
* on vcas, because the core's devices cannot be probed once it is drawn. The leg follows both lines as the tails do.
let itail = @m.xdut.xbias.xmcs.msky130_fd_pr__pfet_g5v0d10v5[id]
linearize v(sleep) v(bias_en) v(ring_run) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(xdut.ra) v(xdut.rb) v(xdut.xchan_a.p0) v(xdut.xchan_a.p1) v(xdut.xchan_a.p2) v(xdut.xchan_a.p3) v(xdut.xchan_a.p4) v(xdut.xchan_a.p5) v(xdut.xchan_a.p6) v(xdut.xchan_a.p7) v(xdut.xchan_a.p8) v(xdut.xchan_a.p9) v(xdut.xchan_a.p10) v(xdut.xchan_a.n0) v(xdut.xchan_a.n1) v(xdut.xchan_a.n2) v(xdut.xchan_a.n3) v(xdut.xchan_a.n4) v(xdut.xchan_a.n5) v(xdut.xchan_a.n6) v(xdut.xchan_a.n7) v(xdut.xchan_a.n8) v(xdut.xchan_a.n9) v(xdut.xchan_a.n10) v(xdut.xchan_b.p0) v(xdut.xchan_b.p1) v(xdut.xchan_b.p2) v(xdut.xchan_b.p3) v(xdut.xchan_b.p4) v(xdut.xchan_b.p5) v(xdut.xchan_b.p6) v(xdut.xchan_b.p7) v(xdut.xchan_b.p8) v(xdut.xchan_b.p9) v(xdut.xchan_b.p10) v(xdut.xchan_b.n0) v(xdut.xchan_b.n1) v(xdut.xchan_b.n2) v(xdut.xchan_b.n3) v(xdut.xchan_b.n4) v(xdut.xchan_b.n5) v(xdut.xchan_b.n6) v(xdut.xchan_b.n7) v(xdut.xchan_b.n8) v(xdut.xchan_b.n9) v(xdut.xchan_b.n10) itail
wrdata wake.txt v(sleep) v(bias_en) v(ring_run) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(xdut.ra) v(xdut.rb) v(xdut.xchan_a.p0) v(xdut.xchan_a.p1) v(xdut.xchan_a.p2) v(xdut.xchan_a.p3) v(xdut.xchan_a.p4) v(xdut.xchan_a.p5) v(xdut.xchan_a.p6) v(xdut.xchan_a.p7) v(xdut.xchan_a.p8) v(xdut.xchan_a.p9) v(xdut.xchan_a.p10) v(xdut.xchan_a.n0) v(xdut.xchan_a.n1) v(xdut.xchan_a.n2) v(xdut.xchan_a.n3) v(xdut.xchan_a.n4) v(xdut.xchan_a.n5) v(xdut.xchan_a.n6) v(xdut.xchan_a.n7) v(xdut.xchan_a.n8) v(xdut.xchan_a.n9) v(xdut.xchan_a.n10) v(xdut.xchan_b.p0) v(xdut.xchan_b.p1) v(xdut.xchan_b.p2) v(xdut.xchan_b.p3) v(xdut.xchan_b.p4) v(xdut.xchan_b.p5) v(xdut.xchan_b.p6) v(xdut.xchan_b.p7) v(xdut.xchan_b.p8) v(xdut.xchan_b.p9) v(xdut.xchan_b.p10) v(xdut.xchan_b.n0) v(xdut.xchan_b.n1) v(xdut.xchan_b.n2) v(xdut.xchan_b.n3) v(xdut.xchan_b.n4) v(xdut.xchan_b.n5) v(xdut.xchan_b.n6) v(xdut.xchan_b.n7) v(xdut.xchan_b.n8) v(xdut.xchan_b.n9) v(xdut.xchan_b.n10) itail
rusage all
.endc
.end
