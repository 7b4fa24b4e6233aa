Biltick power-down: awake and running, then asleep, supply currents taken from the transient
.param avdd=3.3
.include ../cells/biltick_analog.spice
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include harness.inc
.include static_controls.inc

* mid-scale input
vinp inp_source 0 0.7
vinn inn_source 0 0.7

* awake with the fast bias, rings running from 400 ns, asleep from 600 ns
vbias_en bias_en_source 0 pwl(0 {vdd} 600n {vdd} 600.1n 0)
vbias_fast bias_fast_source 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
vring_run ring_run_source 0 pwl(0 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0)

.control
set num_threads=1
save v(xdut.ra) v(xdut.rb) v(xdut.xbias.rrep) v(vdd) i(vavdd) i(vvdd) i(viref_pin)
* Trapezoidal integration rings on the idle supply currents by several uA from point to point, so this
* testbench takes gear. At 8 ns halving the step moved the sleep current by at most 0.23 % and halving
* reltol by 0.97 % (Integration settings, Idle and wake figures). The options in force are printed
* after the analysis, because before it ngspice prints its default method.
option method=gear
tran 8n 3u 0 8n
option

* both rails and the reference pin, asleep
let supply = -(i(vavdd) + i(vvdd) + i(viref_pin))
let pin = -i(viref_pin)
meas tran sleep_current avg supply from=2.5u to=3u
meas tran pin_current avg pin from=2.5u to=3u
let sleep_na = sleep_current*1e9
let iref_na = pin_current*1e9
print sleep_na iref_na

* ring tops and replica top, entering sleep and asleep
meas tran top_ra max v(xdut.ra) from=600n to=3u
meas tran top_rb max v(xdut.rb) from=600n to=3u
meas tran top_rrep max v(xdut.xbias.rrep) from=600n to=3u
let top_rings = (top_ra + top_rb + abs(top_ra - top_rb))/2
let ring_top_v = (top_rings + top_rrep + abs(top_rings - top_rrep))/2
print ring_top_v

* largest voltage across a 1.8 V device of the rings, the replica or the tap buffers
meas tran stress_vdd max v(vdd)
let lv_stress_v = (ring_top_v + stress_vdd + abs(ring_top_v - stress_vdd))/2
print lv_stress_v
rusage all
.endc
.end
