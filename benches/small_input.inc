* levels +0.3, -16, -0.3, +1.2, -3.2, +16 mV around 0.7 V, each set 150 ns before its window opens
* The first window opens as soon as the macro is ready, at the smallest level, where the tail bias
* left unsettled by the wake-up weighs least.
vinp inp_source 0 pwl(0n 0.70015 1250n 0.70015 1251n 0.69200 2250n 0.69200 2251n 0.69985 3250n 0.69985 3251n 0.70060 4250n 0.70060 4251n 0.69840 5250n 0.69840 5251n 0.70800)
vinn inn_source 0 pwl(0n 0.69985 1250n 0.69985 1251n 0.70800 2250n 0.70800 2251n 0.70015 3250n 0.70015 3251n 0.69940 4250n 0.69940 4251n 0.70160 5250n 0.70160 5251n 0.69200)

* awake from 50 ns, a request kept until ready, then one a microsecond from 1.4 us
vsleep sleep 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vstart start 0 pwl(0 0 302n 0 302.1n {vdd} 312n {vdd} 312.1n 0 1402n 0 1402.1n {vdd} 1412n {vdd} 1412.1n 0 2402n 0 2402.1n {vdd} 2412n {vdd} 2412.1n 0 3402n 0 3402.1n {vdd} 3412n {vdd} 3412.1n 0 4402n 0 4402.1n {vdd} 4412n {vdd} 4412.1n 0 5402n 0 5402.1n {vdd} 5412n {vdd} 5412.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(ring_run) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
* Trapezoidal integration at 0.05 ns is the cheapest setting whose halving moved no phase here by
* 0.025 LSB (at most 0.007 LSB at tt), and 0.1 ns moved the phases at +/-0.3 mV by 0.03 LSB
* (Integration settings, Ring phases). The sixth code is out by 6.24 us.
tran 0.05n 6.27u 0 0.05n
wrdata small_input_taps.txt v(clk) v(ring_run) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10)
linearize v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
wrdata small_input.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
rusage all
.endc
