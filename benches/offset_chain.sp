Biltick whole-chain offset: one single conversion from the held state at zero differential input
.param avdd=3.3
* KLU solves these circuits in about two thirds of the time of the default sparse solver
.options klu
.include ../cells/biltick_analog.spice
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include harness.inc
.include logic.inc

* both inputs at the 0.7 V common mode
vinp inp_source 0 0.7
vinn inn_source 0 0.7

* awake from 50 ns, one request at 1 us
* The request waits until the bias has settled at every corner, as the conversion testbench's first
* does, so that the window reads the settled offset and not the tail still converging from the wake-up.
vsleep sleep 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vstart start 0 pwl(0 0 1002n 0 1002.1n {vdd} 1012n {vdd} 1012.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(ring_run) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
* trapezoidal at 0.05 ns, the setting of every testbench that reads ring phases (Integration settings,
* Ring phases); the code is out by 1.84 us
tran 0.05n 1.87u 0 0.05n
wrdata offset_chain_taps.txt v(clk) v(ring_run) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10)
linearize v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
wrdata offset_chain.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
rusage all
.endc
.end
