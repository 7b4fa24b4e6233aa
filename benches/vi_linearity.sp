Biltick V/I linearity: 400 mVpp differential at 1 MHz into the converter loaded by its header, rings and tap buffers
.param avdd=3.3
.include ../cells/biltick_analog.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include harness.inc
.include static_controls.inc

* +/-200 mV differential around 0.7 V
vinp inp_source 0 sin(0.7 0.1 1meg)
vinn inn_source 0 sin(0.7 -0.1 1meg)

* awake from the start with the fast bias, rings running from 400 ns
vbias_en bias_en_source 0 {vdd}
vbias_fast bias_fast_source 0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
vring_run ring_run_source 0 pwl(0 0 400n 0 400.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @m.xdut.xvi.xmha.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xvi.xmhb.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.5n 4u 1u

* three whole periods after 1 us
let ia = @m.xdut.xvi.xmha.msky130_fd_pr__nfet_g5v0d10v5[id]
let ib = @m.xdut.xvi.xmhb.msky130_fd_pr__nfet_g5v0d10v5[id]
linearize ia ib
wrdata vi_linearity.txt ia ib
.endc
.end
