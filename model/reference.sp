Biltick model reference: five single conversions from -FS to +FS on the transistors
* KLU solves these circuits in about two thirds of the time of the default sparse solver
.options klu
.include ../cells/biltick_analog.spice
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include ../benches/harness.inc
.include ../benches/logic.inc

* levels -FS, -FS/2, 0, +FS/2, +FS around 0.7 V, each settled 150 ns before its start request
vinp inp_source 0 pwl(0n 0.6 1850n 0.6 1851n 0.65 2850n 0.65 2851n 0.7 3850n 0.7 3851n 0.75 4850n 0.75 4851n 0.8)
vinn inn_source 0 pwl(0n 0.8 1850n 0.8 1851n 0.75 2850n 0.75 2851n 0.7 3850n 0.7 3851n 0.65 4850n 0.65 4851n 0.6)

* awake from 50 ns, one start pulse a microsecond from 1 us, as in the conversion testbench
vsleep sleep 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vstart start 0 pwl(0 0 1002n 0 1002.1n {vdd} 1012n {vdd} 1012.1n 0 2002n 0 2002.1n {vdd} 2012n {vdd} 2012.1n 0 3002n 0 3002.1n {vdd} 3012n {vdd} 3012.1n 0 4002n 0 4002.1n {vdd} 4012n {vdd} 4012.1n 0 5002n 0 5002.1n {vdd} 5012n {vdd} 5012.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(ring_run) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
* 0.05 ns keeps the two rings from locking numerically (failure note on the ring lock), and the
* fifth code is out by 5.84 us
tran 0.05n 5.87u 0 0.05n
wrdata reference_taps.txt v(clk) v(ring_run) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10)
linearize v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
wrdata reference.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
