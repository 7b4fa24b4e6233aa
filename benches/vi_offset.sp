Biltick V/I offset: DC transfer of the converter loaded by its header, held rings and tap buffers
.param avdd=3.3
.include ../cells/biltick_analog.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include harness.inc
.include static_controls.inc

* inp swept around inn at 0.7 V
vinp inp_source 0 0.7
vinn inn_source 0 0.7

* awake, rings held as between conversions
* a running ring has no stable operating point, so the DC sweep loads the converter with held rings
vbias_en bias_en_source 0 {vdd}
vbias_fast bias_fast_source 0 0
vring_run ring_run_source 0 0

.control
set num_threads=1
save @m.xdut.xvi.xmha.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xvi.xmhb.msky130_fd_pr__nfet_g5v0d10v5[id]
dc vinp 0.68 0.72 1m

* input where the two ring currents are equal
let imbalance = @m.xdut.xvi.xmha.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xvi.xmhb.msky130_fd_pr__nfet_g5v0d10v5[id]
meas dc balance when imbalance=0
let offset_mv = (balance - 0.7)*1e3
print offset_mv
.endc
.end
