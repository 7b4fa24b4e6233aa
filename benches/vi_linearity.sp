Biltick V/I linearity: 400 mVpp differential at 1 MHz into the converter loaded by its header, rings and tap buffers
.param avdd=3.3
* KLU solves these circuits in about two thirds of the time of the default sparse solver
.options klu
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include analog_parts.inc
.include static_controls.inc

* +/-200 mV differential around 0.7 V
vinp inp_source 0 sin(0.7 0.1 1meg)
vinn inn_source 0 sin(0.7 -0.1 1meg)

* awake from the start with the fast bias, rings running from 300 ns
vbias_en bias_en_source 0 {vdd}
vbias_fast bias_fast_source 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
vring_run ring_run_source 0 pwl(0 0 300n 0 300.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xvi:ra#branch xvi:rb#branch
* Three whole periods of the tone and the measure's 200 ns ramp follow 500 ns of settling, with 10 ns
* to spare because the first point is saved a little after 500 ns. Trapezoidal integration at 0.05 ns
* is converged here: halving the step moved the third harmonic by 0.01 dB and the floor margin by
* 0.4 dB at every corner (Integration settings, Currents integrated over ring edges).
tran 0.05n 3.71u 0.5u 0.05n

* header currents at the simulator's own time points, so that the measure integrates every ring edge
let ia = -xvi:ra#branch
let ib = -xvi:rb#branch
wrdata vi_linearity.txt ia ib
rusage all
.endc
.end
