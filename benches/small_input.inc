* levels +0.3, -16, -0.3, +1.2, -3.2, +3.2, -1.2, +16 mV around 0.7 V, each set 150 ns before its window's request
vinp inp_source 0 pwl(0n 0.70015 1850n 0.70015 1851n 0.69200 2850n 0.69200 2851n 0.69985 3850n 0.69985 3851n 0.70060 4850n 0.70060 4851n 0.69840 5850n 0.69840 5851n 0.70160 6850n 0.70160 6851n 0.69940 7850n 0.69940 7851n 0.70800)
vinn inn_source 0 pwl(0n 0.69985 1850n 0.69985 1851n 0.70800 2850n 0.70800 2851n 0.70015 3850n 0.70015 3851n 0.69940 4850n 0.69940 4851n 0.70160 5850n 0.70160 5851n 0.69840 6850n 0.69840 6851n 0.70060 7850n 0.70060 7851n 0.69200)

* awake from 50 ns, one request a microsecond from 1 us
* The first request waits until the bias has settled at every corner, as in the conversion testbench:
* a window opened as soon as the macro is ready reads the tail still settling from the wake-up, whose
* error scales each sample's offset, and the wake testbench covers that window.
vsleep sleep 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vstart start 0 pwl(0 0 1002n 0 1002.1n {vdd} 1012n {vdd} 1012.1n 0 2002n 0 2002.1n {vdd} 2012n {vdd} 2012.1n 0 3002n 0 3002.1n {vdd} 3012n {vdd} 3012.1n 0 4002n 0 4002.1n {vdd} 4012n {vdd} 4012.1n 0 5002n 0 5002.1n {vdd} 5012n {vdd} 5012.1n 0 6002n 0 6002.1n {vdd} 6012n {vdd} 6012.1n 0 7002n 0 7002.1n {vdd} 7012n {vdd} 7012.1n 0 8002n 0 8002.1n {vdd} 8012n {vdd} 8012.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(ring_run) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
* Trapezoidal integration at 0.05 ns is the cheapest setting whose halving moved no phase here by
* 0.025 LSB (at most 0.007 LSB at tt), and 0.1 ns moved the phases at +/-0.3 mV by 0.03 LSB
* (Integration settings, Ring phases). The eighth code is out by 8.84 us.
tran 0.05n 8.87u 0 0.05n
wrdata small_input_taps.txt v(clk) v(ring_run) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10)
linearize v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
wrdata small_input.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
rusage all
.endc
